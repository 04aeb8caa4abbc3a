VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TH22RX1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN TH22RX1 0 0 ;
  SIZE 5.76 BY 4.62 ;
  SYMMETRY X Y ;
  SITE Fithel11T ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.44 1.575 3.44 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.96 1.995 2.84 2.205 ;
    END
  END B
  PIN R
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.995 0.92 2.205 ;
    END
  END R
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.76 2.415 5.24 2.625 ;
        RECT 4.9 0.315 5.06 1.155 ;
        RECT 4.9 1.155 5.12 1.365 ;
        RECT 4.9 2.625 5.06 4.305 ;
        RECT 4.96 1.365 5.12 1.575 ;
        RECT 4.96 1.575 5.24 1.785 ;
        RECT 5.08 1.785 5.24 2.415 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.485 5.76 4.755 ;
        RECT 0.88 2.835 1.04 4.485 ;
        RECT 2.26 2.835 2.42 4.485 ;
        RECT 4.24 3.255 4.4 4.485 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.135 5.76 0.135 ;
        RECT 0.88 0.135 1.04 1.365 ;
        RECT 4.24 0.135 4.4 1.365 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.22 0.315 0.38 0.735 ;
      RECT 0.22 0.735 0.44 0.945 ;
      RECT 0.22 3.675 0.44 3.885 ;
      RECT 0.22 3.885 0.38 4.305 ;
      RECT 0.28 0.945 0.44 1.155 ;
      RECT 0.28 1.155 0.68 1.365 ;
      RECT 0.28 2.415 1.28 2.625 ;
      RECT 0.28 2.625 0.44 3.675 ;
      RECT 0.52 1.365 0.68 1.785 ;
      RECT 0.68 1.575 1.52 1.785 ;
      RECT 1.12 1.785 1.28 2.415 ;
      RECT 1.54 2.415 3.4 2.625 ;
      RECT 1.54 2.625 1.7 4.305 ;
      RECT 3.4 1.995 4.88 2.205 ;
      RECT 3.4 2.205 3.56 2.835 ;
      RECT 3.4 2.835 3.68 3.045 ;
      RECT 3.52 0.315 3.68 1.155 ;
      RECT 3.52 1.155 3.8 1.365 ;
      RECT 3.52 3.045 3.68 4.305 ;
      RECT 3.64 1.365 3.8 1.995 ;
  END
END TH22RX1

END LIBRARY
