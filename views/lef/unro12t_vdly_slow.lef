VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_vdly_slow
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_vdly_slow ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2280 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.345 0.405 0.675 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4028 ;
    PORT
      LAYER li1 ;
        RECT 1.055 1.210 1.225 1.370 ;
        RECT 1.055 1.370 1.320 1.540 ;
        RECT 1.055 2.280 1.320 2.450 ;
        RECT 1.055 2.450 1.225 3.290 ;
        RECT 1.150 1.540 1.320 2.280 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.840 0.085 ;
        RECT 0.615 0.085 0.785 1.530 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.525 -0.085 1.695 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.840 4.165 ;
        RECT 0.615 2.295 0.785 3.995 ;
      LAYER mcon ;
        RECT 0.145 3.995 0.315 4.165 ;
        RECT 0.605 3.995 0.775 4.165 ;
        RECT 1.065 3.995 1.235 4.165 ;
        RECT 1.525 3.995 1.695 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.840 4.080 ;
    END
  END VPB
  OBS
    LAYER li1 ;
      RECT 0.175 1.250 0.345 1.815 ;
      RECT 0.175 1.815 0.810 1.985 ;
      RECT 0.175 1.985 0.345 3.275 ;
      RECT 0.810 1.735 0.980 2.065 ;
  END
END unro12t_vdly_slow

END LIBRARY
