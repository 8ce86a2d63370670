VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unro12t_dly_x2_fl
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN unro12t_dly_x2_fl ;
  SIZE 3.680 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unro12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6510 ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.025 2.615 1.355 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1710 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.025 0.775 1.355 ;
    END
  END EN
  PIN ENB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4800 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.705 0.775 2.035 ;
    END
  END ENB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3020 ;
    PORT
      LAYER li1 ;
        RECT 1.755 0.425 2.215 0.595 ;
        RECT 1.755 0.595 1.925 1.955 ;
        RECT 1.755 1.955 2.215 2.125 ;
        RECT 2.215 0.415 2.385 0.745 ;
        RECT 2.215 1.955 2.385 3.690 ;
        RECT 3.135 0.415 3.305 3.690 ;
      LAYER mcon ;
        RECT 2.215 2.635 2.385 2.805 ;
        RECT 3.135 2.635 3.305 2.805 ;
      LAYER met1 ;
        RECT 2.155 2.605 2.445 2.650 ;
        RECT 2.155 2.650 3.075 2.790 ;
        RECT 2.155 2.790 2.445 2.835 ;
        RECT 3.075 2.605 3.365 2.835 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 3.680 0.085 ;
        RECT 0.375 0.085 0.545 0.745 ;
        RECT 1.295 0.085 1.465 0.745 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 3.365 -0.085 3.535 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 3.680 4.165 ;
        RECT 0.375 2.355 0.545 3.995 ;
        RECT 1.295 2.355 1.465 3.995 ;
      LAYER mcon ;
        RECT 0.145 3.995 0.315 4.165 ;
        RECT 0.605 3.995 0.775 4.165 ;
        RECT 1.065 3.995 1.235 4.165 ;
        RECT 1.525 3.995 1.695 4.165 ;
        RECT 1.985 3.995 2.155 4.165 ;
        RECT 2.445 3.995 2.615 4.165 ;
        RECT 2.905 3.995 3.075 4.165 ;
        RECT 3.365 3.995 3.535 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 3.680 4.320 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 3.680 4.080 ;
    END
  END VPB
  OBS
    LAYER li1 ;
      RECT 0.835 0.415 1.005 0.745 ;
      RECT 0.835 2.295 1.005 3.690 ;
      RECT 2.675 0.415 2.845 0.745 ;
      RECT 2.675 2.295 2.845 3.690 ;
    LAYER mcon ;
      RECT 0.835 0.425 1.005 0.595 ;
      RECT 0.835 2.295 1.005 2.465 ;
      RECT 2.675 0.425 2.845 0.595 ;
      RECT 2.675 2.295 2.845 2.465 ;
    LAYER met1 ;
      RECT 0.775 0.395 1.065 0.440 ;
      RECT 0.775 0.440 2.615 0.580 ;
      RECT 0.775 0.580 1.065 0.625 ;
      RECT 0.775 2.265 1.065 2.310 ;
      RECT 0.775 2.310 2.615 2.450 ;
      RECT 0.775 2.450 1.065 2.495 ;
      RECT 2.615 0.395 2.905 0.625 ;
      RECT 2.615 2.265 2.905 2.495 ;
  END
END unro12t_dly_x2_fl

END LIBRARY
