VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO creinvn_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN creinvn_2 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.79 1.38 4.05 1.54 ;
        RECT 3.84 1.54 4 1.86 ;
        RECT 3.84 1.86 4.4 2.02 ;
        RECT 4.24 2.02 4.4 2.36 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.27 1.86 0.735 2.02 ;
        RECT 0.27 2.02 0.685 2.36 ;
        RECT 0.27 2.36 0.56 2.7 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.33 0.79 3.49 2.46 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.31 2.54 2.47 3.56 ;
        RECT 1.29 2.84 1.45 3.56 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.78 0.22 0.94 1.05 ;
        RECT 2.31 0.22 2.47 1.05 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.29 0.79 1.45 1.355 ;
      RECT 1.8 0.79 1.96 1.355 ;
      RECT 2.82 0.79 2.98 1.015 ;
      RECT 3.84 0.79 4 1.04 ;
      RECT 0.205 1.015 0.495 1.04 ;
      RECT 2.755 1.015 3.045 1.225 ;
      RECT 4.285 1.015 4.575 1.04 ;
      RECT 0.205 1.04 0.56 1.225 ;
      RECT 3.84 1.04 4.575 1.2 ;
      RECT 4.285 1.2 4.575 1.225 ;
      RECT 0.27 1.225 0.56 1.38 ;
      RECT 1.225 1.355 1.515 1.565 ;
      RECT 1.735 1.355 2.025 1.38 ;
      RECT 2.245 1.355 2.535 1.38 ;
      RECT 0.27 1.38 0.94 1.54 ;
      RECT 1.735 1.38 2.535 1.54 ;
      RECT 1.735 1.54 2.025 1.565 ;
      RECT 2.245 1.54 2.535 1.565 ;
      RECT 1.29 1.565 1.45 1.86 ;
      RECT 1.035 1.86 2.775 2.02 ;
      RECT 1.035 2.02 1.195 2.2 ;
      RECT 0.88 2.2 1.45 2.36 ;
      RECT 2.82 2.2 2.98 2.515 ;
      RECT 0.88 2.36 1.04 2.54 ;
      RECT 1.735 2.515 2.025 2.725 ;
      RECT 2.755 2.515 3.045 2.725 ;
      RECT 3.775 2.515 4.065 2.725 ;
      RECT 0.78 2.54 1.04 2.7 ;
      RECT 0.78 2.7 0.94 3.1 ;
      RECT 1.8 2.725 1.96 3.1 ;
      RECT 3.84 2.725 4 3.1 ;
    LAYER Via1 ;
      RECT 0.255 1.025 0.445 1.215 ;
      RECT 2.805 1.025 2.995 1.215 ;
      RECT 4.335 1.025 4.525 1.215 ;
      RECT 1.275 1.365 1.465 1.555 ;
      RECT 1.785 1.365 1.975 1.555 ;
      RECT 2.295 1.365 2.485 1.555 ;
      RECT 1.785 2.525 1.975 2.715 ;
      RECT 2.805 2.525 2.995 2.715 ;
      RECT 3.825 2.525 4.015 2.715 ;
    LAYER Metal2 ;
      RECT 0.205 0.975 1.515 1.265 ;
      RECT 1.735 0.975 4.575 1.265 ;
      RECT 1.225 1.265 1.515 1.605 ;
      RECT 1.735 1.265 2.025 1.605 ;
      RECT 2.245 1.265 2.535 2.085 ;
      RECT 1.735 2.475 4.575 2.765 ;
  END
END creinvn_2

END LIBRARY
