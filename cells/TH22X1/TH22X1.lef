VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TH22X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN TH22X1 0 0 ;
  SIZE 3.36 BY 4.62 ;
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
        RECT 1.72 1.575 2.86 1.785 ;
        RECT 2.86 0.315 3.02 1.995 ;
        RECT 2.86 1.995 3.2 2.205 ;
        RECT 2.86 3.255 3.08 3.465 ;
        RECT 2.86 3.465 3.02 4.305 ;
        RECT 2.92 2.835 3.2 3.045 ;
        RECT 2.92 3.045 3.08 3.255 ;
        RECT 3.04 2.205 3.2 2.835 ;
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
        RECT 2.2 3.255 2.36 4.485 ;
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
        RECT 2.2 0.135 2.36 1.365 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.36 1.155 1.64 1.365 ;
      RECT 1.36 1.365 1.52 1.995 ;
      RECT 1.36 1.995 1.76 2.205 ;
      RECT 1.48 0.315 1.64 1.155 ;
      RECT 1.48 2.835 1.76 3.045 ;
      RECT 1.48 3.045 1.64 4.305 ;
      RECT 1.6 2.205 1.76 2.835 ;
      RECT 1.76 2.415 2.84 2.625 ;
  END
END TH22X1

END LIBRARY
