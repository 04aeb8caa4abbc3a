VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO INVX1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN INVX1 0 0 ;
  SIZE 1.44 BY 4.62 ;
  SYMMETRY X Y ;
  SITE Fithel11T ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.415 0.92 2.625 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 2.835 1.345 3.045 ;
        RECT 0.82 0.315 0.88 1.785 ;
        RECT 0.82 3.045 0.98 4.305 ;
        RECT 0.88 0.315 0.98 2.205 ;
        RECT 0.98 1.575 1.04 2.205 ;
        RECT 1.04 1.995 1.28 2.205 ;
        RECT 1.12 2.205 1.28 2.835 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.485 1.44 4.755 ;
        RECT 0.22 3.255 0.38 4.485 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.135 1.44 0.135 ;
        RECT 0.22 0.135 0.38 1.365 ;
    END
  END VSS
END INVX1

END LIBRARY
