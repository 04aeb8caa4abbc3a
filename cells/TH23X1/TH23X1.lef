VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TH23X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN TH23X1 0 0 ;
  SIZE 5.28 BY 4.62 ;
  SYMMETRY X Y ;
  SITE Fithel11T ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.92 2.415 3.8 2.625 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1 1.995 2.96 2.205 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 2.415 2.36 2.625 ;
    END
  END C
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4 1.575 5.185 1.785 ;
        RECT 4.9 0.315 5.06 1.575 ;
        RECT 4.9 2.835 5.12 3.045 ;
        RECT 4.9 3.045 5.06 4.305 ;
        RECT 4.96 1.785 5.12 2.835 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.485 5.28 4.755 ;
        RECT 1.9 2.835 2.06 4.485 ;
        RECT 4.3 3.255 4.46 4.485 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.135 5.28 0.135 ;
        RECT 0.22 0.135 0.38 0.945 ;
        RECT 2.5 0.135 2.66 0.945 ;
        RECT 4.3 0.135 4.46 1.365 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.9 0.315 2.06 0.735 ;
      RECT 1.9 0.735 2.12 0.945 ;
      RECT 1.96 0.945 2.12 1.155 ;
      RECT 1.96 1.155 3.04 1.365 ;
      RECT 3.04 0.735 3.1 1.365 ;
      RECT 3.1 0.315 3.26 0.945 ;
      RECT 3.1 0.945 3.2 1.365 ;
      RECT 1.3 0.315 1.46 0.735 ;
      RECT 1.3 0.735 1.52 0.945 ;
      RECT 1.36 0.945 1.52 1.365 ;
      RECT 1.52 1.155 1.76 1.365 ;
      RECT 1.6 1.365 1.76 1.575 ;
      RECT 1.6 1.575 3.64 1.785 ;
      RECT 3.64 1.155 3.7 2.205 ;
      RECT 3.7 0.315 3.86 1.365 ;
      RECT 3.7 1.365 3.8 2.205 ;
      RECT 3.7 2.835 3.86 4.305 ;
      RECT 3.8 1.995 4.12 2.205 ;
      RECT 3.86 2.835 4.28 3.045 ;
      RECT 4.12 1.995 4.28 2.835 ;
      RECT 4.28 2.415 4.76 2.625 ;
  END
END TH23X1

END LIBRARY
