VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_rlat_x1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_rlat_x1 ;
  SIZE 9.660 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.665 1.025 5.835 1.355 ;
        RECT 5.665 1.275 5.835 1.445 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.435 1.705 5.605 2.035 ;
        RECT 5.435 1.785 5.835 1.955 ;
        RECT 5.665 1.785 5.835 1.955 ;
        RECT 5.665 1.785 6.065 1.955 ;
        RECT 5.895 1.785 6.295 1.955 ;
        RECT 6.125 1.785 6.525 1.955 ;
        RECT 6.355 1.025 6.525 1.355 ;
        RECT 6.355 1.275 6.525 1.615 ;
        RECT 6.355 1.445 6.525 1.785 ;
        RECT 6.355 1.615 6.525 1.955 ;
    END
  END G
  PIN R
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.025 2.155 1.355 ;
        RECT 1.985 1.275 2.155 1.615 ;
        RECT 1.985 1.445 2.155 1.785 ;
        RECT 1.985 1.705 2.155 2.035 ;
    END
  END R
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.425 0.490 8.595 0.820 ;
        RECT 8.425 0.765 8.595 1.105 ;
        RECT 8.425 0.935 8.595 1.275 ;
        RECT 8.425 1.105 8.595 1.275 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.660 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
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
      RECT 0.000 -0.085 9.660 0.085 ;
      RECT 0.000 3.995 9.660 4.165 ;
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
      RECT 0.145 2.125 0.315 2.295 ;
      RECT 0.605 0.490 0.775 0.820 ;
      RECT 0.605 0.765 0.775 1.105 ;
      RECT 0.605 0.935 0.775 1.105 ;
      RECT 0.605 2.125 0.775 2.295 ;
      RECT 0.605 2.275 0.775 3.285 ;
      RECT 1.065 0.595 1.235 0.765 ;
      RECT 1.065 0.595 1.235 0.935 ;
      RECT 1.065 0.765 1.235 1.105 ;
      RECT 1.065 1.025 1.235 1.355 ;
      RECT 1.065 1.615 1.235 1.785 ;
      RECT 1.065 1.705 1.235 2.035 ;
      RECT 1.525 0.000 1.695 0.820 ;
      RECT 1.525 2.275 1.695 3.285 ;
      RECT 2.445 0.490 2.615 0.820 ;
      RECT 2.445 0.595 2.615 0.765 ;
      RECT 2.445 2.275 2.615 4.080 ;
      RECT 2.905 1.025 3.075 1.355 ;
      RECT 2.905 1.275 3.075 1.445 ;
      RECT 2.905 1.705 3.075 2.035 ;
      RECT 2.905 1.785 3.305 1.955 ;
      RECT 3.135 1.785 3.535 1.955 ;
      RECT 3.365 0.000 3.535 0.820 ;
      RECT 3.365 1.105 3.535 1.445 ;
      RECT 3.365 1.105 3.765 1.275 ;
      RECT 3.365 1.275 3.535 1.615 ;
      RECT 3.365 1.445 3.535 1.785 ;
      RECT 3.365 1.615 3.535 1.955 ;
      RECT 3.365 1.785 3.535 1.955 ;
      RECT 3.365 2.275 3.535 3.285 ;
      RECT 3.595 1.105 3.995 1.275 ;
      RECT 3.825 1.025 3.995 1.355 ;
      RECT 3.825 1.615 3.995 1.785 ;
      RECT 3.825 1.705 3.995 2.035 ;
      RECT 4.285 0.490 4.455 0.820 ;
      RECT 4.285 1.275 4.455 1.445 ;
      RECT 4.285 1.275 4.455 1.615 ;
      RECT 4.285 1.445 4.455 1.785 ;
      RECT 4.285 1.615 4.455 1.955 ;
      RECT 4.285 1.785 4.455 2.125 ;
      RECT 4.285 1.955 4.455 2.295 ;
      RECT 4.285 2.275 4.455 3.285 ;
      RECT 4.745 0.595 4.915 0.765 ;
      RECT 4.745 0.595 4.915 0.935 ;
      RECT 4.745 0.765 4.915 1.105 ;
      RECT 4.745 1.025 4.915 1.355 ;
      RECT 4.745 1.275 4.915 1.615 ;
      RECT 4.745 1.445 4.915 1.785 ;
      RECT 4.745 1.705 4.915 2.035 ;
      RECT 4.745 1.955 4.915 2.295 ;
      RECT 4.745 2.125 4.915 2.465 ;
      RECT 4.745 2.295 4.915 2.635 ;
      RECT 4.745 2.465 4.915 2.805 ;
      RECT 4.745 2.635 4.915 2.975 ;
      RECT 4.745 2.805 4.915 3.145 ;
      RECT 4.745 2.975 4.915 3.145 ;
      RECT 5.205 0.490 5.375 0.820 ;
      RECT 5.205 0.765 5.375 1.105 ;
      RECT 5.205 0.935 5.375 1.275 ;
      RECT 5.205 1.105 5.375 1.445 ;
      RECT 5.205 1.275 5.375 1.445 ;
      RECT 5.205 2.275 5.375 3.285 ;
      RECT 5.665 2.275 5.835 4.080 ;
      RECT 6.125 0.490 6.295 0.820 ;
      RECT 6.125 2.125 6.295 2.295 ;
      RECT 6.125 2.275 6.295 3.285 ;
      RECT 6.585 0.000 6.755 0.820 ;
      RECT 7.045 0.490 7.215 0.820 ;
      RECT 7.045 0.765 7.215 1.105 ;
      RECT 7.045 0.935 7.215 1.275 ;
      RECT 7.045 1.105 7.215 1.445 ;
      RECT 7.045 1.275 7.215 1.615 ;
      RECT 7.045 1.445 7.215 1.785 ;
      RECT 7.045 1.615 7.215 1.955 ;
      RECT 7.045 1.785 7.215 1.955 ;
      RECT 7.045 2.275 7.215 3.285 ;
      RECT 7.045 2.635 7.215 2.805 ;
      RECT 7.505 0.425 7.675 0.595 ;
      RECT 7.505 0.425 7.675 0.765 ;
      RECT 7.505 0.595 7.675 0.935 ;
      RECT 7.505 0.765 7.675 1.105 ;
      RECT 7.505 0.935 7.675 1.105 ;
      RECT 7.505 1.705 7.675 2.035 ;
      RECT 7.505 1.785 7.675 1.955 ;
      RECT 7.505 2.275 7.675 4.080 ;
      RECT 7.965 0.000 8.135 0.820 ;
      RECT 7.965 1.025 8.135 1.355 ;
      RECT 7.965 1.105 8.135 1.275 ;
      RECT 7.965 2.295 8.135 2.465 ;
      RECT 7.965 2.295 8.135 2.635 ;
      RECT 7.965 2.465 8.135 2.805 ;
      RECT 7.965 2.635 8.135 2.975 ;
      RECT 7.965 2.805 8.135 3.145 ;
      RECT 7.965 2.975 8.135 3.145 ;
      RECT 8.195 1.615 8.365 1.785 ;
      RECT 8.195 1.705 8.365 2.035 ;
      RECT 8.425 2.275 8.595 3.285 ;
      RECT 8.425 2.295 8.595 2.465 ;
      RECT 8.885 0.425 9.055 0.595 ;
      RECT 8.885 0.425 9.055 0.765 ;
      RECT 8.885 0.595 9.055 0.935 ;
      RECT 8.885 0.765 9.055 1.105 ;
      RECT 8.885 0.935 9.055 1.275 ;
      RECT 8.885 1.105 9.055 1.445 ;
      RECT 8.885 1.275 9.055 1.615 ;
      RECT 8.885 1.445 9.055 1.785 ;
      RECT 8.885 1.615 9.055 1.785 ;
      RECT 8.885 1.615 9.055 1.955 ;
      RECT 8.885 1.785 9.055 2.125 ;
      RECT 8.885 1.955 9.055 2.295 ;
      RECT 8.885 2.125 9.055 2.465 ;
      RECT 8.885 2.295 9.055 2.635 ;
      RECT 8.885 2.465 9.055 2.805 ;
      RECT 8.885 2.635 9.055 2.805 ;
      RECT 9.345 1.105 9.515 1.275 ;
      RECT 9.345 1.105 9.515 1.445 ;
      RECT 9.345 1.275 9.515 1.615 ;
      RECT 9.345 1.445 9.515 1.785 ;
      RECT 9.345 1.615 9.515 1.955 ;
      RECT 9.345 1.785 9.515 2.125 ;
      RECT 9.345 1.955 9.515 2.295 ;
      RECT 9.345 2.125 9.515 2.465 ;
      RECT 9.345 2.295 9.515 2.465 ;
  END
END unro12t_rlat_x1

END LIBRARY
