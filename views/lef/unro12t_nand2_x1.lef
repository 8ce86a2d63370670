VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_nand2_x1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_nand2_x1 ;
  SIZE 6.900 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2295 ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.025 1.695 1.785 ;
        RECT 2.675 1.615 2.845 2.035 ;
      LAYER mcon ;
        RECT 1.525 1.615 1.695 1.785 ;
        RECT 2.675 1.615 2.845 1.785 ;
      LAYER met1 ;
        RECT 1.465 1.585 1.755 1.630 ;
        RECT 1.465 1.630 2.615 1.770 ;
        RECT 1.465 1.770 1.755 1.815 ;
        RECT 2.615 1.585 2.905 1.815 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3495 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.025 0.775 1.445 ;
        RECT 0.835 1.705 1.005 2.035 ;
      LAYER mcon ;
        RECT 0.605 1.275 0.775 1.445 ;
        RECT 0.835 1.785 1.005 1.955 ;
      LAYER met1 ;
        RECT 0.545 1.245 0.835 1.290 ;
        RECT 0.545 1.290 0.990 1.475 ;
        RECT 0.775 1.755 1.065 1.985 ;
        RECT 0.850 1.475 0.990 1.755 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9990 ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.295 0.775 3.015 ;
        RECT 1.525 2.295 1.695 3.145 ;
        RECT 1.985 0.435 2.155 2.465 ;
        RECT 2.905 2.225 3.075 3.235 ;
      LAYER mcon ;
        RECT 0.605 2.295 0.775 2.465 ;
        RECT 1.525 2.295 1.695 2.465 ;
        RECT 1.525 2.975 1.695 3.145 ;
        RECT 1.985 2.295 2.155 2.465 ;
        RECT 2.905 2.975 3.075 3.145 ;
      LAYER met1 ;
        RECT 0.545 2.265 0.835 2.310 ;
        RECT 0.545 2.310 1.925 2.450 ;
        RECT 0.545 2.450 0.835 2.495 ;
        RECT 1.465 2.265 1.755 2.310 ;
        RECT 1.465 2.450 1.755 2.495 ;
        RECT 1.465 2.945 1.755 2.990 ;
        RECT 1.465 2.990 2.845 3.130 ;
        RECT 1.465 3.130 1.755 3.175 ;
        RECT 1.925 2.265 2.215 2.495 ;
        RECT 2.845 2.945 3.135 3.175 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 6.900 0.085 ;
        RECT 0.605 0.085 0.775 0.765 ;
        RECT 4.285 0.085 4.455 2.035 ;
        RECT 5.205 0.085 5.375 2.035 ;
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
        RECT 6.585 -0.085 6.755 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 6.900 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 6.900 4.165 ;
        RECT 4.285 2.260 4.455 3.995 ;
        RECT 5.205 2.355 5.375 3.995 ;
        RECT 6.125 2.355 6.295 3.995 ;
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
        RECT 6.585 3.995 6.755 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 6.900 4.320 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.900 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 6.900 4.080 ;
    END
  END VPB
  OBS
    LAYER li1 ;
      RECT 1.065 0.435 1.235 0.765 ;
      RECT 1.065 2.345 1.235 3.015 ;
      RECT 2.445 2.225 2.615 3.235 ;
      RECT 3.825 2.260 3.995 3.610 ;
      RECT 5.665 2.295 5.835 3.690 ;
    LAYER mcon ;
      RECT 1.065 2.635 1.235 2.805 ;
      RECT 2.445 2.295 2.615 2.465 ;
      RECT 3.825 2.635 3.995 2.805 ;
      RECT 5.665 2.295 5.835 2.465 ;
    LAYER met1 ;
      RECT 1.005 2.605 1.295 2.650 ;
      RECT 1.005 2.650 3.765 2.790 ;
      RECT 1.005 2.790 1.295 2.835 ;
      RECT 2.385 2.265 2.675 2.310 ;
      RECT 2.385 2.310 5.605 2.450 ;
      RECT 2.385 2.450 2.675 2.495 ;
      RECT 3.765 2.605 4.055 2.835 ;
      RECT 5.605 2.265 5.895 2.495 ;
  END
END unro12t_nand2_x1

END LIBRARY
