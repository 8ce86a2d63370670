VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_rlat_x1_fl
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_rlat_x1_fl ;
  SIZE 9.660 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2280 ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.615 3.995 2.035 ;
        RECT 5.665 1.025 5.835 1.445 ;
      LAYER mcon ;
        RECT 3.825 1.615 3.995 1.785 ;
        RECT 5.665 1.275 5.835 1.445 ;
      LAYER met1 ;
        RECT 3.765 1.585 4.055 1.630 ;
        RECT 3.765 1.630 4.055 1.815 ;
        RECT 4.055 1.630 5.680 1.770 ;
        RECT 5.605 1.245 5.895 1.475 ;
        RECT 5.680 1.475 5.820 1.770 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4560 ;
    PORT
      LAYER li1 ;
        RECT 5.435 1.705 5.605 1.785 ;
        RECT 5.435 1.785 5.605 2.035 ;
        RECT 5.605 1.785 6.355 1.955 ;
        RECT 6.355 1.025 6.525 1.955 ;
    END
  END G
  PIN R
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2280 ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.025 2.155 2.035 ;
    END
  END R
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4560 ;
    PORT
      LAYER li1 ;
        RECT 8.425 0.490 8.595 1.275 ;
        RECT 8.425 2.275 8.595 3.285 ;
        RECT 9.345 1.105 9.515 2.465 ;
      LAYER mcon ;
        RECT 8.425 1.105 8.595 1.275 ;
        RECT 8.425 2.295 8.595 2.465 ;
        RECT 9.345 1.105 9.515 1.275 ;
        RECT 9.345 2.295 9.515 2.465 ;
      LAYER met1 ;
        RECT 8.365 1.075 8.655 1.120 ;
        RECT 8.365 1.120 9.285 1.260 ;
        RECT 8.365 1.260 8.655 1.305 ;
        RECT 8.365 2.265 8.655 2.310 ;
        RECT 8.365 2.310 9.285 2.450 ;
        RECT 8.365 2.450 8.655 2.495 ;
        RECT 9.285 1.075 9.575 1.305 ;
        RECT 9.285 2.265 9.575 2.495 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 9.660 0.085 ;
        RECT 1.525 0.085 1.695 0.820 ;
        RECT 3.365 0.085 3.535 0.820 ;
        RECT 6.585 0.085 6.755 0.820 ;
        RECT 7.965 0.085 8.135 0.820 ;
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
        RECT 7.045 -0.085 7.215 0.085 ;
        RECT 7.505 -0.085 7.675 0.085 ;
        RECT 7.965 -0.085 8.135 0.085 ;
        RECT 8.425 -0.085 8.595 0.085 ;
        RECT 8.885 -0.085 9.055 0.085 ;
        RECT 9.345 -0.085 9.515 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 9.660 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 9.660 4.165 ;
        RECT 2.445 2.275 2.615 3.995 ;
        RECT 5.665 2.275 5.835 3.995 ;
        RECT 7.505 2.275 7.675 3.995 ;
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
        RECT 7.045 3.995 7.215 4.165 ;
        RECT 7.505 3.995 7.675 4.165 ;
        RECT 7.965 3.995 8.135 4.165 ;
        RECT 8.425 3.995 8.595 4.165 ;
        RECT 8.885 3.995 9.055 4.165 ;
        RECT 9.345 3.995 9.515 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 9.660 4.320 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.660 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 9.660 4.080 ;
    END
  END VPB
  OBS
    LAYER li1 ;
      RECT 0.145 0.595 0.315 2.295 ;
      RECT 0.605 0.490 0.775 1.105 ;
      RECT 0.605 2.125 0.775 3.285 ;
      RECT 1.065 0.595 1.235 1.355 ;
      RECT 1.065 1.615 1.235 2.035 ;
      RECT 1.525 2.275 1.695 3.285 ;
      RECT 2.445 0.490 2.615 0.820 ;
      RECT 2.905 1.025 3.075 1.445 ;
      RECT 2.905 1.705 3.075 1.785 ;
      RECT 2.905 1.785 3.075 2.035 ;
      RECT 3.075 1.785 3.365 1.955 ;
      RECT 3.365 1.105 3.825 1.275 ;
      RECT 3.365 1.275 3.535 1.955 ;
      RECT 3.365 2.275 3.535 3.285 ;
      RECT 3.825 1.025 3.995 1.355 ;
      RECT 4.285 0.490 4.455 0.820 ;
      RECT 4.285 1.275 4.455 3.285 ;
      RECT 4.745 0.595 4.915 3.145 ;
      RECT 5.205 0.490 5.375 1.445 ;
      RECT 5.205 2.275 5.375 3.285 ;
      RECT 6.125 0.490 6.295 0.820 ;
      RECT 6.125 2.125 6.295 3.285 ;
      RECT 7.045 0.490 7.215 1.955 ;
      RECT 7.045 2.275 7.215 3.285 ;
      RECT 7.505 0.425 7.675 1.105 ;
      RECT 7.505 1.705 7.675 2.035 ;
      RECT 7.965 1.025 8.135 1.355 ;
      RECT 7.965 2.295 8.135 3.145 ;
      RECT 8.195 1.615 8.365 2.035 ;
      RECT 8.885 0.425 9.055 2.805 ;
    LAYER mcon ;
      RECT 0.145 0.595 0.315 0.765 ;
      RECT 0.145 2.125 0.315 2.295 ;
      RECT 0.605 0.935 0.775 1.105 ;
      RECT 0.605 2.125 0.775 2.295 ;
      RECT 1.065 0.595 1.235 0.765 ;
      RECT 1.065 1.615 1.235 1.785 ;
      RECT 2.445 0.595 2.615 0.765 ;
      RECT 2.905 1.275 3.075 1.445 ;
      RECT 3.365 1.785 3.535 1.955 ;
      RECT 4.285 1.275 4.455 1.445 ;
      RECT 4.745 0.595 4.915 0.765 ;
      RECT 4.745 2.975 4.915 3.145 ;
      RECT 5.205 1.275 5.375 1.445 ;
      RECT 6.125 2.125 6.295 2.295 ;
      RECT 7.045 1.785 7.215 1.955 ;
      RECT 7.045 2.635 7.215 2.805 ;
      RECT 7.505 0.425 7.675 0.595 ;
      RECT 7.505 0.935 7.675 1.105 ;
      RECT 7.505 1.785 7.675 1.955 ;
      RECT 7.965 1.105 8.135 1.275 ;
      RECT 7.965 2.295 8.135 2.465 ;
      RECT 7.965 2.975 8.135 3.145 ;
      RECT 8.195 1.615 8.365 1.785 ;
      RECT 8.885 0.425 9.055 0.595 ;
      RECT 8.885 1.615 9.055 1.785 ;
      RECT 8.885 2.635 9.055 2.805 ;
    LAYER met1 ;
      RECT 0.085 0.565 0.375 0.610 ;
      RECT 0.085 0.610 4.685 0.750 ;
      RECT 0.085 0.750 0.375 0.795 ;
      RECT 0.085 2.095 0.375 2.140 ;
      RECT 0.085 2.140 0.545 2.280 ;
      RECT 0.085 2.280 0.375 2.325 ;
      RECT 0.545 0.905 0.835 0.950 ;
      RECT 0.545 0.950 7.905 1.090 ;
      RECT 0.545 1.090 0.835 1.135 ;
      RECT 0.545 2.095 0.835 2.325 ;
      RECT 1.005 0.565 1.295 0.610 ;
      RECT 1.005 0.750 1.295 0.795 ;
      RECT 1.005 1.585 1.295 1.815 ;
      RECT 1.080 1.290 5.145 1.430 ;
      RECT 1.080 1.430 1.220 1.585 ;
      RECT 2.385 0.565 2.675 0.610 ;
      RECT 2.385 0.750 2.675 0.795 ;
      RECT 2.845 1.245 3.135 1.290 ;
      RECT 2.845 1.430 3.135 1.475 ;
      RECT 3.305 1.755 3.595 1.985 ;
      RECT 3.380 1.985 3.520 2.140 ;
      RECT 3.380 2.140 7.060 2.280 ;
      RECT 4.225 1.245 4.515 1.290 ;
      RECT 4.225 1.430 4.515 1.475 ;
      RECT 4.685 0.565 4.975 0.795 ;
      RECT 4.685 2.945 4.975 2.990 ;
      RECT 4.685 2.990 7.905 3.130 ;
      RECT 4.685 3.130 4.975 3.175 ;
      RECT 5.145 1.245 5.435 1.475 ;
      RECT 6.065 2.095 6.355 2.140 ;
      RECT 6.065 2.280 6.355 2.325 ;
      RECT 6.985 1.755 7.275 1.985 ;
      RECT 6.985 2.605 7.275 2.650 ;
      RECT 6.985 2.650 8.825 2.790 ;
      RECT 6.985 2.790 7.275 2.835 ;
      RECT 7.060 1.985 7.200 2.280 ;
      RECT 7.445 0.395 7.735 0.440 ;
      RECT 7.445 0.440 8.825 0.580 ;
      RECT 7.445 0.580 7.735 0.625 ;
      RECT 7.445 0.905 7.735 0.950 ;
      RECT 7.445 1.090 7.735 1.135 ;
      RECT 7.445 1.755 7.735 1.985 ;
      RECT 7.520 1.985 7.660 2.310 ;
      RECT 7.520 2.310 7.905 2.450 ;
      RECT 7.905 0.950 8.120 1.075 ;
      RECT 7.905 1.075 8.195 1.305 ;
      RECT 7.905 2.265 8.195 2.495 ;
      RECT 7.905 2.945 8.195 3.175 ;
      RECT 8.135 1.585 8.425 1.630 ;
      RECT 8.135 1.630 8.825 1.770 ;
      RECT 8.135 1.770 8.425 1.815 ;
      RECT 8.825 0.395 9.115 0.625 ;
      RECT 8.825 1.585 9.115 1.815 ;
      RECT 8.825 2.605 9.115 2.835 ;
  END
END unro12t_rlat_x1_fl

END LIBRARY
