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
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.29 1.56 1.74 1.88 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.73 1.56 1.11 1.88 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.87 0.78 2.13 1.38 ;
        RECT 1.92 1.38 2.18 2.06 ;
        RECT 1.87 2.06 2.13 3 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.9 2.06 1.06 3.56 ;
        RECT 2.94 2.06 3.1 3.56 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.9 0.22 1.06 1.38 ;
        RECT 2.94 0.22 3.1 1.38 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.2 0.4 0.55 0.56 ;
      RECT 1.41 0.44 2.59 0.6 ;
      RECT 0.39 0.56 0.55 3 ;
      RECT 1.41 0.6 1.57 1.38 ;
      RECT 2.43 0.6 2.59 1.38 ;
      RECT 1.41 2.06 1.57 3.18 ;
      RECT 2.43 2.06 2.59 3.18 ;
      RECT 1.41 3.18 2.59 3.34 ;
  END
END creinvn_2

END LIBRARY
