VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_decap_x8_fl
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_decap_x8_fl ;
  SIZE 4.600 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 4.600 0.085 ;
        RECT 0.375 0.085 0.545 0.895 ;
        RECT 0.835 0.085 1.005 1.115 ;
        RECT 1.295 0.085 1.465 1.115 ;
        RECT 1.755 0.085 1.925 1.115 ;
        RECT 2.215 0.085 2.385 1.115 ;
        RECT 2.675 0.085 2.845 1.115 ;
        RECT 3.135 0.085 3.305 1.115 ;
        RECT 3.595 0.085 3.765 1.115 ;
        RECT 4.055 0.085 4.225 2.065 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 4.285 -0.085 4.455 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 4.600 4.165 ;
        RECT 0.375 1.195 0.545 3.995 ;
        RECT 0.835 2.345 1.005 3.995 ;
        RECT 1.295 2.345 1.465 3.995 ;
        RECT 1.755 2.345 1.925 3.995 ;
        RECT 2.215 2.345 2.385 3.995 ;
        RECT 2.675 2.345 2.845 3.995 ;
        RECT 3.135 2.345 3.305 3.995 ;
        RECT 3.595 2.345 3.765 3.995 ;
        RECT 4.055 2.370 4.225 3.995 ;
      LAYER mcon ;
        RECT 0.145 3.995 0.315 4.165 ;
        RECT 0.605 3.995 0.775 4.165 ;
        RECT 1.065 3.995 1.235 4.165 ;
        RECT 1.525 3.995 1.695 4.165 ;
        RECT 1.985 3.995 2.155 4.165 ;
        RECT 2.445 3.995 2.615 4.165 ;
        RECT 2.905 3.995 3.075 4.165 ;
        RECT 3.365 3.995 3.535 4.165 ;
        RECT 3.825 3.995 3.995 4.165 ;
        RECT 4.285 3.995 4.455 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 4.600 4.320 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.600 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 4.600 4.080 ;
    END
  END VPB
END unro12t_decap_x8_fl

END LIBRARY
