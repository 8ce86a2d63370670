VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_mux2_x1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_mux2_x1 ;
  SIZE 3.680 BY 4.080 ;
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
        RECT 1.975 1.705 2.155 1.955 ;
        RECT 1.975 1.955 2.145 2.035 ;
        RECT 1.985 1.615 2.155 1.705 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6630 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 2.035 ;
        RECT 1.985 1.105 2.435 1.275 ;
        RECT 1.985 1.275 2.155 1.445 ;
        RECT 2.435 1.025 2.605 1.355 ;
        RECT 2.605 1.105 2.615 1.275 ;
      LAYER mcon ;
        RECT 0.605 1.445 0.775 1.615 ;
        RECT 1.985 1.275 2.155 1.445 ;
      LAYER met1 ;
        RECT 0.545 1.415 0.835 1.460 ;
        RECT 0.545 1.460 0.835 1.645 ;
        RECT 0.835 1.460 1.925 1.600 ;
        RECT 1.925 1.245 2.215 1.475 ;
        RECT 1.925 1.475 2.140 1.600 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6630 ;
    PORT
      LAYER li1 ;
        RECT 3.135 0.395 3.305 0.725 ;
        RECT 3.135 1.955 3.535 2.125 ;
        RECT 3.135 2.125 3.305 3.690 ;
        RECT 3.305 0.425 3.535 0.595 ;
        RECT 3.365 0.935 3.535 1.955 ;
      LAYER mcon ;
        RECT 3.365 0.425 3.535 0.595 ;
        RECT 3.365 0.935 3.535 1.105 ;
      LAYER met1 ;
        RECT 3.305 0.395 3.595 0.625 ;
        RECT 3.305 0.905 3.595 1.135 ;
        RECT 3.380 0.625 3.520 0.905 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 3.680 0.085 ;
        RECT 0.835 0.085 1.005 0.725 ;
        RECT 2.675 0.085 2.845 0.725 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 3.365 -0.085 3.535 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 3.680 4.165 ;
        RECT 0.835 2.355 1.005 3.995 ;
        RECT 2.675 2.355 2.845 3.995 ;
      LAYER mcon ;
        RECT 0.145 3.995 0.315 4.165 ;
        RECT 0.605 3.995 0.775 4.165 ;
        RECT 1.065 3.995 1.235 4.165 ;
        RECT 1.525 3.995 1.695 4.165 ;
        RECT 1.985 3.995 2.155 4.165 ;
        RECT 2.445 3.995 2.615 4.165 ;
        RECT 2.905 3.995 3.075 4.165 ;
        RECT 3.365 3.995 3.535 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 3.680 4.320 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 3.680 4.080 ;
    END
  END VPB
  OBS
    LAYER li1 ;
      RECT 0.375 0.395 0.545 1.105 ;
      RECT 0.375 2.295 0.545 3.690 ;
      RECT 1.055 1.025 1.235 1.105 ;
      RECT 1.055 1.105 1.225 1.355 ;
      RECT 1.065 0.935 1.235 1.025 ;
      RECT 1.295 0.395 1.465 0.725 ;
      RECT 1.295 2.340 1.465 3.690 ;
      RECT 1.755 0.395 1.925 0.765 ;
      RECT 1.755 2.340 1.925 3.690 ;
      RECT 2.215 0.395 2.385 0.725 ;
      RECT 2.215 2.340 2.385 3.690 ;
      RECT 2.445 1.615 2.615 1.705 ;
      RECT 2.445 1.705 2.625 1.785 ;
      RECT 2.455 1.785 2.625 2.035 ;
      RECT 2.905 0.935 3.075 1.025 ;
      RECT 2.905 1.025 3.085 1.105 ;
      RECT 2.915 1.105 3.085 1.355 ;
    LAYER mcon ;
      RECT 0.375 0.935 0.545 1.105 ;
      RECT 0.375 2.295 0.545 2.465 ;
      RECT 1.065 0.935 1.235 1.105 ;
      RECT 1.755 0.595 1.925 0.765 ;
      RECT 1.755 2.635 1.925 2.805 ;
      RECT 2.445 1.615 2.615 1.785 ;
      RECT 2.905 0.935 3.075 1.105 ;
    LAYER met1 ;
      RECT 0.315 0.905 0.605 0.950 ;
      RECT 0.315 0.950 2.460 1.090 ;
      RECT 0.315 1.090 0.605 1.135 ;
      RECT 0.315 2.265 0.605 2.310 ;
      RECT 0.315 2.310 0.605 2.495 ;
      RECT 0.605 2.310 2.460 2.450 ;
      RECT 1.005 0.905 1.295 0.950 ;
      RECT 1.005 1.090 1.295 1.135 ;
      RECT 1.695 0.565 1.985 0.750 ;
      RECT 1.695 0.750 1.985 0.795 ;
      RECT 1.695 2.605 1.985 2.650 ;
      RECT 1.695 2.650 1.985 2.835 ;
      RECT 1.985 0.610 3.060 0.750 ;
      RECT 1.985 2.650 3.060 2.790 ;
      RECT 2.385 1.585 2.675 1.815 ;
      RECT 2.460 0.950 2.600 1.585 ;
      RECT 2.460 1.815 2.600 2.450 ;
      RECT 2.845 0.905 3.135 1.135 ;
      RECT 2.920 0.750 3.060 0.905 ;
      RECT 2.920 1.135 3.060 2.650 ;
  END
END unro12t_mux2_x1

END LIBRARY
