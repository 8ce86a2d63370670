VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_nand2_x1_fl
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_nand2_x1_fl ;
  SIZE 6.440 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2295 ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.935 1.235 1.355 ;
        RECT 2.445 0.935 2.615 1.355 ;
      LAYER mcon ;
        RECT 1.065 0.935 1.235 1.105 ;
        RECT 2.445 0.935 2.615 1.105 ;
      LAYER met1 ;
        RECT 1.005 0.905 1.295 0.950 ;
        RECT 1.005 0.950 2.385 1.090 ;
        RECT 1.005 1.090 1.295 1.135 ;
        RECT 2.385 0.905 2.675 1.135 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3495 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.705 0.775 2.035 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9990 ;
    PORT
      LAYER li1 ;
        RECT 0.375 2.295 0.545 3.015 ;
        RECT 1.295 0.425 1.465 0.765 ;
        RECT 1.295 2.295 1.465 3.015 ;
        RECT 1.985 0.425 2.155 1.785 ;
        RECT 1.985 1.785 2.385 1.955 ;
        RECT 2.215 1.955 2.385 3.235 ;
      LAYER mcon ;
        RECT 0.375 2.295 0.545 2.465 ;
        RECT 1.295 0.425 1.465 0.595 ;
        RECT 1.295 2.295 1.465 2.465 ;
        RECT 1.985 0.425 2.155 0.595 ;
        RECT 2.215 2.295 2.385 2.465 ;
      LAYER met1 ;
        RECT 0.315 2.265 0.605 2.310 ;
        RECT 0.315 2.310 2.155 2.450 ;
        RECT 0.315 2.450 0.605 2.495 ;
        RECT 1.235 0.395 1.525 0.440 ;
        RECT 1.235 0.440 1.925 0.580 ;
        RECT 1.235 0.580 1.525 0.625 ;
        RECT 1.235 2.265 1.525 2.310 ;
        RECT 1.235 2.450 1.525 2.495 ;
        RECT 1.925 0.395 2.215 0.625 ;
        RECT 2.155 2.265 2.445 2.495 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 6.440 0.085 ;
        RECT 0.375 0.085 0.545 0.765 ;
        RECT 3.825 0.085 3.995 1.355 ;
        RECT 5.205 0.085 5.375 1.355 ;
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
        RECT 4.285 -0.085 4.455 0.085 ;
        RECT 4.745 -0.085 4.915 0.085 ;
        RECT 5.205 -0.085 5.375 0.085 ;
        RECT 5.665 -0.085 5.835 0.085 ;
        RECT 6.125 -0.085 6.295 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 6.440 4.165 ;
        RECT 4.055 2.260 4.225 3.995 ;
        RECT 4.975 2.355 5.145 3.995 ;
        RECT 5.895 2.355 6.065 3.995 ;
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
        RECT 4.285 3.995 4.455 4.165 ;
        RECT 4.745 3.995 4.915 4.165 ;
        RECT 5.205 3.995 5.375 4.165 ;
        RECT 5.665 3.995 5.835 4.165 ;
        RECT 6.125 3.995 6.295 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 6.440 4.320 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.440 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 6.440 4.080 ;
    END
  END VPB
  OBS
    LAYER li1 ;
      RECT 0.835 0.435 1.005 0.765 ;
      RECT 0.835 2.345 1.005 3.015 ;
      RECT 2.675 2.225 2.845 3.235 ;
      RECT 3.595 2.260 3.765 3.610 ;
      RECT 5.435 2.295 5.605 3.690 ;
    LAYER mcon ;
      RECT 0.835 2.635 1.005 2.805 ;
      RECT 2.675 2.295 2.845 2.465 ;
      RECT 3.595 2.635 3.765 2.805 ;
      RECT 5.435 2.295 5.605 2.465 ;
    LAYER met1 ;
      RECT 0.775 2.605 1.065 2.650 ;
      RECT 0.775 2.650 3.535 2.790 ;
      RECT 0.775 2.790 1.065 2.835 ;
      RECT 2.615 2.265 2.905 2.310 ;
      RECT 2.615 2.310 5.375 2.450 ;
      RECT 2.615 2.450 2.905 2.495 ;
      RECT 3.535 2.605 3.825 2.835 ;
      RECT 5.375 2.265 5.665 2.495 ;
  END
END unro12t_nand2_x1_fl

END LIBRARY
