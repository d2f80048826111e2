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
        RECT 3.325 1.38 3.485 1.86 ;
        RECT 3.835 1.6 3.995 1.86 ;
        RECT 3.275 1.86 3.995 2.02 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.795 1.38 2.465 1.54 ;
        RECT 1.795 1.54 1.955 1.86 ;
        RECT 2.305 1.54 2.465 1.76 ;
        RECT 0.98 1.86 1.955 2.02 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.815 0.62 2.975 3.12 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.775 2.2 0.935 3.56 ;
        RECT 1.795 2.2 1.955 3.56 ;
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
        RECT 0.265 0.22 0.425 1.2 ;
        RECT 1.795 0.22 1.955 1.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.775 0.62 0.935 0.815 ;
      RECT 1.285 0.62 1.445 0.815 ;
      RECT 2.305 0.62 2.465 0.815 ;
      RECT 3.325 0.62 3.485 0.815 ;
      RECT 0.75 0.815 0.96 1.105 ;
      RECT 1.26 0.815 1.47 1.105 ;
      RECT 2.28 0.815 2.49 1.105 ;
      RECT 3.3 0.815 3.51 1.105 ;
      RECT 0.775 1.105 0.935 1.38 ;
      RECT 1.285 1.105 1.445 1.2 ;
      RECT 2.305 1.105 2.465 1.2 ;
      RECT 3.325 1.105 3.485 1.2 ;
      RECT 0.775 1.38 1.24 1.54 ;
      RECT 0.2 1.835 0.49 2.045 ;
      RECT 0.265 2.045 0.425 3.12 ;
      RECT 1.285 2.2 1.445 2.295 ;
      RECT 2.305 2.2 2.465 2.295 ;
      RECT 3.325 2.2 3.485 2.295 ;
      RECT 1.26 2.295 1.47 2.585 ;
      RECT 2.28 2.295 2.49 2.585 ;
      RECT 3.3 2.295 3.51 2.585 ;
      RECT 1.285 2.585 1.445 3.12 ;
      RECT 2.305 2.585 2.465 3.12 ;
      RECT 3.325 2.585 3.485 3.12 ;
    LAYER Via1 ;
      RECT 0.76 0.865 0.95 1.055 ;
      RECT 1.27 0.865 1.46 1.055 ;
      RECT 2.29 0.865 2.48 1.055 ;
      RECT 3.31 0.865 3.5 1.055 ;
      RECT 0.25 1.845 0.44 2.035 ;
      RECT 1.27 2.345 1.46 2.535 ;
      RECT 2.29 2.345 2.48 2.535 ;
      RECT 3.31 2.345 3.5 2.535 ;
    LAYER Metal2 ;
      RECT 0.245 0.815 0.445 0.86 ;
      RECT 0.2 0.86 1 1.06 ;
      RECT 1.22 0.86 3.55 1.06 ;
      RECT 0.245 1.06 0.445 2.085 ;
      RECT 1.22 2.34 3.55 2.54 ;
  END
END creinvn_2

END LIBRARY
