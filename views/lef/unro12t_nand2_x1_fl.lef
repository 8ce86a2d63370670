VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_nand2_x1_fl
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_nand2_x1_fl ;
  SIZE 6.900 BY 4.080 ;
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
        RECT 1.525 1.615 1.695 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.025 0.775 1.355 ;
        RECT 0.605 1.275 0.775 1.445 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.435 2.155 0.765 ;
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
        RECT 1.985 2.295 2.155 2.465 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.900 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 6.900 4.320 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.900 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 6.900 4.080 ;
    END
  END VPB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 6.900 0.085 ;
      RECT 0.000 3.995 6.900 4.165 ;
      RECT 0.605 0.000 0.775 0.765 ;
      RECT 0.605 2.295 0.775 2.465 ;
      RECT 0.605 2.345 0.775 3.015 ;
      RECT 0.835 1.705 1.005 2.035 ;
      RECT 0.835 1.785 1.005 1.955 ;
      RECT 1.065 0.435 1.235 0.765 ;
      RECT 1.065 2.345 1.235 3.015 ;
      RECT 1.065 2.635 1.235 2.805 ;
      RECT 1.525 2.295 1.695 2.465 ;
      RECT 1.525 2.345 1.695 3.015 ;
      RECT 1.525 2.975 1.695 3.145 ;
      RECT 2.445 2.225 2.615 3.235 ;
      RECT 2.445 2.295 2.615 2.465 ;
      RECT 2.675 1.615 2.845 1.785 ;
      RECT 2.675 1.705 2.845 2.035 ;
      RECT 2.905 2.225 3.075 3.235 ;
      RECT 2.905 2.975 3.075 3.145 ;
      RECT 3.825 2.260 3.995 3.610 ;
      RECT 3.825 2.635 3.995 2.805 ;
      RECT 4.285 -0.085 4.455 0.255 ;
      RECT 4.285 0.085 4.455 0.425 ;
      RECT 4.285 0.255 4.455 0.595 ;
      RECT 4.285 0.425 4.455 0.765 ;
      RECT 4.285 0.595 4.455 0.935 ;
      RECT 4.285 0.765 4.455 1.105 ;
      RECT 4.285 0.935 4.455 1.275 ;
      RECT 4.285 1.105 4.455 1.445 ;
      RECT 4.285 1.275 4.455 1.615 ;
      RECT 4.285 1.445 4.455 1.785 ;
      RECT 4.285 1.705 4.455 2.035 ;
      RECT 4.285 2.260 4.455 4.080 ;
      RECT 5.205 -0.085 5.375 0.255 ;
      RECT 5.205 0.085 5.375 0.425 ;
      RECT 5.205 0.255 5.375 0.595 ;
      RECT 5.205 0.425 5.375 0.765 ;
      RECT 5.205 0.595 5.375 0.935 ;
      RECT 5.205 0.765 5.375 1.105 ;
      RECT 5.205 0.935 5.375 1.275 ;
      RECT 5.205 1.105 5.375 1.445 ;
      RECT 5.205 1.275 5.375 1.615 ;
      RECT 5.205 1.445 5.375 1.785 ;
      RECT 5.205 1.705 5.375 2.035 ;
      RECT 5.205 2.355 5.375 4.080 ;
      RECT 5.665 2.295 5.835 2.465 ;
      RECT 5.665 2.340 5.835 3.690 ;
      RECT 6.125 2.355 6.295 4.080 ;
  END
END unro12t_nand2_x1_fl

END LIBRARY
