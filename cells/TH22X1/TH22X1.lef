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
        RECT 0.52 1.575 1.4 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.835 0.92 3.045 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.72 2.835 2.86 3.045 ;
        RECT 2.86 0.315 3.02 1.575 ;
        RECT 2.86 1.575 3.2 1.785 ;
        RECT 2.86 2.415 3.2 2.625 ;
        RECT 2.86 2.625 3.02 4.305 ;
        RECT 3.04 1.785 3.2 2.415 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.485 3.36 4.755 ;
        RECT 0.22 3.255 0.38 4.485 ;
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
        RECT 0.22 0.135 0.38 0.945 ;
        RECT 2.2 0.135 2.36 1.365 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.36 1.995 2.84 2.205 ;
      RECT 1.36 2.205 1.52 3.255 ;
      RECT 1.36 3.255 1.64 3.465 ;
      RECT 1.48 0.315 1.64 1.155 ;
      RECT 1.48 1.155 1.76 1.365 ;
      RECT 1.48 3.465 1.64 4.305 ;
      RECT 1.6 1.365 1.76 1.995 ;
  END
END TH22X1

END LIBRARY
