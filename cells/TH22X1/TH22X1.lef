VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TH22X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN TH22X1 0 0 ;
  SIZE 2.88 BY 4.62 ;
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
        RECT 0.095 1.575 0.92 1.785 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.6 1.575 2.785 1.785 ;
        RECT 2.5 0.315 2.66 1.575 ;
        RECT 2.5 2.835 2.72 3.045 ;
        RECT 2.5 3.045 2.66 4.305 ;
        RECT 2.56 1.785 2.72 2.835 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.485 2.88 4.755 ;
        RECT 0.22 2.835 0.38 4.485 ;
        RECT 1.9 3.255 2.06 4.485 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.135 2.88 0.135 ;
        RECT 0.22 0.135 0.38 1.365 ;
        RECT 1.9 0.135 2.06 1.365 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.24 1.155 1.46 1.365 ;
      RECT 1.24 1.365 1.4 1.995 ;
      RECT 1.24 1.995 1.6 2.205 ;
      RECT 1.3 0.315 1.46 1.155 ;
      RECT 1.3 2.835 1.72 3.045 ;
      RECT 1.3 3.045 1.46 4.305 ;
      RECT 1.6 1.995 1.76 2.415 ;
      RECT 1.6 2.415 2.36 2.625 ;
      RECT 1.72 2.625 1.88 3.045 ;
  END
END TH22X1

END LIBRARY
