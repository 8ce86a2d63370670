VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_dly_x1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_dly_x1 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3255 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.705 0.605 2.035 ;
        RECT 0.605 1.615 0.775 2.125 ;
        RECT 1.065 1.275 1.245 1.355 ;
        RECT 1.065 1.355 1.235 1.445 ;
        RECT 1.075 1.025 1.245 1.275 ;
      LAYER mcon ;
        RECT 0.605 1.615 0.775 1.785 ;
        RECT 1.065 1.275 1.235 1.445 ;
      LAYER met1 ;
        RECT 0.545 1.585 0.835 1.630 ;
        RECT 0.545 1.630 0.835 1.815 ;
        RECT 0.835 1.630 1.080 1.770 ;
        RECT 1.005 1.245 1.295 1.475 ;
        RECT 1.080 1.475 1.220 1.770 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0855 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.025 0.775 1.275 ;
        RECT 0.595 1.275 0.765 1.355 ;
        RECT 0.605 0.935 0.775 1.025 ;
    END
  END EN
  PIN ENB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2400 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.615 1.235 1.705 ;
        RECT 1.065 1.705 1.245 1.955 ;
        RECT 1.075 1.955 1.245 2.035 ;
    END
  END ENB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6510 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.935 0.315 2.125 ;
        RECT 0.375 2.340 0.545 3.690 ;
        RECT 1.295 0.415 1.465 0.765 ;
      LAYER mcon ;
        RECT 0.145 0.935 0.315 1.105 ;
        RECT 0.145 1.955 0.315 2.125 ;
        RECT 0.375 2.465 0.545 2.635 ;
        RECT 1.295 0.595 1.465 0.765 ;
      LAYER met1 ;
        RECT 0.085 0.905 0.375 0.950 ;
        RECT 0.085 0.950 0.375 1.135 ;
        RECT 0.085 1.925 0.375 1.970 ;
        RECT 0.085 1.970 0.530 2.155 ;
        RECT 0.315 2.435 0.605 2.665 ;
        RECT 0.375 0.950 1.310 1.090 ;
        RECT 0.390 2.155 0.530 2.435 ;
        RECT 1.235 0.565 1.525 0.795 ;
        RECT 1.310 0.795 1.450 1.090 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.840 0.085 ;
        RECT 0.375 0.085 0.545 0.745 ;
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
        RECT 1.295 2.355 1.465 3.995 ;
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
      RECT 0.835 0.415 1.005 0.745 ;
      RECT 0.835 2.340 1.005 3.690 ;
  END
END unro12t_dly_x1

END LIBRARY
