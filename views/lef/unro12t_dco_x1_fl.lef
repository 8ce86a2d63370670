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
    PORT
      LAYER li1 ;
        RECT 6.355 1.025 6.525 1.355 ;
        RECT 6.355 1.275 6.525 1.615 ;
        RECT 6.355 1.445 6.525 1.785 ;
        RECT 6.355 1.615 6.525 1.785 ;
        RECT 6.355 1.615 6.525 1.955 ;
        RECT 6.355 1.785 6.525 2.125 ;
        RECT 6.355 1.955 6.755 2.125 ;
        RECT 6.585 1.955 6.755 2.295 ;
    END
  END A
  PIN CE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.025 2.615 1.355 ;
        RECT 2.445 1.275 2.615 1.615 ;
        RECT 2.445 1.445 2.615 1.785 ;
        RECT 2.445 1.615 2.615 1.785 ;
    END
  END CE
  PIN FE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.665 1.105 5.835 1.445 ;
        RECT 5.665 1.105 6.065 1.275 ;
        RECT 5.835 1.275 5.895 1.445 ;
        RECT 5.895 1.105 6.065 1.445 ;
        RECT 5.895 1.275 6.065 1.615 ;
        RECT 5.895 1.445 6.065 1.785 ;
        RECT 5.895 1.615 6.065 1.785 ;
        RECT 5.895 1.705 6.065 2.035 ;
    END
  END FE
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.585 0.490 6.755 0.820 ;
        RECT 6.585 0.595 6.755 0.765 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.280 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 8.280 4.320 ;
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
      RECT 0.000 -0.085 8.280 0.085 ;
      RECT 0.000 3.995 8.280 4.165 ;
      RECT 0.605 0.490 0.775 0.820 ;
      RECT 0.605 0.765 0.775 1.105 ;
      RECT 0.605 0.935 0.775 1.275 ;
      RECT 0.605 1.105 0.775 1.445 ;
      RECT 0.605 1.275 0.775 1.615 ;
      RECT 0.605 1.445 0.775 1.785 ;
      RECT 0.605 1.615 0.775 1.955 ;
      RECT 0.605 1.785 0.775 2.125 ;
      RECT 0.605 1.955 0.775 2.125 ;
      RECT 0.605 1.955 0.775 2.295 ;
      RECT 0.605 2.125 0.775 2.465 ;
      RECT 0.605 2.305 0.775 3.315 ;
      RECT 1.065 0.000 1.235 0.820 ;
      RECT 1.065 1.615 1.235 1.785 ;
      RECT 1.065 1.705 1.235 2.035 ;
      RECT 1.525 0.425 1.695 0.595 ;
      RECT 1.525 0.490 1.695 0.820 ;
      RECT 1.525 1.105 1.695 1.275 ;
      RECT 1.525 1.105 1.695 1.445 ;
      RECT 1.525 1.275 1.695 1.615 ;
      RECT 1.525 1.445 1.695 1.785 ;
      RECT 1.525 1.615 1.695 1.955 ;
      RECT 1.525 1.785 1.695 2.125 ;
      RECT 1.525 1.955 1.695 2.295 ;
      RECT 1.525 2.125 1.695 2.465 ;
      RECT 1.525 2.305 1.695 4.080 ;
      RECT 1.985 0.000 2.155 0.820 ;
      RECT 1.985 2.295 2.155 2.465 ;
      RECT 1.985 2.305 2.155 3.315 ;
      RECT 2.445 2.305 2.615 4.080 ;
      RECT 2.905 0.425 3.075 0.595 ;
      RECT 2.905 0.490 3.075 0.820 ;
      RECT 2.905 1.705 3.075 2.035 ;
      RECT 2.905 1.955 3.075 2.125 ;
      RECT 3.365 0.000 3.535 0.820 ;
      RECT 3.365 0.765 3.535 1.105 ;
      RECT 3.365 0.935 3.535 1.275 ;
      RECT 3.365 1.105 3.535 1.445 ;
      RECT 3.365 1.275 3.535 1.615 ;
      RECT 3.365 1.445 3.535 1.785 ;
      RECT 3.365 1.615 3.535 1.955 ;
      RECT 3.365 1.785 3.535 1.955 ;
      RECT 3.365 2.295 3.535 2.465 ;
      RECT 3.365 2.305 3.535 3.315 ;
      RECT 3.365 2.805 3.535 2.975 ;
      RECT 3.825 0.935 3.995 1.105 ;
      RECT 3.825 1.025 3.995 1.355 ;
      RECT 3.825 1.615 3.995 1.785 ;
      RECT 3.825 1.705 3.995 2.035 ;
      RECT 3.825 1.955 3.995 2.295 ;
      RECT 3.825 2.125 3.995 2.465 ;
      RECT 3.825 2.295 3.995 2.465 ;
      RECT 4.285 0.425 4.455 0.595 ;
      RECT 4.285 0.490 4.455 0.820 ;
      RECT 4.285 2.305 4.455 4.080 ;
      RECT 4.515 1.025 4.685 1.355 ;
      RECT 4.515 1.275 4.685 1.615 ;
      RECT 4.515 1.445 4.685 1.785 ;
      RECT 4.515 1.615 4.685 1.785 ;
      RECT 4.745 0.000 4.915 0.820 ;
      RECT 4.745 2.305 4.915 3.315 ;
      RECT 4.745 2.805 4.915 2.975 ;
      RECT 5.205 0.490 5.375 0.820 ;
      RECT 5.205 0.765 5.375 1.105 ;
      RECT 5.205 0.935 5.375 1.275 ;
      RECT 5.205 1.105 5.375 1.445 ;
      RECT 5.205 1.275 5.375 1.445 ;
      RECT 5.205 1.705 5.375 2.035 ;
      RECT 5.205 1.955 5.375 2.125 ;
      RECT 5.665 2.305 5.835 4.080 ;
      RECT 6.125 0.425 6.295 0.595 ;
      RECT 6.125 0.490 6.295 0.820 ;
      RECT 6.125 2.295 6.295 2.465 ;
      RECT 6.125 2.305 6.295 3.315 ;
      RECT 7.045 2.305 7.215 3.315 ;
      RECT 7.045 2.805 7.215 2.975 ;
      RECT 7.275 1.615 7.445 1.785 ;
      RECT 7.275 1.705 7.445 2.035 ;
      RECT 7.505 2.295 7.675 2.465 ;
      RECT 7.505 2.305 7.675 3.315 ;
      RECT 7.965 0.595 8.135 0.765 ;
      RECT 7.965 0.595 8.135 0.935 ;
      RECT 7.965 0.765 8.135 1.105 ;
      RECT 7.965 0.935 8.135 1.275 ;
      RECT 7.965 1.105 8.135 1.445 ;
      RECT 7.965 1.275 8.135 1.615 ;
      RECT 7.965 1.445 8.135 1.785 ;
      RECT 7.965 1.615 8.135 1.955 ;
      RECT 7.965 1.785 8.135 2.125 ;
      RECT 7.965 1.955 8.135 2.295 ;
      RECT 7.965 2.125 8.135 2.465 ;
      RECT 7.965 2.295 8.135 2.465 ;
  END
END unro12t_dco_x1_fl

END LIBRARY
