VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_csdly_x1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_csdly_x1 ;
  SIZE 12.880 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.185 0.765 11.355 1.105 ;
        RECT 11.185 0.765 11.585 0.935 ;
        RECT 11.355 0.935 11.415 1.105 ;
        RECT 11.415 0.765 11.585 1.105 ;
        RECT 11.415 0.935 11.585 1.275 ;
        RECT 11.415 1.105 11.585 1.445 ;
        RECT 11.415 1.275 11.585 1.445 ;
        RECT 11.415 1.275 11.585 1.615 ;
        RECT 11.415 1.445 11.585 1.785 ;
        RECT 11.415 1.705 11.585 2.035 ;
    END
  END A
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.805 1.105 9.975 1.445 ;
        RECT 9.805 1.105 10.205 1.275 ;
        RECT 9.975 1.275 10.035 1.445 ;
        RECT 10.035 1.105 10.205 1.445 ;
        RECT 10.035 1.275 10.205 1.615 ;
        RECT 10.035 1.445 10.205 1.785 ;
        RECT 10.035 1.615 10.205 1.785 ;
        RECT 10.035 1.705 10.205 2.035 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.025 4.455 1.355 ;
        RECT 4.285 1.275 4.455 1.445 ;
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
        RECT 0.000 -0.240 12.880 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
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
      RECT 0.000 -0.085 12.880 0.085 ;
      RECT 0.000 3.995 12.880 4.165 ;
      RECT 0.605 0.490 0.775 0.820 ;
      RECT 0.605 0.765 0.775 1.105 ;
      RECT 0.605 0.935 0.775 1.275 ;
      RECT 0.605 1.105 0.775 1.445 ;
      RECT 0.605 1.275 1.005 1.445 ;
      RECT 0.605 1.615 0.775 1.785 ;
      RECT 0.605 1.705 0.775 2.035 ;
      RECT 0.605 2.355 0.775 4.080 ;
      RECT 0.835 1.275 1.235 1.445 ;
      RECT 1.065 0.000 1.235 0.820 ;
      RECT 1.065 1.275 1.235 1.615 ;
      RECT 1.065 1.445 1.235 1.785 ;
      RECT 1.065 1.615 1.235 1.955 ;
      RECT 1.065 1.785 1.235 2.125 ;
      RECT 1.065 1.955 1.235 2.295 ;
      RECT 1.065 2.125 1.235 2.465 ;
      RECT 1.065 2.295 1.235 2.465 ;
      RECT 1.065 2.340 1.235 3.690 ;
      RECT 1.525 0.425 1.695 0.595 ;
      RECT 1.525 0.490 1.695 0.820 ;
      RECT 1.985 0.000 2.155 0.820 ;
      RECT 1.985 1.955 2.155 2.125 ;
      RECT 1.985 1.955 2.155 2.295 ;
      RECT 1.985 2.125 2.155 2.465 ;
      RECT 1.985 2.340 2.155 3.690 ;
      RECT 2.445 0.425 2.615 0.595 ;
      RECT 2.445 0.490 2.615 0.820 ;
      RECT 2.445 1.275 2.615 1.445 ;
      RECT 2.445 1.275 2.615 1.615 ;
      RECT 2.445 1.445 2.615 1.785 ;
      RECT 2.445 1.705 2.615 2.035 ;
      RECT 2.905 2.355 3.075 4.080 ;
      RECT 3.365 0.000 3.535 0.820 ;
      RECT 3.365 2.355 3.535 4.080 ;
      RECT 3.825 0.425 3.995 0.595 ;
      RECT 3.825 0.490 3.995 0.820 ;
      RECT 3.825 0.765 3.995 1.105 ;
      RECT 3.825 0.935 3.995 1.275 ;
      RECT 3.825 1.105 3.995 1.445 ;
      RECT 3.825 1.275 3.995 1.615 ;
      RECT 3.825 1.445 3.995 1.785 ;
      RECT 3.825 1.705 3.995 2.035 ;
      RECT 3.825 1.955 3.995 2.295 ;
      RECT 3.825 2.125 3.995 2.465 ;
      RECT 3.825 2.295 3.995 2.635 ;
      RECT 3.825 2.465 3.995 2.805 ;
      RECT 3.825 2.635 3.995 2.975 ;
      RECT 3.825 2.805 3.995 3.145 ;
      RECT 3.825 2.975 3.995 3.145 ;
      RECT 4.285 2.355 4.455 4.080 ;
      RECT 4.745 0.000 4.915 0.820 ;
      RECT 4.745 2.340 4.915 3.690 ;
      RECT 4.745 2.635 4.915 2.805 ;
      RECT 5.205 1.025 5.375 1.355 ;
      RECT 5.205 1.275 5.375 1.615 ;
      RECT 5.205 1.445 5.375 1.785 ;
      RECT 5.205 1.615 5.375 1.955 ;
      RECT 5.205 1.785 5.375 2.125 ;
      RECT 5.205 1.955 5.375 2.295 ;
      RECT 5.205 2.125 5.375 2.465 ;
      RECT 5.205 2.355 5.375 4.080 ;
      RECT 5.665 0.425 5.835 0.595 ;
      RECT 5.665 0.490 5.835 0.820 ;
      RECT 5.665 2.340 5.835 3.690 ;
      RECT 5.665 2.635 5.835 2.805 ;
      RECT 5.895 1.025 6.065 1.355 ;
      RECT 5.895 1.275 6.065 1.445 ;
      RECT 6.125 0.000 6.295 0.820 ;
      RECT 6.125 1.705 6.295 2.035 ;
      RECT 6.125 1.955 6.295 2.295 ;
      RECT 6.125 2.125 6.295 2.465 ;
      RECT 6.125 2.295 6.295 2.465 ;
      RECT 6.585 0.490 6.755 0.820 ;
      RECT 6.585 0.595 6.755 0.765 ;
      RECT 6.585 2.355 6.755 4.080 ;
      RECT 7.045 1.785 7.215 2.125 ;
      RECT 7.045 1.785 7.445 1.955 ;
      RECT 7.045 1.955 7.215 2.125 ;
      RECT 7.045 2.340 7.215 3.690 ;
      RECT 7.045 2.635 7.215 2.805 ;
      RECT 7.275 1.785 7.675 1.955 ;
      RECT 7.505 0.000 7.675 0.820 ;
      RECT 7.505 1.025 7.675 1.355 ;
      RECT 7.505 1.105 7.675 1.275 ;
      RECT 7.505 1.705 7.675 2.035 ;
      RECT 7.505 1.785 7.905 1.955 ;
      RECT 7.735 1.785 8.135 1.955 ;
      RECT 7.965 0.490 8.135 0.820 ;
      RECT 7.965 0.765 8.135 1.105 ;
      RECT 7.965 0.935 8.135 1.275 ;
      RECT 7.965 1.105 8.135 1.445 ;
      RECT 7.965 1.275 8.135 1.615 ;
      RECT 7.965 1.445 8.135 1.785 ;
      RECT 7.965 1.615 8.135 1.955 ;
      RECT 7.965 2.355 8.135 4.080 ;
      RECT 8.425 0.595 8.595 0.765 ;
      RECT 8.425 0.595 8.595 0.935 ;
      RECT 8.425 0.765 8.595 1.105 ;
      RECT 8.425 0.935 8.595 1.275 ;
      RECT 8.425 1.105 8.595 1.445 ;
      RECT 8.425 1.275 8.595 1.615 ;
      RECT 8.425 1.445 8.595 1.785 ;
      RECT 8.425 1.705 8.595 2.035 ;
      RECT 8.425 1.955 8.595 2.295 ;
      RECT 8.425 2.125 8.595 2.465 ;
      RECT 8.425 2.295 8.595 2.465 ;
      RECT 8.885 0.490 9.055 0.820 ;
      RECT 8.885 0.595 9.055 0.765 ;
      RECT 8.885 2.340 9.055 3.690 ;
      RECT 8.885 2.635 9.055 2.805 ;
      RECT 9.115 1.025 9.285 1.355 ;
      RECT 9.115 1.275 9.285 1.445 ;
      RECT 9.345 1.705 9.515 2.035 ;
      RECT 9.345 1.955 9.515 2.125 ;
      RECT 9.805 2.355 9.975 4.080 ;
      RECT 10.265 2.295 10.435 2.465 ;
      RECT 10.265 2.340 10.435 3.690 ;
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
      RECT 11.185 2.225 11.355 3.235 ;
      RECT 11.185 2.635 11.355 2.805 ;
      RECT 11.645 2.225 11.815 3.235 ;
      RECT 11.645 2.295 11.815 2.465 ;
      RECT 12.105 0.935 12.275 1.105 ;
      RECT 12.105 0.935 12.275 1.275 ;
      RECT 12.105 1.105 12.275 1.445 ;
      RECT 12.105 1.275 12.275 1.615 ;
      RECT 12.105 1.445 12.275 1.785 ;
      RECT 12.105 1.615 12.275 1.955 ;
      RECT 12.105 1.785 12.275 2.125 ;
      RECT 12.105 1.955 12.275 2.295 ;
      RECT 12.105 2.125 12.275 2.465 ;
      RECT 12.105 2.295 12.275 2.635 ;
      RECT 12.105 2.465 12.275 2.805 ;
      RECT 12.105 2.635 12.275 2.975 ;
      RECT 12.105 2.805 12.275 3.145 ;
      RECT 12.105 2.975 12.275 3.145 ;
      RECT 12.565 -0.085 12.735 0.255 ;
      RECT 12.565 0.085 12.735 0.425 ;
      RECT 12.565 0.255 12.735 0.595 ;
      RECT 12.565 0.425 12.735 0.765 ;
      RECT 12.565 0.595 12.735 0.935 ;
      RECT 12.565 0.765 12.735 1.105 ;
      RECT 12.565 0.935 12.735 1.275 ;
      RECT 12.565 1.105 12.735 1.445 ;
      RECT 12.565 1.275 12.735 1.615 ;
      RECT 12.565 1.445 12.735 1.785 ;
      RECT 12.565 1.615 12.735 1.955 ;
      RECT 12.565 1.785 12.735 2.125 ;
      RECT 12.565 1.955 12.735 2.125 ;
  END
END unro12t_csdly_x1

END LIBRARY
