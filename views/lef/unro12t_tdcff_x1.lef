VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_tdcff_x1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_tdcff_x1 ;
  SIZE 13.340 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2280 ;
    PORT
      LAYER li1 ;
        RECT 8.195 1.025 8.365 1.275 ;
        RECT 8.195 1.275 8.365 1.355 ;
        RECT 8.365 1.105 8.825 1.275 ;
        RECT 8.655 1.275 8.825 2.035 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2280 ;
    PORT
      LAYER li1 ;
        RECT 6.585 1.025 6.755 1.275 ;
        RECT 6.585 1.275 6.755 1.355 ;
        RECT 6.755 1.105 7.215 1.275 ;
        RECT 7.045 1.275 7.215 2.035 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4560 ;
    PORT
      LAYER li1 ;
        RECT 12.105 0.490 12.275 1.275 ;
        RECT 12.105 1.275 12.735 1.445 ;
        RECT 12.565 1.445 12.735 3.285 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 13.340 0.085 ;
        RECT 1.065 0.085 1.235 0.820 ;
        RECT 4.285 0.085 4.455 0.820 ;
        RECT 7.965 0.085 8.135 0.820 ;
        RECT 10.265 0.085 10.435 0.820 ;
        RECT 11.645 0.085 11.815 0.820 ;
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
        RECT 9.805 -0.085 9.975 0.085 ;
        RECT 10.265 -0.085 10.435 0.085 ;
        RECT 10.725 -0.085 10.895 0.085 ;
        RECT 11.185 -0.085 11.355 0.085 ;
        RECT 11.645 -0.085 11.815 0.085 ;
        RECT 12.105 -0.085 12.275 0.085 ;
        RECT 12.565 -0.085 12.735 0.085 ;
        RECT 13.025 -0.085 13.195 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 13.340 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 13.340 4.165 ;
        RECT 1.525 2.275 1.695 3.995 ;
        RECT 4.745 2.275 4.915 3.995 ;
        RECT 8.425 2.275 8.595 3.995 ;
        RECT 10.725 2.275 10.895 3.995 ;
        RECT 12.105 2.275 12.275 3.995 ;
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
        RECT 13.025 3.995 13.195 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 13.340 4.320 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 13.340 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 13.340 4.080 ;
    END
  END VPB
  OBS
    LAYER li1 ;
      RECT 0.145 0.595 0.315 3.485 ;
      RECT 0.605 0.490 0.775 3.285 ;
      RECT 1.065 1.615 1.235 2.035 ;
      RECT 1.525 1.025 1.695 1.785 ;
      RECT 1.985 0.490 2.155 0.820 ;
      RECT 1.985 1.705 2.155 3.145 ;
      RECT 2.445 0.595 2.615 1.785 ;
      RECT 2.445 1.785 2.905 1.955 ;
      RECT 2.445 2.275 2.615 3.285 ;
      RECT 2.905 0.490 3.075 1.445 ;
      RECT 2.905 1.705 3.075 2.035 ;
      RECT 3.365 1.025 3.535 1.445 ;
      RECT 3.365 1.955 3.535 3.285 ;
      RECT 3.825 0.490 3.995 0.820 ;
      RECT 3.825 1.275 3.995 2.805 ;
      RECT 4.285 2.275 4.455 3.285 ;
      RECT 4.745 0.935 4.915 1.355 ;
      RECT 5.205 0.490 5.375 0.820 ;
      RECT 5.205 1.615 5.375 2.465 ;
      RECT 5.665 1.025 5.835 1.785 ;
      RECT 5.665 1.785 6.125 1.955 ;
      RECT 5.665 2.275 5.835 3.285 ;
      RECT 6.125 0.490 6.295 1.445 ;
      RECT 6.125 1.705 6.295 2.035 ;
      RECT 6.585 1.615 6.755 3.285 ;
      RECT 7.045 0.490 7.215 0.820 ;
      RECT 7.505 0.425 7.675 1.955 ;
      RECT 7.505 2.275 7.675 3.285 ;
      RECT 7.965 1.705 8.135 3.145 ;
      RECT 8.425 0.425 8.595 0.820 ;
      RECT 8.885 2.275 9.055 3.285 ;
      RECT 9.345 0.490 9.515 1.785 ;
      RECT 9.345 1.785 9.805 1.955 ;
      RECT 9.805 1.025 9.975 1.615 ;
      RECT 9.805 1.785 9.975 3.485 ;
      RECT 10.265 1.615 10.435 2.295 ;
      RECT 10.495 1.025 10.665 1.275 ;
      RECT 10.495 1.275 10.665 1.355 ;
      RECT 10.665 1.105 11.125 1.275 ;
      RECT 10.725 0.425 10.895 0.820 ;
      RECT 10.955 1.275 11.125 2.035 ;
      RECT 11.185 2.275 11.355 3.285 ;
      RECT 11.645 1.025 11.815 2.295 ;
      RECT 12.105 1.615 12.275 2.035 ;
      RECT 13.025 0.425 13.195 2.805 ;
    LAYER mcon ;
      RECT 0.145 0.595 0.315 0.765 ;
      RECT 0.145 3.315 0.315 3.485 ;
      RECT 0.605 0.935 0.775 1.105 ;
      RECT 0.605 2.295 0.775 2.465 ;
      RECT 1.065 1.615 1.235 1.785 ;
      RECT 1.525 1.615 1.695 1.785 ;
      RECT 1.985 2.295 2.155 2.465 ;
      RECT 1.985 2.975 2.155 3.145 ;
      RECT 2.445 0.595 2.615 0.765 ;
      RECT 2.905 1.275 3.075 1.445 ;
      RECT 3.365 1.275 3.535 1.445 ;
      RECT 3.365 1.955 3.535 2.125 ;
      RECT 3.825 1.275 3.995 1.445 ;
      RECT 3.825 2.635 3.995 2.805 ;
      RECT 4.745 0.935 4.915 1.105 ;
      RECT 5.205 1.615 5.375 1.785 ;
      RECT 5.205 2.295 5.375 2.465 ;
      RECT 5.665 1.275 5.835 1.445 ;
      RECT 6.125 0.765 6.295 0.935 ;
      RECT 6.125 1.275 6.295 1.445 ;
      RECT 6.585 1.615 6.755 1.785 ;
      RECT 7.505 0.425 7.675 0.595 ;
      RECT 7.505 1.785 7.675 1.955 ;
      RECT 7.965 2.975 8.135 3.145 ;
      RECT 8.425 0.425 8.595 0.595 ;
      RECT 8.885 2.295 9.055 2.465 ;
      RECT 9.805 1.445 9.975 1.615 ;
      RECT 9.805 3.315 9.975 3.485 ;
      RECT 10.265 1.615 10.435 1.785 ;
      RECT 10.265 2.125 10.435 2.295 ;
      RECT 10.495 1.105 10.665 1.275 ;
      RECT 10.725 0.425 10.895 0.595 ;
      RECT 11.185 2.635 11.355 2.805 ;
      RECT 11.645 1.615 11.815 1.785 ;
      RECT 11.645 2.125 11.815 2.295 ;
      RECT 12.105 1.615 12.275 1.785 ;
      RECT 13.025 0.425 13.195 0.595 ;
      RECT 13.025 2.635 13.195 2.805 ;
    LAYER met1 ;
      RECT 0.085 0.565 0.375 0.610 ;
      RECT 0.085 0.610 2.385 0.750 ;
      RECT 0.085 0.750 0.375 0.795 ;
      RECT 0.085 3.285 0.375 3.330 ;
      RECT 0.085 3.330 9.745 3.470 ;
      RECT 0.085 3.470 0.375 3.515 ;
      RECT 0.545 0.905 0.835 0.950 ;
      RECT 0.545 0.950 4.685 1.090 ;
      RECT 0.545 1.090 0.835 1.135 ;
      RECT 0.545 2.265 0.835 2.310 ;
      RECT 0.545 2.310 1.925 2.450 ;
      RECT 0.545 2.450 0.835 2.495 ;
      RECT 0.620 1.290 2.845 1.430 ;
      RECT 0.620 1.430 0.760 1.970 ;
      RECT 0.620 1.970 7.060 2.110 ;
      RECT 1.005 1.585 1.295 1.630 ;
      RECT 1.005 1.630 5.145 1.770 ;
      RECT 1.005 1.770 1.295 1.815 ;
      RECT 1.465 1.585 1.755 1.630 ;
      RECT 1.465 1.770 1.755 1.815 ;
      RECT 1.925 2.265 2.215 2.495 ;
      RECT 1.925 2.945 2.215 2.990 ;
      RECT 1.925 2.990 7.905 3.130 ;
      RECT 1.925 3.130 2.215 3.175 ;
      RECT 2.385 0.565 2.675 0.795 ;
      RECT 2.845 1.245 3.135 1.475 ;
      RECT 3.305 1.245 3.595 1.290 ;
      RECT 3.305 1.290 5.605 1.430 ;
      RECT 3.305 1.430 3.595 1.475 ;
      RECT 3.305 1.925 3.595 1.970 ;
      RECT 3.305 2.110 3.595 2.155 ;
      RECT 3.765 1.245 4.055 1.290 ;
      RECT 3.765 1.430 4.055 1.475 ;
      RECT 3.765 2.605 4.055 2.650 ;
      RECT 3.765 2.650 12.965 2.790 ;
      RECT 3.765 2.790 4.055 2.835 ;
      RECT 4.685 0.905 4.975 1.135 ;
      RECT 5.145 1.585 5.435 1.815 ;
      RECT 5.145 2.265 5.435 2.310 ;
      RECT 5.145 2.310 9.360 2.450 ;
      RECT 5.145 2.450 5.435 2.495 ;
      RECT 5.605 1.245 5.895 1.475 ;
      RECT 6.065 0.735 6.355 0.920 ;
      RECT 6.065 0.920 6.355 0.965 ;
      RECT 6.065 1.245 6.355 1.430 ;
      RECT 6.065 1.430 6.355 1.475 ;
      RECT 6.355 0.780 10.510 0.920 ;
      RECT 6.355 1.290 6.600 1.430 ;
      RECT 6.525 1.585 6.815 1.815 ;
      RECT 6.600 1.290 6.740 1.585 ;
      RECT 7.060 1.460 10.205 1.600 ;
      RECT 7.060 1.600 7.200 2.110 ;
      RECT 7.445 0.395 7.735 0.440 ;
      RECT 7.445 0.440 8.365 0.580 ;
      RECT 7.445 0.580 7.735 0.625 ;
      RECT 7.445 1.755 7.735 1.940 ;
      RECT 7.445 1.940 7.735 1.985 ;
      RECT 7.735 1.800 9.500 1.940 ;
      RECT 7.905 2.945 8.195 3.175 ;
      RECT 8.365 0.395 8.655 0.625 ;
      RECT 8.825 2.265 9.115 2.310 ;
      RECT 8.825 2.450 9.115 2.495 ;
      RECT 9.360 1.940 9.500 2.450 ;
      RECT 9.745 1.415 10.035 1.460 ;
      RECT 9.745 1.600 10.035 1.645 ;
      RECT 9.745 3.285 10.035 3.515 ;
      RECT 10.205 1.460 10.420 1.585 ;
      RECT 10.205 1.585 10.495 1.815 ;
      RECT 10.205 2.095 10.495 2.140 ;
      RECT 10.205 2.140 11.585 2.280 ;
      RECT 10.205 2.280 10.495 2.325 ;
      RECT 10.435 1.075 10.725 1.305 ;
      RECT 10.510 0.780 10.650 1.075 ;
      RECT 10.665 0.395 10.955 0.440 ;
      RECT 10.665 0.440 12.965 0.580 ;
      RECT 10.665 0.580 10.955 0.625 ;
      RECT 11.125 2.605 11.415 2.650 ;
      RECT 11.125 2.790 11.415 2.835 ;
      RECT 11.585 1.585 11.875 1.630 ;
      RECT 11.585 1.630 12.045 1.770 ;
      RECT 11.585 1.770 11.875 1.815 ;
      RECT 11.585 2.095 11.875 2.325 ;
      RECT 12.045 1.585 12.335 1.815 ;
      RECT 12.965 0.395 13.255 0.625 ;
      RECT 12.965 2.605 13.255 2.835 ;
  END
END unro12t_tdcff_x1

END LIBRARY
