VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_mux2_x1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_mux2_x1 ;
  SIZE 5.980 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.025 3.075 1.355 ;
        RECT 2.905 1.275 3.075 1.445 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.705 3.075 2.035 ;
        RECT 2.905 1.785 3.305 1.955 ;
        RECT 3.135 1.785 3.535 1.955 ;
        RECT 3.365 1.105 3.535 1.445 ;
        RECT 3.365 1.105 3.765 1.275 ;
        RECT 3.365 1.275 3.535 1.615 ;
        RECT 3.365 1.445 3.535 1.785 ;
        RECT 3.365 1.615 3.535 1.955 ;
        RECT 3.595 1.105 3.995 1.275 ;
        RECT 3.825 1.025 3.995 1.355 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.665 0.935 5.835 1.105 ;
        RECT 5.665 0.935 5.835 1.275 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.395 0.775 0.725 ;
        RECT 0.605 0.595 0.775 0.935 ;
        RECT 0.605 0.765 0.775 1.105 ;
        RECT 0.605 0.935 0.775 1.275 ;
        RECT 0.605 1.105 0.775 1.445 ;
        RECT 0.605 1.275 0.775 1.615 ;
        RECT 0.605 1.445 0.775 1.785 ;
        RECT 0.605 1.615 0.775 1.955 ;
        RECT 0.605 1.785 0.775 2.125 ;
        RECT 0.605 1.955 0.775 2.295 ;
        RECT 0.605 2.125 0.775 2.465 ;
        RECT 0.605 2.340 0.775 3.690 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 5.980 4.320 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.980 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 5.980 4.080 ;
    END
  END VPB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.980 0.085 ;
      RECT 0.000 3.995 5.980 4.165 ;
      RECT 1.065 0.765 1.235 0.935 ;
      RECT 1.065 0.765 1.235 1.105 ;
      RECT 1.065 1.025 1.235 1.355 ;
      RECT 1.065 1.275 1.235 1.615 ;
      RECT 1.065 1.445 1.235 1.785 ;
      RECT 1.065 1.705 1.235 2.035 ;
      RECT 1.065 1.955 1.235 2.295 ;
      RECT 1.065 2.125 1.235 2.465 ;
      RECT 1.065 2.295 1.235 2.465 ;
      RECT 1.525 0.000 1.695 0.725 ;
      RECT 1.525 2.355 1.695 4.080 ;
      RECT 1.985 1.025 2.155 1.355 ;
      RECT 1.985 1.275 2.155 1.615 ;
      RECT 1.985 1.445 2.155 1.785 ;
      RECT 1.985 1.705 2.155 2.035 ;
      RECT 1.985 1.955 2.155 2.125 ;
      RECT 2.445 0.395 2.615 0.725 ;
      RECT 2.445 2.340 2.615 3.690 ;
      RECT 3.365 0.395 3.535 0.725 ;
      RECT 3.365 0.595 3.535 0.935 ;
      RECT 3.365 0.765 3.535 0.935 ;
      RECT 3.365 2.295 3.535 2.465 ;
      RECT 3.365 2.340 3.535 3.690 ;
      RECT 3.825 1.615 3.995 1.785 ;
      RECT 3.825 1.705 3.995 2.035 ;
      RECT 4.285 0.395 4.455 0.725 ;
      RECT 4.285 2.340 4.455 3.690 ;
      RECT 4.515 0.935 4.685 1.105 ;
      RECT 4.515 1.025 4.685 1.355 ;
      RECT 4.515 1.275 4.685 1.615 ;
      RECT 4.515 1.445 4.685 1.785 ;
      RECT 4.515 1.705 4.685 2.035 ;
      RECT 4.745 0.000 4.915 0.725 ;
      RECT 4.745 2.355 4.915 4.080 ;
      RECT 5.205 0.395 5.375 0.725 ;
      RECT 5.205 0.595 5.375 0.935 ;
      RECT 5.205 0.765 5.375 1.105 ;
      RECT 5.205 0.935 5.375 1.275 ;
      RECT 5.205 1.105 5.375 1.445 ;
      RECT 5.205 1.275 5.375 1.615 ;
      RECT 5.205 1.445 5.375 1.785 ;
      RECT 5.205 1.615 5.375 1.955 ;
      RECT 5.205 1.785 5.375 2.125 ;
      RECT 5.205 1.955 5.375 2.125 ;
      RECT 5.205 1.955 5.375 2.295 ;
      RECT 5.205 2.125 5.375 2.465 ;
      RECT 5.205 2.340 5.375 3.690 ;
  END
END unro12t_mux2_x1

END LIBRARY
