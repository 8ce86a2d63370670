VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_decap_x8_fl
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_decap_x8_fl ;
  SIZE 4.140 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 4.140 0.085 ;
        RECT 0.175 0.085 0.345 0.905 ;
        RECT 0.615 0.085 0.785 1.115 ;
        RECT 1.065 0.085 1.235 1.115 ;
        RECT 1.515 0.085 1.685 1.115 ;
        RECT 1.965 0.085 2.135 1.115 ;
        RECT 2.415 0.085 2.585 1.115 ;
        RECT 2.865 0.085 3.035 1.115 ;
        RECT 3.315 0.085 3.485 1.115 ;
        RECT 3.735 1.735 3.925 2.065 ;
        RECT 3.755 0.085 3.925 1.735 ;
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
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 4.140 4.165 ;
        RECT 0.175 1.195 0.405 1.525 ;
        RECT 0.175 1.525 0.345 3.995 ;
        RECT 0.615 2.345 0.785 3.995 ;
        RECT 1.065 2.345 1.235 3.995 ;
        RECT 1.515 2.345 1.685 3.995 ;
        RECT 1.965 2.345 2.135 3.995 ;
        RECT 2.415 2.345 2.585 3.995 ;
        RECT 2.865 2.345 3.035 3.995 ;
        RECT 3.315 2.345 3.485 3.995 ;
        RECT 3.755 2.360 3.925 3.995 ;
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
END unro12t_decap_x8_fl

END LIBRARY
