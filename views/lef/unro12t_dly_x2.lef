VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_dly_x2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_dly_x2 ;
  SIZE 4.140 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.025 1.695 1.355 ;
        RECT 1.525 1.275 1.695 1.615 ;
        RECT 1.525 1.445 1.695 1.785 ;
        RECT 1.525 1.705 1.695 2.035 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.935 0.775 1.105 ;
        RECT 0.605 1.025 0.775 1.355 ;
    END
  END EN
  PIN ENB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.615 0.775 1.785 ;
        RECT 0.605 1.705 0.775 2.035 ;
    END
  END ENB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.415 2.155 0.745 ;
        RECT 1.985 0.595 2.155 0.935 ;
        RECT 1.985 0.765 2.155 1.105 ;
        RECT 1.985 0.935 2.155 1.275 ;
        RECT 1.985 1.105 2.155 1.445 ;
        RECT 1.985 1.275 2.155 1.615 ;
        RECT 1.985 1.445 2.155 1.785 ;
        RECT 1.985 1.615 2.155 1.955 ;
        RECT 1.985 1.785 2.155 2.125 ;
        RECT 1.985 1.955 2.155 2.295 ;
        RECT 1.985 2.125 2.155 2.465 ;
        RECT 1.985 2.340 2.155 3.690 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 4.140 4.320 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 4.140 4.080 ;
    END
  END VPB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.140 0.085 ;
      RECT 0.000 3.995 4.140 4.165 ;
      RECT 0.605 0.000 0.775 0.745 ;
      RECT 0.605 2.355 0.775 4.080 ;
      RECT 1.065 0.415 1.235 0.745 ;
      RECT 1.065 0.425 1.235 0.595 ;
      RECT 1.065 2.295 1.235 2.465 ;
      RECT 1.065 2.340 1.235 3.690 ;
      RECT 2.445 0.415 2.615 0.745 ;
      RECT 2.445 0.425 2.615 0.595 ;
      RECT 2.445 2.295 2.615 2.465 ;
      RECT 2.445 2.340 2.615 3.690 ;
      RECT 2.905 0.935 3.075 1.105 ;
      RECT 2.905 1.025 3.075 1.355 ;
      RECT 2.905 1.615 3.075 1.785 ;
      RECT 2.905 1.705 3.075 2.035 ;
      RECT 3.365 0.000 3.535 0.745 ;
      RECT 3.365 2.355 3.535 4.080 ;
  END
END unro12t_dly_x2

END LIBRARY
