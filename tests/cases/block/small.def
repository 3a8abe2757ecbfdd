VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
ROW ROW_0 CoreSite 4800 7560 N DO 10 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 4800 11340 FS DO 10 BY 1 STEP 480 0 ;
ROW ROW_2 ya_dh 4800 7560 N DO 10 BY 1 STEP 480 0 ;
COMPONENTS 4 ;
    - u1 cell_a + PLACED ( 4800 7560 ) N ;
    - u2 cell_b + PLACED ( 6720 7560 ) N ;
    - u3 cell_a + PLACED ( 4800 11340 ) FS ;
    - FILLER_0 fill_x + SOURCE DIST + PLACED ( 5760 11340 ) FS ;
END COMPONENTS
NETS 2 ;
    - n1 ( u1 Y ) ( u2 A ) + USE SIGNAL
      + ROUTED Metal2 ( 5280 8400 ) ( * 10500 )
      NEW Metal3 ( 5280 10500 ) ( 7200 * )
      NEW Metal2 ( 5280 8400 ) Via1_XY ;
    - n2 ( u3 Y ) ( u2 B ) + USE SIGNAL
      + ROUTED Metal3 ( 480 9240 0 ) ( 1440 * )
      NEW Metal2 ( 7200 9240 ) RECT ( -100 -570 100 0 ) ;
END NETS
END DESIGN
