VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_buf_x2_fl
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_buf_x2_fl ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3315 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.025 0.775 1.355 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1934 ;
    PORT
      LAYER li1 ;
        RECT 1.640 0.560 1.810 2.530 ;
        RECT 1.810 1.445 2.155 1.615 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 2.330 0.085 ;
        RECT 0.950 0.085 2.330 0.255 ;
        RECT 0.950 0.255 1.120 0.570 ;
        RECT 2.330 -0.085 2.760 0.085 ;
        RECT 2.330 0.085 2.500 0.570 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 2.445 -0.085 2.615 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 2.760 4.165 ;
        RECT 0.950 2.725 1.120 2.805 ;
        RECT 0.950 2.805 2.330 2.975 ;
        RECT 0.950 2.975 1.120 3.995 ;
        RECT 2.330 2.725 2.500 3.055 ;
      LAYER mcon ;
        RECT 0.145 3.995 0.315 4.165 ;
        RECT 0.605 3.995 0.775 4.165 ;
        RECT 1.065 3.995 1.235 4.165 ;
        RECT 1.525 3.995 1.695 4.165 ;
        RECT 1.985 3.995 2.155 4.165 ;
        RECT 2.445 3.995 2.615 4.165 ;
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
      RECT 0.260 0.560 0.430 1.785 ;
      RECT 0.260 1.785 1.295 1.955 ;
      RECT 0.260 1.955 0.430 2.530 ;
      RECT 1.295 1.025 1.465 2.035 ;
  END
END unro12t_buf_x2_fl

END LIBRARY
