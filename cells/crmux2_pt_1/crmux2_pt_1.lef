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
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 2.2 0.56 3.28 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 0.5 0.56 1.04 ;
        RECT 0.09 1.04 0.56 1.2 ;
        RECT 0.4 1.2 0.56 1.54 ;
    END
  END D1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 1.86 1.57 2.02 ;
        RECT 1.36 2.02 1.52 2.7 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.9 0.94 3.06 1.04 ;
        RECT 2.8 1.04 3.06 1.2 ;
        RECT 2.8 1.2 2.96 2.2 ;
        RECT 3.14 1.38 3.64 1.54 ;
        RECT 3.48 1.54 3.64 2.2 ;
        RECT 2.8 2.2 3.64 2.36 ;
        RECT 2.8 2.36 2.96 2.54 ;
        RECT 3.14 2.36 3.3 2.54 ;
        RECT 3.48 2.36 3.64 2.54 ;
        RECT 2.8 2.54 3.64 2.7 ;
        RECT 2.9 2.7 3.06 3.28 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.39 2.61 2.55 3.56 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 2.39 0.22 2.55 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.735 0.88 1.895 1.04 ;
      RECT 0.91 0.94 1.07 1.38 ;
      RECT 1.735 1.04 2.145 1.2 ;
      RECT 2.385 1.04 2.55 1.2 ;
      RECT 1.985 1.2 2.145 1.38 ;
      RECT 2.385 1.2 2.545 1.38 ;
      RECT 0.91 1.38 1.57 1.54 ;
      RECT 1.985 1.38 2.595 1.54 ;
      RECT 0.91 1.54 1.07 2.2 ;
      RECT 1.985 1.86 2.595 2.02 ;
      RECT 1.985 2.02 2.145 2.2 ;
      RECT 2.385 2.02 2.545 2.36 ;
      RECT 0.885 2.2 1.07 2.36 ;
      RECT 1.735 2.2 2.145 2.36 ;
      RECT 0.885 2.36 1.045 2.54 ;
      RECT 1.735 2.36 1.895 2.46 ;
      RECT 0.885 2.54 1.07 2.7 ;
      RECT 0.91 2.7 1.07 3.28 ;
  END
END crmux2_pt_1

END LIBRARY
