VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TH12X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN TH12X1 0 0 ;
  SIZE 2.88 BY 4.62 ;
  SYMMETRY X Y ;
  SITE Fithel11T ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.995 0.92 2.205 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1 2.835 1.88 3.045 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.96 2.415 2.785 2.625 ;
        RECT 2.26 0.315 2.42 1.575 ;
        RECT 2.26 1.575 2.6 1.785 ;
        RECT 2.26 2.625 2.42 4.305 ;
        RECT 2.44 1.785 2.6 2.415 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.485 2.88 4.755 ;
        RECT 1.6 3.255 1.76 4.485 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.135 2.88 0.135 ;
        RECT 0.22 0.135 0.38 0.945 ;
        RECT 1.6 0.135 1.76 1.365 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.22 3.255 0.64 3.465 ;
      RECT 0.22 3.465 0.38 4.305 ;
      RECT 0.64 2.415 0.8 3.465 ;
      RECT 0.8 2.415 1.28 2.625 ;
      RECT 0.88 0.315 1.04 1.155 ;
      RECT 0.88 1.155 1.28 1.365 ;
      RECT 1.12 1.365 1.28 2.415 ;
      RECT 1.28 1.995 2.24 2.205 ;
  END
END TH12X1

END LIBRARY
