VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_nand2_x1_fl
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_nand2_x1_fl ;
  SIZE 3.220 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3660 ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.025 2.155 1.355 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3030 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.705 1.235 2.035 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3622 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.595 0.315 2.125 ;
        RECT 1.295 2.295 1.465 3.690 ;
        RECT 2.215 0.490 2.385 0.820 ;
      LAYER mcon ;
        RECT 0.145 0.595 0.315 0.765 ;
        RECT 0.145 1.955 0.315 2.125 ;
        RECT 1.295 2.295 1.465 2.465 ;
        RECT 2.215 0.595 2.385 0.765 ;
      LAYER met1 ;
        RECT 0.085 0.565 0.375 0.610 ;
        RECT 0.085 0.610 2.155 0.750 ;
        RECT 0.085 0.750 0.375 0.795 ;
        RECT 0.085 1.925 0.375 2.155 ;
        RECT 0.160 2.155 0.300 2.310 ;
        RECT 0.160 2.310 1.235 2.450 ;
        RECT 1.235 2.265 1.525 2.495 ;
        RECT 2.155 0.565 2.445 0.795 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.775 0.085 ;
        RECT 0.605 0.085 0.775 1.445 ;
        RECT 0.775 -0.085 1.005 0.820 ;
        RECT 1.005 -0.085 3.220 0.085 ;
        RECT 2.445 1.615 2.615 2.035 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 1.275 0.775 1.445 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.445 1.615 2.615 1.785 ;
        RECT 2.905 -0.085 3.075 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
        RECT 0.545 1.245 0.835 1.430 ;
        RECT 0.545 1.430 0.835 1.475 ;
        RECT 0.835 1.290 1.540 1.430 ;
        RECT 1.540 1.290 1.680 1.630 ;
        RECT 1.540 1.630 2.385 1.770 ;
        RECT 2.385 1.585 2.675 1.815 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 3.220 4.165 ;
        RECT 0.375 2.355 0.545 3.995 ;
        RECT 2.675 2.355 2.845 3.995 ;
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
      RECT 0.835 2.340 1.005 3.690 ;
      RECT 1.295 0.490 1.465 1.275 ;
      RECT 1.295 1.275 1.695 1.445 ;
      RECT 1.525 1.445 1.695 1.955 ;
      RECT 1.525 1.955 1.925 2.125 ;
      RECT 2.215 2.340 2.385 3.690 ;
      RECT 2.675 0.490 2.845 1.105 ;
      RECT 2.675 1.105 3.075 1.275 ;
      RECT 2.905 1.275 3.075 2.125 ;
    LAYER mcon ;
      RECT 1.755 1.955 1.925 2.125 ;
      RECT 2.905 1.955 3.075 2.125 ;
    LAYER met1 ;
      RECT 1.695 1.925 1.985 1.970 ;
      RECT 1.695 1.970 2.845 2.110 ;
      RECT 1.695 2.110 1.985 2.155 ;
      RECT 2.845 1.925 3.135 2.155 ;
  END
END unro12t_nand2_x1_fl

END LIBRARY
