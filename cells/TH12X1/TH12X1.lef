VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TH12X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN TH12X1 0 0 ;
  SIZE 2.4 BY 4.62 ;
  SYMMETRY X Y ;
  SITE Fithel11T ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 2.415 1.4 2.625 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 2.835 1.4 3.045 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.48 1.995 2.305 2.205 ;
        RECT 2.02 0.315 2.18 1.155 ;
        RECT 2.02 1.155 2.24 1.365 ;
        RECT 2.02 2.205 2.18 4.305 ;
        RECT 2.08 1.365 2.24 1.995 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.485 2.4 4.755 ;
        RECT 1.42 3.255 1.58 4.485 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.135 2.4 0.135 ;
        RECT 0.22 0.135 0.38 0.945 ;
        RECT 1.42 0.135 1.58 1.365 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.16 1.575 0.32 3.255 ;
      RECT 0.16 3.255 0.38 3.465 ;
      RECT 0.22 3.465 0.38 4.305 ;
      RECT 0.32 1.575 1.88 1.785 ;
      RECT 0.82 0.315 0.98 1.575 ;
  END
END TH12X1

END LIBRARY
