VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_inv_x8_fl
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_inv_x8_fl ;
  SIZE 4.140 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.6520 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.735 0.405 2.065 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.4752 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.985 0.775 1.815 ;
        RECT 0.605 1.815 3.245 1.985 ;
        RECT 0.605 1.985 0.775 3.680 ;
        RECT 1.485 0.985 1.655 1.815 ;
        RECT 1.485 1.985 1.655 3.680 ;
        RECT 2.365 0.985 2.535 1.815 ;
        RECT 2.365 1.985 2.535 3.680 ;
        RECT 3.245 0.985 3.415 3.680 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 4.140 0.085 ;
        RECT 0.175 0.085 0.345 1.445 ;
        RECT 1.045 0.085 1.215 1.435 ;
        RECT 1.925 0.085 2.095 1.435 ;
        RECT 2.805 0.085 2.975 1.435 ;
        RECT 3.675 0.085 3.845 1.445 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 3.825 -0.085 3.995 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 4.140 4.165 ;
        RECT 0.175 2.360 0.345 3.995 ;
        RECT 1.045 2.370 1.215 3.995 ;
        RECT 1.925 2.370 2.095 3.995 ;
        RECT 2.805 2.370 2.975 3.995 ;
        RECT 3.675 2.360 3.845 3.995 ;
      LAYER mcon ;
        RECT 0.145 3.995 0.315 4.165 ;
        RECT 0.605 3.995 0.775 4.165 ;
        RECT 1.065 3.995 1.235 4.165 ;
        RECT 1.525 3.995 1.695 4.165 ;
        RECT 1.985 3.995 2.155 4.165 ;
        RECT 2.445 3.995 2.615 4.165 ;
        RECT 2.905 3.995 3.075 4.165 ;
        RECT 3.365 3.995 3.535 4.165 ;
        RECT 3.825 3.995 3.995 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 4.140 4.320 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 4.140 4.080 ;
    END
  END VPB
END unro12t_inv_x8_fl

END LIBRARY
