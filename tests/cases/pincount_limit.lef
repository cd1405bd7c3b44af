VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO case_limit
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_limit 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE adtally_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.575 0.825 1.785 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.23 1.44 3.49 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.13 1.44 0.13 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.045 1.08 1.3 1.73 ;
        RECT 0.12 2.005 0.77 2.3 ;
  END
END case_limit

END LIBRARY
