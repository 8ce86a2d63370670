VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_mux2_x1_fl
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_mux2_x1_fl ;
  SIZE 4.140 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3315 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.935 1.695 1.025 ;
        RECT 1.525 1.025 1.705 1.275 ;
        RECT 1.535 1.275 1.705 1.355 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3315 ;
    PORT
      LAYER li1 ;
        RECT 2.425 1.025 2.615 1.275 ;
        RECT 2.425 1.275 2.595 1.355 ;
        RECT 2.445 0.935 2.615 1.025 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6630 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.615 0.775 2.035 ;
        RECT 2.905 1.025 3.075 1.445 ;
      LAYER mcon ;
        RECT 0.605 1.615 0.775 1.785 ;
        RECT 2.905 1.275 3.075 1.445 ;
      LAYER met1 ;
        RECT 0.545 1.585 0.835 1.630 ;
        RECT 0.545 1.630 0.835 1.815 ;
        RECT 0.835 1.630 2.920 1.770 ;
        RECT 2.845 1.245 3.135 1.475 ;
        RECT 2.920 1.475 3.060 1.770 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6630 ;
    PORT
      LAYER li1 ;
        RECT 3.595 0.395 3.765 0.725 ;
        RECT 3.595 1.955 3.995 2.125 ;
        RECT 3.595 2.125 3.765 3.690 ;
        RECT 3.765 0.425 3.995 0.595 ;
        RECT 3.825 0.935 3.995 1.955 ;
      LAYER mcon ;
        RECT 3.825 0.425 3.995 0.595 ;
        RECT 3.825 0.935 3.995 1.105 ;
      LAYER met1 ;
        RECT 3.765 0.395 4.055 0.625 ;
        RECT 3.765 0.905 4.055 1.135 ;
        RECT 3.840 0.625 3.980 0.905 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 4.140 0.085 ;
        RECT 0.835 0.085 1.005 0.725 ;
        RECT 3.135 0.085 3.305 0.725 ;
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
        RECT 0.835 2.355 1.005 3.995 ;
        RECT 3.135 2.355 3.305 3.995 ;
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
      RECT 0.145 1.275 0.545 1.445 ;
      RECT 0.145 1.445 0.315 2.125 ;
      RECT 0.375 0.395 0.545 1.275 ;
      RECT 0.375 2.340 0.545 3.690 ;
      RECT 1.055 1.025 1.235 1.105 ;
      RECT 1.055 1.105 1.225 1.355 ;
      RECT 1.065 0.935 1.235 1.025 ;
      RECT 1.295 0.395 1.465 0.725 ;
      RECT 1.295 2.340 1.465 3.690 ;
      RECT 1.755 0.395 1.925 0.765 ;
      RECT 1.755 1.955 1.925 3.690 ;
      RECT 2.215 1.785 2.905 1.955 ;
      RECT 2.215 1.955 2.385 3.145 ;
      RECT 2.675 0.395 2.845 0.725 ;
      RECT 2.675 2.340 2.845 3.690 ;
      RECT 2.905 1.705 3.075 2.035 ;
      RECT 3.365 0.935 3.535 1.025 ;
      RECT 3.365 1.025 3.555 1.105 ;
      RECT 3.385 1.105 3.555 1.355 ;
    LAYER mcon ;
      RECT 0.145 1.955 0.315 2.125 ;
      RECT 0.375 0.935 0.545 1.105 ;
      RECT 0.375 2.465 0.545 2.635 ;
      RECT 0.375 2.975 0.545 3.145 ;
      RECT 1.065 0.935 1.235 1.105 ;
      RECT 1.755 0.595 1.925 0.765 ;
      RECT 1.755 1.955 1.925 2.125 ;
      RECT 2.215 2.975 2.385 3.145 ;
      RECT 3.365 0.935 3.535 1.105 ;
    LAYER met1 ;
      RECT 0.085 1.925 0.375 1.970 ;
      RECT 0.085 1.970 0.530 2.155 ;
      RECT 0.315 0.905 0.605 0.950 ;
      RECT 0.315 0.950 1.005 1.090 ;
      RECT 0.315 1.090 0.605 1.135 ;
      RECT 0.315 2.435 0.605 2.665 ;
      RECT 0.315 2.945 0.605 2.990 ;
      RECT 0.315 2.990 2.155 3.130 ;
      RECT 0.315 3.130 0.605 3.175 ;
      RECT 0.390 2.155 0.530 2.435 ;
      RECT 1.005 0.905 1.295 1.135 ;
      RECT 1.695 0.565 1.985 0.750 ;
      RECT 1.695 0.750 1.985 0.795 ;
      RECT 1.695 1.925 1.985 1.970 ;
      RECT 1.695 1.970 1.985 2.155 ;
      RECT 1.985 0.610 3.380 0.750 ;
      RECT 1.985 1.970 3.380 2.110 ;
      RECT 2.155 2.945 2.445 3.175 ;
      RECT 3.305 0.905 3.595 1.135 ;
      RECT 3.380 0.610 3.520 0.905 ;
      RECT 3.380 1.135 3.520 2.110 ;
  END
END unro12t_mux2_x1_fl

END LIBRARY
