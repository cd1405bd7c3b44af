VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO case_no_shape
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_no_shape 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE adtally_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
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
END case_no_shape

END LIBRARY
