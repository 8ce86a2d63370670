VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_mux2_x1_fl
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_mux2_x1_fl ;
  SIZE 5.980 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3315 ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.025 3.075 1.445 ;
        RECT 3.825 1.615 3.995 2.035 ;
      LAYER mcon ;
        RECT 2.905 1.275 3.075 1.445 ;
        RECT 3.825 1.615 3.995 1.785 ;
      LAYER met1 ;
        RECT 2.845 1.245 3.135 1.430 ;
        RECT 2.845 1.430 3.135 1.475 ;
        RECT 3.135 1.290 3.840 1.430 ;
        RECT 3.765 1.585 4.055 1.815 ;
        RECT 3.840 1.290 3.980 1.585 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3315 ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.705 3.075 1.785 ;
        RECT 2.905 1.785 3.075 2.035 ;
        RECT 3.075 1.785 3.365 1.955 ;
        RECT 3.365 1.105 3.825 1.275 ;
        RECT 3.365 1.275 3.535 1.955 ;
        RECT 3.825 1.025 3.995 1.355 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6630 ;
    PORT
      LAYER li1 ;
        RECT 4.515 0.935 4.685 2.035 ;
        RECT 5.665 0.935 5.835 1.275 ;
      LAYER mcon ;
        RECT 4.515 0.935 4.685 1.105 ;
        RECT 5.665 0.935 5.835 1.105 ;
      LAYER met1 ;
        RECT 4.455 0.905 4.745 0.950 ;
        RECT 4.455 0.950 5.605 1.090 ;
        RECT 4.455 1.090 4.745 1.135 ;
        RECT 5.605 0.905 5.895 1.135 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6630 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.395 0.775 3.690 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 5.980 0.085 ;
        RECT 1.525 0.085 1.695 0.725 ;
        RECT 4.745 0.085 4.915 0.725 ;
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
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 5.980 4.165 ;
        RECT 1.525 2.355 1.695 3.995 ;
        RECT 4.745 2.355 4.915 3.995 ;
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
      LAYER met1 ;
        RECT 0.000 3.840 5.980 4.320 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.980 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 5.980 4.080 ;
    END
  END VPB
  OBS
    LAYER li1 ;
      RECT 1.065 0.765 1.235 2.465 ;
      RECT 1.985 1.025 2.155 2.125 ;
      RECT 2.445 0.395 2.615 0.725 ;
      RECT 2.445 2.340 2.615 3.690 ;
      RECT 3.365 0.395 3.535 0.935 ;
      RECT 3.365 2.295 3.535 3.690 ;
      RECT 4.285 0.395 4.455 0.725 ;
      RECT 4.285 2.340 4.455 3.690 ;
      RECT 5.205 0.395 5.375 3.690 ;
    LAYER mcon ;
      RECT 1.065 0.765 1.235 0.935 ;
      RECT 1.065 2.295 1.235 2.465 ;
      RECT 1.985 1.955 2.155 2.125 ;
      RECT 3.365 0.765 3.535 0.935 ;
      RECT 3.365 2.295 3.535 2.465 ;
      RECT 5.205 1.955 5.375 2.125 ;
    LAYER met1 ;
      RECT 1.005 0.735 1.295 0.780 ;
      RECT 1.005 0.780 3.305 0.920 ;
      RECT 1.005 0.920 1.295 0.965 ;
      RECT 1.005 2.265 1.295 2.310 ;
      RECT 1.005 2.310 3.305 2.450 ;
      RECT 1.005 2.450 1.295 2.495 ;
      RECT 1.925 1.925 2.215 1.970 ;
      RECT 1.925 1.970 5.145 2.110 ;
      RECT 1.925 2.110 2.215 2.155 ;
      RECT 3.305 0.735 3.595 0.965 ;
      RECT 3.305 2.265 3.595 2.495 ;
      RECT 5.145 1.925 5.435 2.155 ;
  END
END unro12t_mux2_x1_fl

END LIBRARY
