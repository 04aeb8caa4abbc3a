VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TAP
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN TAP 0 0 ;
  SIZE 0.96 BY 4.62 ;
  SYMMETRY X Y ;
  SITE Fithel11T ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.485 0.96 4.755 ;
        RECT 0.18 4 0.78 4.485 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.135 0.96 0.135 ;
    END
  END VSS
END TAP

END LIBRARY
