VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_dly_x2_fl
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_dly_x2_fl ;
  SIZE 4.140 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6510 ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.025 1.695 2.035 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1710 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.935 0.775 1.355 ;
        RECT 2.905 0.935 3.075 1.355 ;
      LAYER mcon ;
        RECT 0.605 0.935 0.775 1.105 ;
        RECT 2.905 0.935 3.075 1.105 ;
      LAYER met1 ;
        RECT 0.545 0.905 0.835 0.950 ;
        RECT 0.545 0.950 2.845 1.090 ;
        RECT 0.545 1.090 0.835 1.135 ;
        RECT 2.845 0.905 3.135 1.135 ;
    END
  END EN
  PIN ENB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4800 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.615 0.775 2.035 ;
        RECT 2.905 1.615 3.075 2.035 ;
      LAYER mcon ;
        RECT 0.605 1.615 0.775 1.785 ;
        RECT 2.905 1.615 3.075 1.785 ;
      LAYER met1 ;
        RECT 0.545 1.585 0.835 1.630 ;
        RECT 0.545 1.630 2.845 1.770 ;
        RECT 0.545 1.770 0.835 1.815 ;
        RECT 2.845 1.585 3.135 1.815 ;
    END
  END ENB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6727 ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.415 2.155 3.690 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 4.140 0.085 ;
        RECT 0.605 0.085 0.775 0.745 ;
        RECT 3.365 0.085 3.535 0.745 ;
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
        RECT 0.605 2.355 0.775 3.995 ;
        RECT 3.365 2.355 3.535 3.995 ;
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
  OBS
    LAYER li1 ;
      RECT 1.065 0.415 1.235 0.745 ;
      RECT 1.065 2.295 1.235 3.690 ;
      RECT 2.445 0.415 2.615 0.745 ;
      RECT 2.445 2.295 2.615 3.690 ;
    LAYER mcon ;
      RECT 1.065 0.425 1.235 0.595 ;
      RECT 1.065 2.295 1.235 2.465 ;
      RECT 2.445 0.425 2.615 0.595 ;
      RECT 2.445 2.295 2.615 2.465 ;
    LAYER met1 ;
      RECT 1.005 0.395 1.295 0.440 ;
      RECT 1.005 0.440 2.385 0.580 ;
      RECT 1.005 0.580 1.295 0.625 ;
      RECT 1.005 2.265 1.295 2.310 ;
      RECT 1.005 2.310 2.385 2.450 ;
      RECT 1.005 2.450 1.295 2.495 ;
      RECT 2.385 0.395 2.675 0.625 ;
      RECT 2.385 2.265 2.675 2.495 ;
  END
END unro12t_dly_x2_fl

END LIBRARY
