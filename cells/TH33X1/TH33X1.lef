VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TH33X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN TH33X1 0 0 ;
  SIZE 3.36 BY 4.62 ;
  SYMMETRY X Y ;
  SITE Fithel11T ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1 2.415 1.88 2.625 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 1.995 1.4 2.205 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.575 0.92 1.785 ;
    END
  END C
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.08 1.575 3.265 1.785 ;
        RECT 2.98 0.315 3.14 1.575 ;
        RECT 2.98 2.835 3.2 3.045 ;
        RECT 2.98 3.045 3.14 4.305 ;
        RECT 3.04 1.785 3.2 2.835 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.485 3.36 4.755 ;
        RECT 0.22 2.835 0.38 4.485 ;
        RECT 2.38 3.255 2.54 4.485 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.135 3.36 0.135 ;
        RECT 0.22 0.135 0.38 1.365 ;
        RECT 2.38 0.135 2.54 1.365 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.72 1.155 1.94 1.365 ;
      RECT 1.72 1.365 1.88 1.995 ;
      RECT 1.72 1.995 2.08 2.205 ;
      RECT 1.78 0.315 1.94 1.155 ;
      RECT 1.78 2.835 2.2 3.045 ;
      RECT 1.78 3.045 1.94 4.305 ;
      RECT 2.08 1.995 2.24 2.415 ;
      RECT 2.08 2.415 2.84 2.625 ;
      RECT 2.2 2.625 2.36 3.045 ;
  END
END TH33X1

END LIBRARY
