VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_decap_x4_fl
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_decap_x4_fl ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.760 4.320 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 2.760 4.080 ;
    END
  END VPB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.760 0.085 ;
      RECT 0.000 3.995 2.760 4.165 ;
      RECT 0.375 0.000 0.545 0.895 ;
      RECT 0.375 1.195 0.545 4.080 ;
      RECT 0.835 0.000 1.005 1.115 ;
      RECT 0.835 2.345 1.005 4.080 ;
      RECT 1.295 0.000 1.465 1.115 ;
      RECT 1.295 2.345 1.465 4.080 ;
      RECT 1.755 0.000 1.925 1.115 ;
      RECT 1.755 2.345 1.925 4.080 ;
      RECT 2.215 0.000 2.385 2.065 ;
      RECT 2.215 2.370 2.385 4.080 ;
  END
END unro12t_decap_x4_fl

END LIBRARY
