VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN synthetic ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 30720 27720 ) ;
ROW ROW_0 Fithel11T 0 4620 N DO 16 BY 1 STEP 480 0 ;
ROW ROW_1 Fithel11T 0 9240 FS DO 16 BY 1 STEP 480 0 ;
TRACKS X 240 DO 16 STEP 480 LAYER Metal1 ;
TRACKS Y 0 DO 44 STEP 420 LAYER Metal1 ;
TRACKS X 240 DO 15 STEP 480 LAYER Metal2 ;
TRACKS Y 0 DO 44 STEP 420 LAYER Metal2 ;
COMPONENTS 2 ;
    - upright INVX1 + PLACED ( 960 4620 ) N ;
    - flipped TH22X1 + PLACED ( 1920 9240 FS ;
END COMPONENTS
END DESIGN
