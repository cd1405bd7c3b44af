VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO case_own_cut
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_own_cut 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE adtally_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 1.575 1.34 1.785 ;
      LAYER Via1 ;
        RECT 0.665 1.585 0.855 1.775 ;
      LAYER Metal2 ;
        RECT 0.66 1.535 0.86 1.825 ;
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
END case_own_cut

END LIBRARY
