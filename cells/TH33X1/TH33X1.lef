VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TH33X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN TH33X1 0 0 ;
  SIZE 4.32 BY 4.62 ;
  SYMMETRY X Y ;
  SITE Fithel11T ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1 2.415 2 2.625 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 1.575 1.4 1.785 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.995 0.92 2.205 ;
    END
  END C
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.32 1.575 3.46 1.785 ;
        RECT 3.46 0.315 3.62 1.995 ;
        RECT 3.46 1.995 3.8 2.205 ;
        RECT 3.46 2.835 3.8 3.045 ;
        RECT 3.46 3.045 3.62 4.305 ;
        RECT 3.64 2.205 3.8 2.835 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.485 4.32 4.755 ;
        RECT 0.22 2.835 0.38 4.485 ;
        RECT 2.8 3.255 2.96 4.485 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.135 4.32 0.135 ;
        RECT 0.22 0.135 0.38 1.365 ;
        RECT 2.8 0.135 2.96 1.365 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.96 1.155 2.24 1.365 ;
      RECT 1.96 1.365 2.12 1.995 ;
      RECT 1.96 1.995 2.36 2.205 ;
      RECT 2.08 0.315 2.24 1.155 ;
      RECT 2.08 2.835 2.36 3.045 ;
      RECT 2.08 3.045 2.24 4.305 ;
      RECT 2.2 2.205 2.36 2.835 ;
      RECT 2.36 2.415 3.44 2.625 ;
  END
END TH33X1

END LIBRARY
