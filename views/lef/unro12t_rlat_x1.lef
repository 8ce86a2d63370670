VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_rlat_x1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_rlat_x1 ;
  SIZE 9.200 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.125 1.025 6.295 1.355 ;
        RECT 6.125 1.275 6.295 1.615 ;
        RECT 6.125 1.445 6.295 1.785 ;
        RECT 6.125 1.705 6.295 2.035 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.885 1.275 9.055 1.445 ;
        RECT 8.885 1.275 9.055 1.615 ;
    END
  END G
  PIN R
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.025 2.615 1.355 ;
        RECT 2.445 1.275 2.615 1.615 ;
        RECT 2.445 1.445 2.615 1.785 ;
        RECT 2.445 1.615 2.615 1.785 ;
    END
  END R
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.490 1.695 0.820 ;
        RECT 1.525 0.765 1.695 1.105 ;
        RECT 1.525 0.935 1.695 1.275 ;
        RECT 1.525 1.105 1.695 1.445 ;
        RECT 1.525 1.275 1.695 1.615 ;
        RECT 1.525 1.445 1.695 1.785 ;
        RECT 1.525 1.615 1.695 1.955 ;
        RECT 1.525 1.785 1.695 1.955 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.200 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 9.200 4.320 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.200 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 9.200 4.080 ;
    END
  END VPB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 9.200 0.085 ;
      RECT 0.000 3.995 9.200 4.165 ;
      RECT 0.605 0.000 0.775 0.820 ;
      RECT 0.605 1.025 0.775 1.355 ;
      RECT 0.605 1.275 0.775 1.445 ;
      RECT 0.605 1.785 0.775 1.955 ;
      RECT 0.605 1.785 0.775 2.125 ;
      RECT 0.605 1.955 0.775 2.295 ;
      RECT 0.605 2.275 0.775 3.285 ;
      RECT 1.065 1.275 1.235 1.445 ;
      RECT 1.065 1.275 1.235 1.615 ;
      RECT 1.065 1.445 1.235 1.785 ;
      RECT 1.065 1.705 1.235 2.035 ;
      RECT 1.525 2.275 1.695 3.285 ;
      RECT 1.985 0.000 2.155 0.820 ;
      RECT 1.985 1.615 2.155 1.785 ;
      RECT 1.985 1.705 2.155 2.035 ;
      RECT 1.985 2.275 2.155 4.080 ;
      RECT 2.905 0.490 3.075 0.820 ;
      RECT 2.905 0.765 3.075 0.935 ;
      RECT 2.905 0.765 3.075 1.105 ;
      RECT 2.905 0.935 3.075 1.275 ;
      RECT 2.905 1.105 3.075 1.445 ;
      RECT 2.905 1.275 3.075 1.615 ;
      RECT 2.905 1.445 3.075 1.785 ;
      RECT 2.905 1.615 3.075 1.955 ;
      RECT 2.905 1.785 3.075 2.125 ;
      RECT 2.905 1.955 3.075 2.295 ;
      RECT 2.905 2.275 3.075 3.285 ;
      RECT 2.905 2.465 3.075 2.635 ;
      RECT 3.365 0.425 3.535 0.595 ;
      RECT 3.365 0.425 3.535 0.765 ;
      RECT 3.365 0.595 3.535 0.935 ;
      RECT 3.365 0.765 3.535 1.105 ;
      RECT 3.365 1.025 3.535 1.355 ;
      RECT 3.365 1.275 3.535 1.445 ;
      RECT 3.365 1.275 3.535 1.615 ;
      RECT 3.365 1.445 3.535 1.785 ;
      RECT 3.365 1.705 3.535 2.035 ;
      RECT 3.825 0.000 3.995 0.820 ;
      RECT 3.825 2.275 3.995 3.285 ;
      RECT 4.285 1.025 4.455 1.355 ;
      RECT 4.285 1.105 4.455 1.275 ;
      RECT 4.285 1.615 4.455 1.785 ;
      RECT 4.285 1.705 4.455 2.035 ;
      RECT 4.745 0.490 4.915 0.820 ;
      RECT 4.745 2.275 4.915 4.080 ;
      RECT 5.205 0.765 5.375 0.935 ;
      RECT 5.205 0.765 5.375 1.105 ;
      RECT 5.205 1.025 5.375 1.355 ;
      RECT 5.205 1.615 5.375 1.785 ;
      RECT 5.205 1.705 5.375 2.035 ;
      RECT 5.205 1.955 5.375 2.295 ;
      RECT 5.205 2.125 5.375 2.295 ;
      RECT 5.665 0.425 5.835 0.595 ;
      RECT 5.665 0.490 5.835 0.820 ;
      RECT 5.665 0.765 5.835 1.105 ;
      RECT 5.665 0.935 5.835 1.275 ;
      RECT 5.665 1.105 5.835 1.445 ;
      RECT 5.665 1.275 5.835 1.615 ;
      RECT 5.665 1.445 5.835 1.785 ;
      RECT 5.665 1.615 5.835 1.955 ;
      RECT 5.665 1.785 5.835 1.955 ;
      RECT 5.665 2.275 5.835 3.285 ;
      RECT 6.585 0.490 6.755 0.820 ;
      RECT 6.585 1.785 6.755 1.955 ;
      RECT 6.585 1.785 6.755 2.125 ;
      RECT 6.585 1.955 6.755 2.295 ;
      RECT 6.585 2.275 6.755 3.285 ;
      RECT 6.815 1.025 6.985 1.355 ;
      RECT 6.815 1.275 6.985 1.445 ;
      RECT 7.045 0.000 7.215 0.820 ;
      RECT 7.045 1.705 7.215 2.035 ;
      RECT 7.045 1.955 7.215 2.295 ;
      RECT 7.045 2.125 7.215 2.465 ;
      RECT 7.045 2.295 7.215 2.635 ;
      RECT 7.045 2.465 7.215 2.635 ;
      RECT 7.505 0.490 7.675 0.820 ;
      RECT 7.505 0.765 7.675 0.935 ;
      RECT 7.505 2.275 7.675 3.285 ;
      RECT 7.735 1.275 7.905 1.445 ;
      RECT 7.735 1.275 7.905 1.615 ;
      RECT 7.735 1.445 7.905 1.785 ;
      RECT 7.735 1.705 7.905 2.035 ;
      RECT 7.965 2.275 8.135 4.080 ;
      RECT 8.425 0.765 8.595 0.935 ;
      RECT 8.425 0.765 8.595 1.105 ;
      RECT 8.425 0.935 8.595 1.275 ;
      RECT 8.425 1.105 8.595 1.445 ;
      RECT 8.425 1.275 8.595 1.615 ;
      RECT 8.425 1.445 8.595 1.785 ;
      RECT 8.425 1.615 8.595 1.955 ;
      RECT 8.425 1.785 8.595 2.125 ;
      RECT 8.425 1.955 8.595 2.295 ;
      RECT 8.425 2.125 8.595 2.295 ;
      RECT 8.425 2.275 8.595 3.285 ;
  END
END unro12t_rlat_x1

END LIBRARY
