VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TH22RX1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN TH22RX1 0 0 ;
  SIZE 4.8 BY 4.62 ;
  SYMMETRY X Y ;
  SITE Fithel11T ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.8 2.415 3.8 2.625 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.575 2.84 1.785 ;
    END
  END B
  PIN R
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 1.575 1.4 1.785 ;
    END
  END R
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.4 1.995 4.48 2.205 ;
        RECT 4.42 0.315 4.58 1.155 ;
        RECT 4.42 1.155 4.64 1.365 ;
        RECT 4.42 2.205 4.58 4.305 ;
        RECT 4.48 1.365 4.64 2.205 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.485 4.8 4.755 ;
        RECT 0.82 2.835 0.98 4.485 ;
        RECT 2.02 2.835 2.18 4.485 ;
        RECT 3.76 3.255 3.92 4.485 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.135 4.8 0.135 ;
        RECT 0.82 0.135 0.98 1.365 ;
        RECT 3.76 0.135 3.92 1.365 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.16 0.735 0.22 2.415 ;
      RECT 0.16 2.415 1.28 2.625 ;
      RECT 0.22 0.315 0.38 0.945 ;
      RECT 0.22 0.945 0.32 2.415 ;
      RECT 0.22 2.625 0.38 4.305 ;
      RECT 1.42 2.835 1.48 4.305 ;
      RECT 1.48 2.415 2.44 2.625 ;
      RECT 1.48 2.625 1.64 3.045 ;
      RECT 1.48 3.045 1.58 4.305 ;
      RECT 2.44 1.995 3.2 2.205 ;
      RECT 2.44 2.205 2.6 3.045 ;
      RECT 2.6 2.835 3.1 3.045 ;
      RECT 3.04 1.575 3.2 1.995 ;
      RECT 3.1 0.315 3.26 1.575 ;
      RECT 3.1 2.835 3.26 4.305 ;
      RECT 3.2 1.575 4.28 1.785 ;
  END
END TH22RX1

END LIBRARY
