VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TH23X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN TH23X1 0 0 ;
  SIZE 6.24 BY 4.62 ;
  SYMMETRY X Y ;
  SITE Fithel11T ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.4 2.415 4.28 2.625 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1 1.995 3.44 2.205 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 2.415 2.72 2.625 ;
    END
  END C
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.48 1.575 5.8 1.785 ;
        RECT 5.62 0.315 5.78 1.575 ;
        RECT 5.62 3.255 5.84 3.465 ;
        RECT 5.62 3.465 5.78 4.305 ;
        RECT 5.68 2.835 5.96 3.045 ;
        RECT 5.68 3.045 5.84 3.255 ;
        RECT 5.8 1.575 5.96 2.835 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.485 6.24 4.755 ;
        RECT 2.14 2.835 2.3 4.485 ;
        RECT 4.96 3.255 5.12 4.485 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.135 6.24 0.135 ;
        RECT 0.22 0.135 0.38 0.945 ;
        RECT 2.8 0.135 2.96 0.945 ;
        RECT 4.96 0.135 5.12 1.365 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.14 0.315 2.3 0.735 ;
      RECT 2.14 0.735 2.36 0.945 ;
      RECT 2.2 0.945 2.36 1.155 ;
      RECT 2.2 1.155 3.32 1.365 ;
      RECT 3.16 0.735 3.32 1.155 ;
      RECT 3.32 0.735 3.52 0.945 ;
      RECT 3.52 0.315 3.68 0.945 ;
      RECT 1.42 0.315 1.58 1.155 ;
      RECT 1.42 1.155 1.76 1.365 ;
      RECT 1.6 1.365 1.76 1.575 ;
      RECT 1.6 1.575 4.12 1.785 ;
      RECT 4.12 1.155 4.24 2.205 ;
      RECT 4.24 0.315 4.4 1.365 ;
      RECT 4.24 1.365 4.28 2.205 ;
      RECT 4.24 2.835 4.4 4.305 ;
      RECT 4.28 1.995 4.6 2.205 ;
      RECT 4.4 2.835 4.76 3.045 ;
      RECT 4.6 1.995 4.76 2.835 ;
      RECT 4.76 2.415 5.6 2.625 ;
  END
END TH23X1

END LIBRARY
