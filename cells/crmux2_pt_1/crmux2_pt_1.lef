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
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.805 2.2 0.965 3.28 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.805 0.5 0.965 1.54 ;
    END
  END D1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.295 1.38 0.455 1.86 ;
        RECT 0.295 1.86 0.76 2.02 ;
        RECT 0.4 2.02 0.56 2.7 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.355 0.94 3.515 1.04 ;
        RECT 3.355 1.04 3.77 1.2 ;
        RECT 3.61 1.2 3.77 1.38 ;
        RECT 3.61 1.38 4.025 2.02 ;
        RECT 3.865 2.02 4.025 2.54 ;
        RECT 3.355 2.54 4.025 2.7 ;
        RECT 3.355 2.7 3.515 3.28 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.825 2.54 1.985 3.56 ;
        RECT 2.845 2.61 3.005 3.56 ;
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
        RECT 1.825 0.22 1.985 1.14 ;
        RECT 2.845 0.22 3.005 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.335 0.88 2.495 1.04 ;
      RECT 1.315 0.94 1.475 1.38 ;
      RECT 2.335 1.04 2.75 1.2 ;
      RECT 2.59 1.2 2.75 1.86 ;
      RECT 1.315 1.38 2.29 1.54 ;
      RECT 1.315 1.86 1.78 2.02 ;
      RECT 2.08 1.86 2.8 2.02 ;
      RECT 1.315 2.02 1.475 2.46 ;
      RECT 2.08 2.02 2.24 2.2 ;
      RECT 2.08 2.2 2.495 2.36 ;
      RECT 2.335 2.36 2.495 2.46 ;
  END
END crmux2_pt_1

END LIBRARY
