VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_csdly_x1_fl
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_csdly_x1_fl ;
  SIZE 11.040 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.265 1.105 10.435 1.275 ;
        RECT 10.265 1.105 10.435 1.445 ;
    END
  END A
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 1.105 4.915 1.445 ;
        RECT 4.745 1.275 4.915 1.445 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.025 4.455 1.355 ;
        RECT 4.285 1.275 4.455 1.445 ;
        RECT 4.285 1.275 4.455 1.615 ;
        RECT 4.285 1.445 4.455 1.785 ;
        RECT 4.285 1.615 4.455 1.955 ;
        RECT 4.285 1.785 4.455 1.955 ;
    END
  END S1
  PIN S2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.025 3.075 1.355 ;
        RECT 2.905 1.275 3.075 1.615 ;
        RECT 2.905 1.445 3.075 1.785 ;
        RECT 2.905 1.615 3.075 1.785 ;
    END
  END S2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.345 0.490 9.515 0.820 ;
        RECT 9.345 0.595 9.515 0.765 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.040 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 11.040 4.320 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.040 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 11.040 4.080 ;
    END
  END VPB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 11.040 0.085 ;
      RECT 0.000 3.995 11.040 4.165 ;
      RECT 0.605 0.490 0.775 0.820 ;
      RECT 0.605 0.765 0.775 1.105 ;
      RECT 0.605 0.935 0.775 1.275 ;
      RECT 0.605 1.105 0.775 1.445 ;
      RECT 0.605 1.275 1.005 1.445 ;
      RECT 0.605 1.615 0.775 1.785 ;
      RECT 0.605 1.705 0.775 2.035 ;
      RECT 0.605 2.325 0.775 4.080 ;
      RECT 0.835 1.275 1.235 1.445 ;
      RECT 1.065 0.000 1.235 0.820 ;
      RECT 1.065 1.275 1.235 1.615 ;
      RECT 1.065 1.445 1.235 1.785 ;
      RECT 1.065 1.615 1.235 1.955 ;
      RECT 1.065 1.785 1.235 2.125 ;
      RECT 1.065 1.955 1.235 2.295 ;
      RECT 1.065 2.125 1.235 2.465 ;
      RECT 1.065 2.325 1.235 3.335 ;
      RECT 1.065 2.465 1.235 2.635 ;
      RECT 1.525 0.425 1.695 0.595 ;
      RECT 1.525 0.490 1.695 0.820 ;
      RECT 1.985 0.000 2.155 0.820 ;
      RECT 1.985 1.105 2.155 1.275 ;
      RECT 1.985 1.105 2.155 1.445 ;
      RECT 1.985 1.275 2.155 1.615 ;
      RECT 1.985 1.445 2.155 1.785 ;
      RECT 1.985 1.615 2.155 1.955 ;
      RECT 1.985 1.785 2.155 2.125 ;
      RECT 1.985 1.955 2.155 2.295 ;
      RECT 1.985 2.125 2.155 2.295 ;
      RECT 1.985 2.125 2.155 2.465 ;
      RECT 1.985 2.325 2.155 3.335 ;
      RECT 2.445 0.425 2.615 0.595 ;
      RECT 2.445 0.490 2.615 0.820 ;
      RECT 2.445 1.275 2.615 1.445 ;
      RECT 2.445 1.275 2.615 1.615 ;
      RECT 2.445 1.445 2.615 1.785 ;
      RECT 2.445 1.705 2.615 2.035 ;
      RECT 2.905 2.325 3.075 4.080 ;
      RECT 3.365 0.000 3.535 0.820 ;
      RECT 3.365 2.325 3.535 3.335 ;
      RECT 3.365 2.805 3.535 2.975 ;
      RECT 3.825 0.425 3.995 0.595 ;
      RECT 3.825 0.490 3.995 0.820 ;
      RECT 3.825 2.325 3.995 4.080 ;
      RECT 4.285 2.325 4.455 3.335 ;
      RECT 4.285 2.805 4.455 2.975 ;
      RECT 4.745 0.000 4.915 0.820 ;
      RECT 4.745 1.705 4.915 2.035 ;
      RECT 4.745 1.955 4.915 2.295 ;
      RECT 4.745 2.125 4.915 2.465 ;
      RECT 4.745 2.295 4.915 2.635 ;
      RECT 4.745 2.465 4.915 2.635 ;
      RECT 5.205 1.025 5.375 1.355 ;
      RECT 5.205 1.275 5.375 1.615 ;
      RECT 5.205 1.445 5.375 1.785 ;
      RECT 5.205 1.615 5.375 1.955 ;
      RECT 5.205 1.785 5.375 2.125 ;
      RECT 5.205 1.955 5.375 2.295 ;
      RECT 5.205 2.125 5.375 2.465 ;
      RECT 5.205 2.325 5.375 4.080 ;
      RECT 5.665 0.425 5.835 0.595 ;
      RECT 5.665 0.490 5.835 0.820 ;
      RECT 5.665 2.325 5.835 3.335 ;
      RECT 5.665 2.805 5.835 2.975 ;
      RECT 5.895 1.025 6.065 1.355 ;
      RECT 5.895 1.275 6.065 1.445 ;
      RECT 6.125 0.000 6.295 0.820 ;
      RECT 6.125 1.705 6.295 2.035 ;
      RECT 6.125 1.955 6.295 2.295 ;
      RECT 6.125 2.125 6.295 2.295 ;
      RECT 6.585 0.490 6.755 0.820 ;
      RECT 6.585 0.765 6.755 1.105 ;
      RECT 6.585 0.935 6.755 1.275 ;
      RECT 6.585 1.105 6.755 1.445 ;
      RECT 6.585 1.275 6.985 1.445 ;
      RECT 6.585 2.325 6.755 4.080 ;
      RECT 6.815 1.275 7.215 1.445 ;
      RECT 7.045 1.275 7.215 1.615 ;
      RECT 7.045 1.445 7.215 1.785 ;
      RECT 7.045 1.705 7.215 2.035 ;
      RECT 7.045 1.955 7.215 2.295 ;
      RECT 7.045 2.125 7.215 2.465 ;
      RECT 7.045 2.295 7.215 2.465 ;
      RECT 7.505 0.000 7.675 0.820 ;
      RECT 7.505 1.025 7.675 1.355 ;
      RECT 7.505 1.275 7.675 1.615 ;
      RECT 7.505 1.445 7.675 1.785 ;
      RECT 7.505 1.615 7.675 1.955 ;
      RECT 7.505 1.785 7.675 1.955 ;
      RECT 7.505 2.325 7.675 3.335 ;
      RECT 7.505 2.805 7.675 2.975 ;
      RECT 7.965 0.490 8.135 0.820 ;
      RECT 7.965 0.765 8.135 1.105 ;
      RECT 7.965 0.935 8.135 1.105 ;
      RECT 7.965 1.705 8.135 2.035 ;
      RECT 7.965 1.955 8.135 2.125 ;
      RECT 8.425 2.325 8.595 4.080 ;
      RECT 8.655 1.275 8.825 1.445 ;
      RECT 8.655 1.275 8.825 1.615 ;
      RECT 8.655 1.445 8.825 1.785 ;
      RECT 8.655 1.705 8.825 2.035 ;
      RECT 8.885 0.425 9.055 0.595 ;
      RECT 8.885 0.490 9.055 0.820 ;
      RECT 8.885 2.295 9.055 2.465 ;
      RECT 8.885 2.325 9.055 3.335 ;
      RECT 9.115 1.025 9.285 1.355 ;
      RECT 9.115 1.105 9.285 1.275 ;
      RECT 9.115 1.275 9.285 1.615 ;
      RECT 9.115 1.445 9.285 1.785 ;
      RECT 9.115 1.615 9.285 1.785 ;
      RECT 9.575 1.105 9.745 1.445 ;
      RECT 9.575 1.105 9.975 1.275 ;
      RECT 9.575 1.275 9.745 1.615 ;
      RECT 9.575 1.445 9.745 1.785 ;
      RECT 9.575 1.615 9.745 1.955 ;
      RECT 9.575 1.785 9.745 2.125 ;
      RECT 9.575 1.955 9.745 2.125 ;
      RECT 9.805 -0.085 9.975 0.255 ;
      RECT 9.805 0.085 9.975 0.425 ;
      RECT 9.805 0.255 9.975 0.595 ;
      RECT 9.805 0.425 9.975 0.765 ;
      RECT 9.805 0.595 9.975 0.935 ;
      RECT 9.805 0.765 9.975 1.105 ;
      RECT 9.805 0.935 9.975 1.275 ;
      RECT 9.805 2.325 9.975 3.335 ;
      RECT 9.805 2.805 9.975 2.975 ;
      RECT 10.035 1.615 10.205 1.785 ;
      RECT 10.035 1.705 10.205 2.035 ;
      RECT 10.265 2.295 10.435 2.465 ;
      RECT 10.265 2.325 10.435 3.335 ;
      RECT 10.725 0.595 10.895 0.765 ;
      RECT 10.725 0.595 10.895 0.935 ;
      RECT 10.725 0.765 10.895 1.105 ;
      RECT 10.725 0.935 10.895 1.275 ;
      RECT 10.725 1.105 10.895 1.445 ;
      RECT 10.725 1.275 10.895 1.615 ;
      RECT 10.725 1.445 10.895 1.785 ;
      RECT 10.725 1.615 10.895 1.955 ;
      RECT 10.725 1.785 10.895 2.125 ;
      RECT 10.725 1.955 10.895 2.295 ;
      RECT 10.725 2.125 10.895 2.465 ;
      RECT 10.725 2.295 10.895 2.465 ;
  END
END unro12t_csdly_x1_fl

END LIBRARY
