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
        RECT 0.325 2.2 0.485 3.3 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.325 0.48 0.485 1.2 ;
    END
  END D1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.325 1.38 0.485 1.6 ;
        RECT 0.275 1.6 0.535 1.76 ;
        RECT 0.325 1.76 0.485 2.02 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.875 0.48 3.035 3.3 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.345 2.2 1.505 3.56 ;
        RECT 2.365 2.2 2.525 3.56 ;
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
        RECT 1.345 0.22 1.505 1.2 ;
        RECT 2.365 0.22 2.525 1.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.835 0.48 0.995 1.38 ;
      RECT 1.855 0.8 2.015 1.38 ;
      RECT 0.835 1.38 1.3 1.54 ;
      RECT 1.855 1.38 2.32 1.54 ;
      RECT 0.835 1.86 1.3 2.02 ;
      RECT 1.855 1.86 2.32 2.02 ;
      RECT 0.835 2.02 0.995 3.3 ;
      RECT 1.855 2.02 2.015 2.82 ;
  END
END crmux2_pt_1

END LIBRARY
