VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_diode
  CLASS CORE ANTENNACELL ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_diode ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN DIODE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6630 ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.395 1.005 0.765 ;
        RECT 0.835 2.340 1.005 3.690 ;
        RECT 1.005 2.465 1.235 2.805 ;
      LAYER mcon ;
        RECT 0.835 0.595 1.005 0.765 ;
        RECT 0.835 2.465 1.005 2.635 ;
      LAYER met1 ;
        RECT 0.775 0.565 1.065 0.795 ;
        RECT 0.775 2.435 1.065 2.665 ;
        RECT 0.850 0.795 0.990 2.435 ;
    END
  END DIODE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.375 0.085 0.545 0.765 ;
        RECT 0.375 1.105 0.605 1.275 ;
        RECT 0.605 1.025 0.775 1.355 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.375 0.595 0.545 0.765 ;
        RECT 0.375 1.105 0.545 1.275 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 1.065 -0.085 1.235 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
        RECT 0.315 0.565 0.605 0.795 ;
        RECT 0.315 1.075 0.605 1.305 ;
        RECT 0.390 0.795 0.530 1.075 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.380 4.165 ;
        RECT 0.375 1.785 0.605 1.955 ;
        RECT 0.375 2.295 0.545 3.995 ;
        RECT 0.605 1.705 0.775 2.035 ;
      LAYER mcon ;
        RECT 0.145 3.995 0.315 4.165 ;
        RECT 0.375 1.785 0.545 1.955 ;
        RECT 0.375 2.295 0.545 2.465 ;
        RECT 0.605 3.995 0.775 4.165 ;
        RECT 1.065 3.995 1.235 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
        RECT 0.315 1.755 0.605 1.985 ;
        RECT 0.315 2.265 0.605 2.495 ;
        RECT 0.390 1.985 0.530 2.265 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.380 4.080 ;
    END
  END VPB
END unro12t_diode

END LIBRARY
