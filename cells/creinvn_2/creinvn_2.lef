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
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.29 1.38 2.45 1.86 ;
        RECT 2.24 1.86 2.5 2.02 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.505 1.38 0.665 1.6 ;
        RECT 0.25 1.6 0.665 1.76 ;
        RECT 1.78 1.6 1.94 1.86 ;
        RECT 0.505 1.76 0.665 1.86 ;
        RECT 0.505 1.86 1.94 2.02 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.055 0.62 3.215 1.6 ;
        RECT 2.8 1.6 3.47 1.76 ;
        RECT 3.055 1.76 3.215 3.12 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.015 2.2 1.175 3.56 ;
        RECT 2.035 2.2 2.195 3.56 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.505 0.22 0.665 1.2 ;
        RECT 2.035 0.22 2.195 1.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.015 0.62 1.175 1.355 ;
      RECT 1.525 0.62 1.685 0.815 ;
      RECT 2.545 0.62 2.705 0.815 ;
      RECT 3.565 0.62 3.725 0.815 ;
      RECT 1.5 0.815 1.71 1.105 ;
      RECT 2.52 0.815 2.73 1.105 ;
      RECT 3.54 0.815 3.75 1.105 ;
      RECT 1.525 1.105 1.685 1.2 ;
      RECT 2.545 1.105 2.705 1.2 ;
      RECT 3.565 1.105 3.725 1.2 ;
      RECT 0.95 1.355 1.24 1.38 ;
      RECT 0.95 1.38 1.48 1.54 ;
      RECT 3.77 1.38 4.03 1.54 ;
      RECT 0.95 1.54 1.24 1.565 ;
      RECT 3.82 1.54 3.98 2.02 ;
      RECT 0.505 2.2 0.665 2.295 ;
      RECT 1.525 2.2 1.685 2.295 ;
      RECT 2.545 2.2 2.705 2.295 ;
      RECT 3.565 2.2 3.725 2.295 ;
      RECT 0.48 2.295 0.69 2.585 ;
      RECT 1.5 2.295 1.71 2.585 ;
      RECT 2.52 2.295 2.73 2.585 ;
      RECT 3.54 2.295 3.75 2.585 ;
      RECT 0.505 2.585 0.665 3.12 ;
      RECT 1.525 2.585 1.685 3.12 ;
      RECT 2.545 2.585 2.705 3.12 ;
      RECT 3.565 2.585 3.725 3.12 ;
    LAYER Via1 ;
      RECT 1.51 0.865 1.7 1.055 ;
      RECT 2.53 0.865 2.72 1.055 ;
      RECT 3.55 0.865 3.74 1.055 ;
      RECT 1 1.365 1.19 1.555 ;
      RECT 0.49 2.345 0.68 2.535 ;
      RECT 1.51 2.345 1.7 2.535 ;
      RECT 2.53 2.345 2.72 2.535 ;
      RECT 3.55 2.345 3.74 2.535 ;
    LAYER Metal2 ;
      RECT 1.46 0.86 3.79 1.06 ;
      RECT 0.995 1.315 1.195 2.34 ;
      RECT 0.44 2.34 1.24 2.54 ;
      RECT 1.46 2.34 3.79 2.54 ;
      RECT 0.995 2.54 1.195 2.585 ;
  END
END creinvn_2

END LIBRARY
