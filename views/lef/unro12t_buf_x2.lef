VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_buf_x2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_buf_x2 ;
  SIZE 3.220 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3315 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.735 0.545 2.065 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6851 ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.985 2.155 3.680 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 3.220 0.085 ;
        RECT 0.375 0.085 0.545 1.435 ;
        RECT 1.525 0.085 1.695 1.435 ;
        RECT 2.445 0.085 2.615 1.435 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.905 -0.085 3.075 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 3.220 4.165 ;
        RECT 0.375 2.370 0.545 3.995 ;
        RECT 1.525 2.370 1.695 3.995 ;
        RECT 2.445 2.370 2.615 3.995 ;
      LAYER mcon ;
        RECT 0.145 3.995 0.315 4.165 ;
        RECT 0.605 3.995 0.775 4.165 ;
        RECT 1.065 3.995 1.235 4.165 ;
        RECT 1.525 3.995 1.695 4.165 ;
        RECT 1.985 3.995 2.155 4.165 ;
        RECT 2.445 3.995 2.615 4.165 ;
        RECT 2.905 3.995 3.075 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 3.220 4.320 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 3.220 4.080 ;
    END
  END VPB
  OBS
    LAYER li1 ;
      RECT 0.835 0.985 1.005 1.815 ;
      RECT 0.835 1.815 1.525 1.985 ;
      RECT 0.835 1.985 1.005 3.680 ;
      RECT 1.525 1.735 1.695 2.065 ;
  END
END unro12t_buf_x2

END LIBRARY
