VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO crmux2_pt_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN crmux2_pt_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 2.2 0.515 3.3 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 0.48 0.515 1.34 ;
    END
  END D1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 1.6 1.075 1.76 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.905 0.48 3.065 1.6 ;
        RECT 2.65 1.6 3.065 1.76 ;
        RECT 2.65 1.76 2.81 1.86 ;
        RECT 2.395 1.86 2.81 2.02 ;
        RECT 2.395 2.02 2.555 3.3 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.375 2.2 1.535 3.56 ;
        RECT 2.905 2.2 3.065 3.56 ;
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
        RECT 1.375 0.22 1.535 1.2 ;
        RECT 2.395 0.22 2.555 1.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.865 0.48 1.025 0.815 ;
      RECT 1.885 0.8 2.045 1.38 ;
      RECT 0.84 0.815 1.05 1.105 ;
      RECT 0.865 1.105 1.025 1.2 ;
      RECT 1.375 1.38 1.535 1.575 ;
      RECT 1.885 1.38 2.35 1.54 ;
      RECT 1.885 1.54 2.045 2.82 ;
      RECT 1.31 1.575 1.6 1.785 ;
      RECT 0.865 2.2 1.025 2.295 ;
      RECT 0.84 2.295 1.05 2.585 ;
      RECT 0.865 2.585 1.025 3.3 ;
    LAYER Via1 ;
      RECT 0.85 0.865 1.04 1.055 ;
      RECT 1.36 1.585 1.55 1.775 ;
      RECT 0.85 2.345 1.04 2.535 ;
    LAYER Metal2 ;
      RECT 1.355 0.815 1.555 0.86 ;
      RECT 0.8 0.86 2.11 1.06 ;
      RECT 1.355 1.06 1.555 2.34 ;
      RECT 0.8 2.34 2.11 2.54 ;
      RECT 1.355 2.54 1.555 2.585 ;
  END
END crmux2_pt_1

END LIBRARY
