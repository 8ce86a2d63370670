VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_tdcff_x1_fl
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_tdcff_x1_fl ;
  SIZE 13.340 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.195 1.025 8.365 1.355 ;
        RECT 8.195 1.105 8.595 1.275 ;
        RECT 8.425 1.105 8.595 1.275 ;
        RECT 8.425 1.105 8.825 1.275 ;
        RECT 8.655 1.105 8.825 1.445 ;
        RECT 8.655 1.275 8.825 1.615 ;
        RECT 8.655 1.445 8.825 1.785 ;
        RECT 8.655 1.705 8.825 2.035 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.585 1.025 6.755 1.355 ;
        RECT 6.585 1.105 6.985 1.275 ;
        RECT 6.815 1.105 7.215 1.275 ;
        RECT 7.045 1.105 7.215 1.445 ;
        RECT 7.045 1.275 7.215 1.615 ;
        RECT 7.045 1.445 7.215 1.785 ;
        RECT 7.045 1.705 7.215 2.035 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 12.105 0.490 12.275 0.820 ;
        RECT 12.105 0.765 12.275 1.105 ;
        RECT 12.105 0.935 12.275 1.275 ;
        RECT 12.105 1.105 12.275 1.445 ;
        RECT 12.105 1.275 12.505 1.445 ;
        RECT 12.335 1.275 12.735 1.445 ;
        RECT 12.565 1.275 12.735 1.615 ;
        RECT 12.565 1.445 12.735 1.785 ;
        RECT 12.565 1.615 12.735 1.955 ;
        RECT 12.565 1.785 12.735 2.125 ;
        RECT 12.565 1.955 12.735 2.295 ;
        RECT 12.565 2.275 12.735 3.285 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 13.340 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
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
      RECT 0.000 -0.085 13.340 0.085 ;
      RECT 0.000 3.995 13.340 4.165 ;
      RECT 0.145 0.595 0.315 0.765 ;
      RECT 0.145 0.595 0.315 0.935 ;
      RECT 0.145 0.765 0.315 1.105 ;
      RECT 0.145 0.935 0.315 1.275 ;
      RECT 0.145 1.105 0.315 1.445 ;
      RECT 0.145 1.275 0.315 1.615 ;
      RECT 0.145 1.445 0.315 1.785 ;
      RECT 0.145 1.615 0.315 1.955 ;
      RECT 0.145 1.785 0.315 2.125 ;
      RECT 0.145 1.955 0.315 2.295 ;
      RECT 0.145 2.125 0.315 2.465 ;
      RECT 0.145 2.295 0.315 2.635 ;
      RECT 0.145 2.465 0.315 2.805 ;
      RECT 0.145 2.635 0.315 2.975 ;
      RECT 0.145 2.805 0.315 3.145 ;
      RECT 0.145 2.975 0.315 3.315 ;
      RECT 0.145 3.145 0.315 3.485 ;
      RECT 0.145 3.315 0.315 3.485 ;
      RECT 0.605 0.490 0.775 0.820 ;
      RECT 0.605 0.765 0.775 1.105 ;
      RECT 0.605 0.935 0.775 1.105 ;
      RECT 0.605 0.935 0.775 1.275 ;
      RECT 0.605 1.105 0.775 1.445 ;
      RECT 0.605 1.275 0.775 1.615 ;
      RECT 0.605 1.445 0.775 1.785 ;
      RECT 0.605 1.615 0.775 1.955 ;
      RECT 0.605 1.785 0.775 2.125 ;
      RECT 0.605 1.955 0.775 2.295 ;
      RECT 0.605 2.275 0.775 3.285 ;
      RECT 0.605 2.295 0.775 2.465 ;
      RECT 1.065 0.000 1.235 0.820 ;
      RECT 1.065 1.615 1.235 1.785 ;
      RECT 1.065 1.705 1.235 2.035 ;
      RECT 1.525 1.025 1.695 1.355 ;
      RECT 1.525 1.275 1.695 1.615 ;
      RECT 1.525 1.445 1.695 1.785 ;
      RECT 1.525 1.615 1.695 1.785 ;
      RECT 1.525 2.275 1.695 4.080 ;
      RECT 1.985 0.490 2.155 0.820 ;
      RECT 1.985 1.705 2.155 2.035 ;
      RECT 1.985 1.955 2.155 2.295 ;
      RECT 1.985 2.125 2.155 2.465 ;
      RECT 1.985 2.295 2.155 2.465 ;
      RECT 1.985 2.295 2.155 2.635 ;
      RECT 1.985 2.465 2.155 2.805 ;
      RECT 1.985 2.635 2.155 2.975 ;
      RECT 1.985 2.805 2.155 3.145 ;
      RECT 1.985 2.975 2.155 3.145 ;
      RECT 2.445 0.595 2.615 0.765 ;
      RECT 2.445 0.595 2.615 0.935 ;
      RECT 2.445 0.765 2.615 1.105 ;
      RECT 2.445 1.025 2.615 1.355 ;
      RECT 2.445 1.275 2.615 1.615 ;
      RECT 2.445 1.445 2.615 1.785 ;
      RECT 2.445 1.615 2.615 1.955 ;
      RECT 2.445 1.785 2.845 1.955 ;
      RECT 2.445 2.275 2.615 3.285 ;
      RECT 2.675 1.785 3.075 1.955 ;
      RECT 2.905 0.490 3.075 0.820 ;
      RECT 2.905 0.765 3.075 1.105 ;
      RECT 2.905 0.935 3.075 1.275 ;
      RECT 2.905 1.105 3.075 1.445 ;
      RECT 2.905 1.275 3.075 1.445 ;
      RECT 2.905 1.705 3.075 2.035 ;
      RECT 3.365 1.025 3.535 1.355 ;
      RECT 3.365 1.275 3.535 1.445 ;
      RECT 3.365 1.955 3.535 2.125 ;
      RECT 3.365 1.955 3.535 2.295 ;
      RECT 3.365 2.275 3.535 3.285 ;
      RECT 3.825 0.490 3.995 0.820 ;
      RECT 3.825 1.275 3.995 1.445 ;
      RECT 3.825 1.275 3.995 1.615 ;
      RECT 3.825 1.445 3.995 1.785 ;
      RECT 3.825 1.705 3.995 2.035 ;
      RECT 3.825 1.955 3.995 2.295 ;
      RECT 3.825 2.125 3.995 2.465 ;
      RECT 3.825 2.295 3.995 2.635 ;
      RECT 3.825 2.465 3.995 2.805 ;
      RECT 3.825 2.635 3.995 2.805 ;
      RECT 4.285 0.000 4.455 0.820 ;
      RECT 4.285 2.275 4.455 3.285 ;
      RECT 4.745 0.935 4.915 1.105 ;
      RECT 4.745 1.025 4.915 1.355 ;
      RECT 4.745 2.275 4.915 4.080 ;
      RECT 5.205 0.490 5.375 0.820 ;
      RECT 5.205 1.615 5.375 1.785 ;
      RECT 5.205 1.705 5.375 2.035 ;
      RECT 5.205 1.955 5.375 2.295 ;
      RECT 5.205 2.125 5.375 2.465 ;
      RECT 5.205 2.295 5.375 2.465 ;
      RECT 5.665 1.025 5.835 1.355 ;
      RECT 5.665 1.275 5.835 1.445 ;
      RECT 5.665 1.275 5.835 1.615 ;
      RECT 5.665 1.445 5.835 1.785 ;
      RECT 5.665 1.615 5.835 1.955 ;
      RECT 5.665 1.785 6.065 1.955 ;
      RECT 5.665 2.275 5.835 3.285 ;
      RECT 5.895 1.785 6.295 1.955 ;
      RECT 6.125 0.490 6.295 0.820 ;
      RECT 6.125 0.765 6.295 0.935 ;
      RECT 6.125 0.765 6.295 1.105 ;
      RECT 6.125 0.935 6.295 1.275 ;
      RECT 6.125 1.105 6.295 1.445 ;
      RECT 6.125 1.275 6.295 1.445 ;
      RECT 6.125 1.705 6.295 2.035 ;
      RECT 6.585 1.615 6.755 1.785 ;
      RECT 6.585 1.615 6.755 1.955 ;
      RECT 6.585 1.785 6.755 2.125 ;
      RECT 6.585 1.955 6.755 2.295 ;
      RECT 6.585 2.275 6.755 3.285 ;
      RECT 7.045 0.490 7.215 0.820 ;
      RECT 7.505 0.425 7.675 0.595 ;
      RECT 7.505 0.425 7.675 0.765 ;
      RECT 7.505 0.595 7.675 0.935 ;
      RECT 7.505 0.765 7.675 1.105 ;
      RECT 7.505 1.025 7.675 1.355 ;
      RECT 7.505 1.275 7.675 1.615 ;
      RECT 7.505 1.445 7.675 1.785 ;
      RECT 7.505 1.615 7.675 1.955 ;
      RECT 7.505 1.785 7.675 1.955 ;
      RECT 7.505 2.275 7.675 3.285 ;
      RECT 7.965 0.000 8.135 0.820 ;
      RECT 7.965 1.705 8.135 2.035 ;
      RECT 7.965 1.955 8.135 2.295 ;
      RECT 7.965 2.125 8.135 2.465 ;
      RECT 7.965 2.295 8.135 2.635 ;
      RECT 7.965 2.465 8.135 2.805 ;
      RECT 7.965 2.635 8.135 2.975 ;
      RECT 7.965 2.805 8.135 3.145 ;
      RECT 7.965 2.975 8.135 3.145 ;
      RECT 8.425 0.425 8.595 0.595 ;
      RECT 8.425 0.490 8.595 0.820 ;
      RECT 8.425 2.275 8.595 4.080 ;
      RECT 8.885 2.275 9.055 3.285 ;
      RECT 8.885 2.295 9.055 2.465 ;
      RECT 9.345 0.490 9.515 0.820 ;
      RECT 9.345 0.765 9.515 1.105 ;
      RECT 9.345 0.935 9.515 1.275 ;
      RECT 9.345 1.105 9.515 1.445 ;
      RECT 9.345 1.275 9.515 1.615 ;
      RECT 9.345 1.445 9.515 1.785 ;
      RECT 9.345 1.615 9.515 1.955 ;
      RECT 9.345 1.785 9.745 1.955 ;
      RECT 9.575 1.785 9.975 1.955 ;
      RECT 9.805 1.025 9.975 1.355 ;
      RECT 9.805 1.275 9.975 1.615 ;
      RECT 9.805 1.445 9.975 1.615 ;
      RECT 9.805 1.785 9.975 2.125 ;
      RECT 9.805 1.955 9.975 2.295 ;
      RECT 9.805 2.275 9.975 3.285 ;
      RECT 9.805 3.145 9.975 3.485 ;
      RECT 9.805 3.315 9.975 3.485 ;
      RECT 10.265 0.000 10.435 0.820 ;
      RECT 10.265 1.615 10.435 1.785 ;
      RECT 10.265 1.705 10.435 2.035 ;
      RECT 10.265 1.955 10.435 2.295 ;
      RECT 10.265 2.125 10.435 2.295 ;
      RECT 10.495 1.025 10.665 1.355 ;
      RECT 10.495 1.105 10.665 1.275 ;
      RECT 10.495 1.105 10.895 1.275 ;
      RECT 10.725 0.425 10.895 0.595 ;
      RECT 10.725 0.490 10.895 0.820 ;
      RECT 10.725 1.105 11.125 1.275 ;
      RECT 10.725 2.275 10.895 4.080 ;
      RECT 10.955 1.105 11.125 1.445 ;
      RECT 10.955 1.275 11.125 1.615 ;
      RECT 10.955 1.445 11.125 1.785 ;
      RECT 10.955 1.705 11.125 2.035 ;
      RECT 11.185 2.275 11.355 3.285 ;
      RECT 11.185 2.635 11.355 2.805 ;
      RECT 11.645 0.000 11.815 0.820 ;
      RECT 11.645 1.025 11.815 1.355 ;
      RECT 11.645 1.275 11.815 1.615 ;
      RECT 11.645 1.445 11.815 1.785 ;
      RECT 11.645 1.615 11.815 1.785 ;
      RECT 11.645 1.615 11.815 1.955 ;
      RECT 11.645 1.785 11.815 2.125 ;
      RECT 11.645 1.955 11.815 2.295 ;
      RECT 11.645 2.125 11.815 2.295 ;
      RECT 12.105 1.615 12.275 1.785 ;
      RECT 12.105 1.705 12.275 2.035 ;
      RECT 12.105 2.275 12.275 4.080 ;
      RECT 13.025 0.425 13.195 0.595 ;
      RECT 13.025 0.425 13.195 0.765 ;
      RECT 13.025 0.595 13.195 0.935 ;
      RECT 13.025 0.765 13.195 1.105 ;
      RECT 13.025 0.935 13.195 1.275 ;
      RECT 13.025 1.105 13.195 1.445 ;
      RECT 13.025 1.275 13.195 1.615 ;
      RECT 13.025 1.445 13.195 1.785 ;
      RECT 13.025 1.615 13.195 1.955 ;
      RECT 13.025 1.785 13.195 2.125 ;
      RECT 13.025 1.955 13.195 2.295 ;
      RECT 13.025 2.125 13.195 2.465 ;
      RECT 13.025 2.295 13.195 2.635 ;
      RECT 13.025 2.465 13.195 2.805 ;
      RECT 13.025 2.635 13.195 2.805 ;
  END
END unro12t_tdcff_x1_fl

END LIBRARY
