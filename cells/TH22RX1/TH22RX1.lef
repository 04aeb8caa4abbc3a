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
        RECT 0.095 2.415 0.92 2.625 ;
    END
  END R
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.76 2.835 5.08 3.045 ;
        RECT 4.9 0.315 5.06 1.575 ;
        RECT 4.9 1.575 5.24 1.785 ;
        RECT 4.9 3.045 5.06 4.305 ;
        RECT 5.08 1.785 5.24 3.045 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.485 5.76 4.755 ;
        RECT 0.88 3.255 1.04 4.485 ;
        RECT 2.26 3.255 2.42 4.485 ;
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
        RECT 0.88 0.135 1.04 0.945 ;
        RECT 4.24 0.135 4.4 1.365 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.22 0.315 0.38 1.575 ;
      RECT 0.22 1.575 0.56 1.785 ;
      RECT 0.22 2.835 0.38 4.305 ;
      RECT 0.38 2.835 1.12 3.045 ;
      RECT 0.4 1.785 0.56 1.995 ;
      RECT 0.4 1.995 1.52 2.205 ;
      RECT 1.12 2.205 1.28 3.045 ;
      RECT 1.54 3.255 1.6 4.305 ;
      RECT 1.6 2.835 3.4 3.045 ;
      RECT 1.6 3.045 1.76 3.465 ;
      RECT 1.6 3.465 1.7 4.305 ;
      RECT 3.4 2.415 3.52 3.465 ;
      RECT 3.52 0.315 3.68 1.155 ;
      RECT 3.52 1.155 3.8 1.365 ;
      RECT 3.52 2.415 3.56 3.255 ;
      RECT 3.52 3.255 3.68 4.305 ;
      RECT 3.56 2.415 4.88 2.625 ;
      RECT 3.64 1.365 3.8 2.415 ;
  END
END TH22RX1

END LIBRARY
