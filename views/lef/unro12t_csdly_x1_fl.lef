VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_csdly_x1_fl
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_csdly_x1_fl ;
  SIZE 12.880 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2130 ;
    PORT
      LAYER li1 ;
        RECT 9.115 1.025 9.285 1.445 ;
        RECT 11.185 0.765 11.585 1.105 ;
        RECT 11.415 1.105 11.585 2.035 ;
      LAYER mcon ;
        RECT 9.115 1.275 9.285 1.445 ;
        RECT 11.415 1.275 11.585 1.445 ;
      LAYER met1 ;
        RECT 9.055 1.245 9.345 1.290 ;
        RECT 9.055 1.290 11.355 1.430 ;
        RECT 9.055 1.430 9.345 1.475 ;
        RECT 11.355 1.245 11.645 1.475 ;
    END
  END A
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3660 ;
    PORT
      LAYER li1 ;
        RECT 5.895 1.025 6.065 1.445 ;
        RECT 9.805 1.105 10.205 1.445 ;
        RECT 10.035 1.445 10.205 2.035 ;
      LAYER mcon ;
        RECT 5.895 1.275 6.065 1.445 ;
        RECT 10.035 1.615 10.205 1.785 ;
      LAYER met1 ;
        RECT 5.835 1.245 6.125 1.475 ;
        RECT 5.910 1.475 6.050 1.630 ;
        RECT 5.910 1.630 9.975 1.770 ;
        RECT 9.975 1.585 10.265 1.815 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4290 ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.275 2.615 2.035 ;
        RECT 4.285 1.025 4.455 1.445 ;
        RECT 7.505 1.025 7.675 1.355 ;
      LAYER mcon ;
        RECT 2.445 1.275 2.615 1.445 ;
        RECT 4.285 1.275 4.455 1.445 ;
        RECT 7.505 1.105 7.675 1.275 ;
      LAYER met1 ;
        RECT 2.385 1.245 2.675 1.290 ;
        RECT 2.385 1.290 5.450 1.430 ;
        RECT 2.385 1.430 2.675 1.475 ;
        RECT 4.225 1.245 4.515 1.290 ;
        RECT 4.225 1.430 4.515 1.475 ;
        RECT 5.450 0.950 7.445 1.090 ;
        RECT 5.450 1.090 5.590 1.430 ;
        RECT 7.445 0.950 7.660 1.075 ;
        RECT 7.445 1.075 7.735 1.305 ;
    END
  END S1
  PIN S2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5550 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.615 0.775 2.035 ;
        RECT 2.905 1.025 3.075 1.785 ;
      LAYER mcon ;
        RECT 0.605 1.615 0.775 1.785 ;
        RECT 2.905 1.615 3.075 1.785 ;
      LAYER met1 ;
        RECT 0.545 1.585 0.835 1.630 ;
        RECT 0.545 1.630 2.845 1.770 ;
        RECT 0.545 1.770 0.835 1.815 ;
        RECT 2.845 1.585 3.135 1.815 ;
    END
  END S2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4260 ;
    PORT
      LAYER li1 ;
        RECT 9.345 0.490 9.515 0.820 ;
        RECT 10.725 0.595 10.895 2.465 ;
        RECT 11.645 2.225 11.815 3.235 ;
      LAYER mcon ;
        RECT 9.345 0.595 9.515 0.765 ;
        RECT 10.725 0.595 10.895 0.765 ;
        RECT 10.725 2.295 10.895 2.465 ;
        RECT 11.645 2.295 11.815 2.465 ;
      LAYER met1 ;
        RECT 9.285 0.565 9.575 0.610 ;
        RECT 9.285 0.610 10.665 0.750 ;
        RECT 9.285 0.750 9.575 0.795 ;
        RECT 10.665 0.565 10.955 0.795 ;
        RECT 10.665 2.265 10.955 2.310 ;
        RECT 10.665 2.310 11.585 2.450 ;
        RECT 10.665 2.450 10.955 2.495 ;
        RECT 11.585 2.265 11.875 2.495 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 12.880 0.085 ;
        RECT 1.065 0.085 1.235 0.820 ;
        RECT 1.985 0.085 2.155 0.820 ;
        RECT 3.365 0.085 3.535 0.820 ;
        RECT 4.745 0.085 4.915 0.820 ;
        RECT 6.125 0.085 6.295 0.820 ;
        RECT 7.505 0.085 7.675 0.820 ;
        RECT 9.345 1.705 9.515 2.125 ;
        RECT 12.565 0.085 12.735 2.125 ;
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
        RECT 9.345 1.955 9.515 2.125 ;
        RECT 9.805 -0.085 9.975 0.085 ;
        RECT 10.265 -0.085 10.435 0.085 ;
        RECT 10.725 -0.085 10.895 0.085 ;
        RECT 11.185 -0.085 11.355 0.085 ;
        RECT 11.645 -0.085 11.815 0.085 ;
        RECT 12.105 -0.085 12.275 0.085 ;
        RECT 12.565 -0.085 12.735 0.085 ;
        RECT 12.565 1.955 12.735 2.125 ;
      LAYER met1 ;
        RECT 0.000 -0.240 12.880 0.240 ;
        RECT 9.285 1.925 9.575 1.970 ;
        RECT 9.285 1.970 12.505 2.110 ;
        RECT 9.285 2.110 9.575 2.155 ;
        RECT 12.505 1.925 12.795 2.155 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 12.880 4.165 ;
        RECT 0.605 2.355 0.775 3.995 ;
        RECT 2.905 2.355 3.075 3.995 ;
        RECT 3.365 2.355 3.535 3.995 ;
        RECT 4.285 2.355 4.455 3.995 ;
        RECT 5.205 1.025 5.375 3.995 ;
        RECT 6.585 2.355 6.755 3.995 ;
        RECT 7.965 2.355 8.135 3.995 ;
        RECT 9.805 2.355 9.975 3.995 ;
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
        RECT 9.805 3.995 9.975 4.165 ;
        RECT 10.265 3.995 10.435 4.165 ;
        RECT 10.725 3.995 10.895 4.165 ;
        RECT 11.185 3.995 11.355 4.165 ;
        RECT 11.645 3.995 11.815 4.165 ;
        RECT 12.105 3.995 12.275 4.165 ;
        RECT 12.565 3.995 12.735 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 12.880 4.320 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 12.880 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 12.880 4.080 ;
    END
  END VPB
  OBS
    LAYER li1 ;
      RECT 0.605 0.490 0.775 1.275 ;
      RECT 0.605 1.275 1.235 1.445 ;
      RECT 1.065 1.445 1.235 3.690 ;
      RECT 1.525 0.425 1.695 0.820 ;
      RECT 1.985 1.955 2.155 3.690 ;
      RECT 2.445 0.425 2.615 0.820 ;
      RECT 3.825 0.425 3.995 3.145 ;
      RECT 4.745 2.340 4.915 3.690 ;
      RECT 5.665 0.425 5.835 0.820 ;
      RECT 5.665 2.340 5.835 3.690 ;
      RECT 6.125 1.705 6.295 2.465 ;
      RECT 6.585 0.490 6.755 0.820 ;
      RECT 7.045 1.785 8.135 1.955 ;
      RECT 7.045 1.955 7.215 2.125 ;
      RECT 7.045 2.340 7.215 3.690 ;
      RECT 7.505 1.705 7.675 1.785 ;
      RECT 7.505 1.955 7.675 2.035 ;
      RECT 7.965 0.490 8.135 1.785 ;
      RECT 8.425 0.595 8.595 2.465 ;
      RECT 8.885 0.490 9.055 0.820 ;
      RECT 8.885 2.340 9.055 3.690 ;
      RECT 10.265 2.295 10.435 3.690 ;
      RECT 11.185 2.225 11.355 3.235 ;
      RECT 12.105 0.935 12.275 3.145 ;
    LAYER mcon ;
      RECT 1.065 2.295 1.235 2.465 ;
      RECT 1.525 0.425 1.695 0.595 ;
      RECT 1.985 1.955 2.155 2.125 ;
      RECT 2.445 0.425 2.615 0.595 ;
      RECT 3.825 0.425 3.995 0.595 ;
      RECT 3.825 2.975 3.995 3.145 ;
      RECT 4.745 2.635 4.915 2.805 ;
      RECT 5.665 0.425 5.835 0.595 ;
      RECT 5.665 2.635 5.835 2.805 ;
      RECT 6.125 2.295 6.295 2.465 ;
      RECT 6.585 0.595 6.755 0.765 ;
      RECT 7.045 1.955 7.215 2.125 ;
      RECT 7.045 2.635 7.215 2.805 ;
      RECT 8.425 0.595 8.595 0.765 ;
      RECT 8.425 2.295 8.595 2.465 ;
      RECT 8.885 0.595 9.055 0.765 ;
      RECT 8.885 2.635 9.055 2.805 ;
      RECT 10.265 2.295 10.435 2.465 ;
      RECT 11.185 2.635 11.355 2.805 ;
      RECT 12.105 0.935 12.275 1.105 ;
      RECT 12.105 2.975 12.275 3.145 ;
    LAYER met1 ;
      RECT 1.005 2.265 1.295 2.310 ;
      RECT 1.005 2.310 6.065 2.450 ;
      RECT 1.005 2.450 1.295 2.495 ;
      RECT 1.465 0.395 1.755 0.440 ;
      RECT 1.465 0.440 5.605 0.580 ;
      RECT 1.465 0.580 1.755 0.625 ;
      RECT 1.925 1.925 2.215 1.970 ;
      RECT 1.925 1.970 6.985 2.110 ;
      RECT 1.925 2.110 2.215 2.155 ;
      RECT 2.385 0.395 2.675 0.440 ;
      RECT 2.385 0.580 2.675 0.625 ;
      RECT 3.765 0.395 4.055 0.440 ;
      RECT 3.765 0.580 4.055 0.625 ;
      RECT 3.765 2.945 4.055 2.990 ;
      RECT 3.765 2.990 12.045 3.130 ;
      RECT 3.765 3.130 4.055 3.175 ;
      RECT 4.685 2.605 4.975 2.650 ;
      RECT 4.685 2.650 11.125 2.790 ;
      RECT 4.685 2.790 4.975 2.835 ;
      RECT 5.605 0.395 5.895 0.625 ;
      RECT 5.605 2.605 5.895 2.650 ;
      RECT 5.605 2.790 5.895 2.835 ;
      RECT 6.065 2.265 6.355 2.495 ;
      RECT 6.525 0.565 6.815 0.610 ;
      RECT 6.525 0.610 8.365 0.750 ;
      RECT 6.525 0.750 6.815 0.795 ;
      RECT 6.985 1.925 7.275 2.155 ;
      RECT 6.985 2.605 7.275 2.650 ;
      RECT 6.985 2.790 7.275 2.835 ;
      RECT 8.365 0.565 8.655 0.795 ;
      RECT 8.365 2.265 8.655 2.310 ;
      RECT 8.365 2.310 10.205 2.450 ;
      RECT 8.365 2.450 8.655 2.495 ;
      RECT 8.825 0.565 9.115 0.795 ;
      RECT 8.825 2.605 9.115 2.650 ;
      RECT 8.825 2.790 9.115 2.835 ;
      RECT 8.900 0.795 9.040 0.950 ;
      RECT 8.900 0.950 12.045 1.090 ;
      RECT 10.205 2.265 10.495 2.495 ;
      RECT 11.125 2.605 11.415 2.835 ;
      RECT 12.045 0.905 12.335 1.135 ;
      RECT 12.045 2.945 12.335 3.175 ;
  END
END unro12t_csdly_x1_fl

END LIBRARY
