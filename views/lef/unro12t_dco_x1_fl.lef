VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_dco_x1_fl
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_dco_x1_fl ;
  SIZE 8.280 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2310 ;
    PORT
      LAYER li1 ;
        RECT 6.355 1.025 6.525 1.955 ;
        RECT 6.355 1.955 6.755 2.125 ;
        RECT 6.585 2.125 6.755 2.295 ;
        RECT 7.275 1.615 7.445 2.035 ;
      LAYER mcon ;
        RECT 6.355 1.615 6.525 1.785 ;
        RECT 7.275 1.615 7.445 1.785 ;
      LAYER met1 ;
        RECT 6.295 1.585 6.585 1.630 ;
        RECT 6.295 1.630 7.215 1.770 ;
        RECT 6.295 1.770 6.585 1.815 ;
        RECT 7.215 1.585 7.505 1.815 ;
    END
  END A
  PIN CE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4260 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.615 1.235 2.035 ;
        RECT 2.445 1.025 2.615 1.785 ;
      LAYER mcon ;
        RECT 1.065 1.615 1.235 1.785 ;
        RECT 2.445 1.615 2.615 1.785 ;
      LAYER met1 ;
        RECT 1.005 1.585 1.295 1.630 ;
        RECT 1.005 1.630 2.385 1.770 ;
        RECT 1.005 1.770 1.295 1.815 ;
        RECT 2.385 1.585 2.675 1.815 ;
    END
  END CE
  PIN FE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3000 ;
    PORT
      LAYER li1 ;
        RECT 4.515 1.025 4.685 1.785 ;
        RECT 5.665 1.105 6.065 1.445 ;
        RECT 5.895 1.445 6.065 2.035 ;
      LAYER mcon ;
        RECT 4.515 1.615 4.685 1.785 ;
        RECT 5.895 1.615 6.065 1.785 ;
      LAYER met1 ;
        RECT 4.455 1.585 4.745 1.630 ;
        RECT 4.455 1.630 5.835 1.770 ;
        RECT 4.455 1.770 4.745 1.815 ;
        RECT 5.835 1.585 6.125 1.815 ;
    END
  END FE
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4620 ;
    PORT
      LAYER li1 ;
        RECT 6.585 0.490 6.755 0.820 ;
        RECT 7.505 2.285 7.675 2.295 ;
        RECT 7.505 2.295 8.135 2.465 ;
        RECT 7.505 2.465 7.675 3.295 ;
        RECT 7.965 0.595 8.135 2.295 ;
      LAYER mcon ;
        RECT 6.585 0.595 6.755 0.765 ;
        RECT 7.965 0.595 8.135 0.765 ;
      LAYER met1 ;
        RECT 6.525 0.565 6.815 0.610 ;
        RECT 6.525 0.610 7.905 0.750 ;
        RECT 6.525 0.750 6.815 0.795 ;
        RECT 7.905 0.565 8.195 0.795 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 8.280 0.085 ;
        RECT 1.065 0.085 1.235 0.820 ;
        RECT 1.985 0.085 2.155 0.820 ;
        RECT 3.365 0.085 3.535 1.955 ;
        RECT 4.745 0.085 4.915 0.820 ;
        RECT 5.205 1.705 5.375 2.125 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 3.365 1.785 3.535 1.955 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 4.285 -0.085 4.455 0.085 ;
        RECT 4.745 -0.085 4.915 0.085 ;
        RECT 5.205 -0.085 5.375 0.085 ;
        RECT 5.205 1.955 5.375 2.125 ;
        RECT 5.665 -0.085 5.835 0.085 ;
        RECT 6.125 -0.085 6.295 0.085 ;
        RECT 6.585 -0.085 6.755 0.085 ;
        RECT 7.045 -0.085 7.215 0.085 ;
        RECT 7.505 -0.085 7.675 0.085 ;
        RECT 7.965 -0.085 8.135 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 8.280 0.240 ;
        RECT 3.305 1.755 3.595 1.970 ;
        RECT 3.305 1.970 5.145 1.985 ;
        RECT 3.380 1.985 5.145 2.110 ;
        RECT 5.145 1.925 5.435 1.985 ;
        RECT 5.145 1.985 5.435 2.155 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 8.280 4.165 ;
        RECT 1.525 1.105 1.695 3.995 ;
        RECT 2.445 2.305 2.615 3.995 ;
        RECT 3.825 0.935 3.995 1.355 ;
        RECT 4.285 2.305 4.455 3.995 ;
        RECT 5.665 2.305 5.835 3.995 ;
      LAYER mcon ;
        RECT 0.145 3.995 0.315 4.165 ;
        RECT 0.605 3.995 0.775 4.165 ;
        RECT 1.065 3.995 1.235 4.165 ;
        RECT 1.525 1.105 1.695 1.275 ;
        RECT 1.525 3.995 1.695 4.165 ;
        RECT 1.985 3.995 2.155 4.165 ;
        RECT 2.445 3.995 2.615 4.165 ;
        RECT 2.905 3.995 3.075 4.165 ;
        RECT 3.365 3.995 3.535 4.165 ;
        RECT 3.825 0.935 3.995 1.105 ;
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
      LAYER met1 ;
        RECT 0.000 3.840 8.280 4.320 ;
        RECT 1.465 1.075 3.765 1.090 ;
        RECT 1.465 1.090 1.755 1.305 ;
        RECT 1.540 0.950 3.765 1.075 ;
        RECT 3.765 0.905 4.055 1.075 ;
        RECT 3.765 1.075 4.055 1.135 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.280 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 8.280 4.080 ;
    END
  END VPB
  OBS
    LAYER li1 ;
      RECT 0.605 0.490 0.775 3.315 ;
      RECT 1.525 0.425 1.695 0.820 ;
      RECT 1.985 2.295 2.155 3.315 ;
      RECT 2.905 0.425 3.075 0.820 ;
      RECT 2.905 1.705 3.075 2.125 ;
      RECT 3.365 2.295 3.535 3.315 ;
      RECT 3.825 1.615 3.995 2.465 ;
      RECT 4.285 0.425 4.455 0.820 ;
      RECT 4.745 2.305 4.915 3.315 ;
      RECT 5.205 0.490 5.375 1.445 ;
      RECT 6.125 0.425 6.295 0.820 ;
      RECT 6.125 2.295 6.295 3.315 ;
      RECT 7.045 2.285 7.215 3.295 ;
    LAYER mcon ;
      RECT 0.605 1.955 0.775 2.125 ;
      RECT 1.525 0.425 1.695 0.595 ;
      RECT 1.985 2.295 2.155 2.465 ;
      RECT 2.905 0.425 3.075 0.595 ;
      RECT 2.905 1.955 3.075 2.125 ;
      RECT 3.365 2.295 3.535 2.465 ;
      RECT 3.365 2.805 3.535 2.975 ;
      RECT 3.825 1.615 3.995 1.785 ;
      RECT 3.825 2.295 3.995 2.465 ;
      RECT 4.285 0.425 4.455 0.595 ;
      RECT 4.745 2.805 4.915 2.975 ;
      RECT 5.205 1.275 5.375 1.445 ;
      RECT 6.125 0.425 6.295 0.595 ;
      RECT 6.125 2.295 6.295 2.465 ;
      RECT 7.045 2.805 7.215 2.975 ;
    LAYER met1 ;
      RECT 0.545 1.925 0.835 1.970 ;
      RECT 0.545 1.970 2.845 2.110 ;
      RECT 0.545 2.110 0.835 2.155 ;
      RECT 1.465 0.395 1.755 0.440 ;
      RECT 1.465 0.440 6.065 0.580 ;
      RECT 1.465 0.580 1.755 0.625 ;
      RECT 1.925 2.265 2.215 2.310 ;
      RECT 1.925 2.310 3.305 2.450 ;
      RECT 1.925 2.450 2.215 2.495 ;
      RECT 2.845 0.395 3.135 0.440 ;
      RECT 2.845 0.580 3.135 0.625 ;
      RECT 2.845 1.925 3.135 2.155 ;
      RECT 3.305 2.265 3.595 2.495 ;
      RECT 3.305 2.775 3.595 2.820 ;
      RECT 3.305 2.820 6.985 2.960 ;
      RECT 3.305 2.960 3.595 3.005 ;
      RECT 3.765 1.585 4.055 1.815 ;
      RECT 3.765 2.265 4.055 2.310 ;
      RECT 3.765 2.310 6.065 2.450 ;
      RECT 3.765 2.450 4.055 2.495 ;
      RECT 3.840 1.290 5.145 1.430 ;
      RECT 3.840 1.430 3.980 1.585 ;
      RECT 4.225 0.395 4.515 0.440 ;
      RECT 4.225 0.580 4.515 0.625 ;
      RECT 4.685 2.775 4.975 2.820 ;
      RECT 4.685 2.960 4.975 3.005 ;
      RECT 5.145 1.245 5.435 1.475 ;
      RECT 6.065 0.395 6.355 0.625 ;
      RECT 6.065 2.265 6.355 2.495 ;
      RECT 6.985 2.775 7.275 3.005 ;
  END
END unro12t_dco_x1_fl

END LIBRARY
