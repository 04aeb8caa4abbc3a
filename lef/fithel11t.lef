VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE Fithel11T
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 4.62 ;
END Fithel11T

END LIBRARY
