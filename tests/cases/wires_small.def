VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN wires_small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
NETS 3 ;
    - carry[0] ( one Q_N ) ( two CLK ) + USE SIGNAL
      + ROUTED Metal2 ( 1000 1000 0 ) ( * 5000 )
      NEW Metal3 ( 1000 5000 ) ( 7000 * )
      NEW Metal2 ( 1000 5000 ) Via2_YX
      NEW Metal2 ( 7000 5000 ) ( * 2000 ) ;
    - carry[1] ( two Q_N ) ( three CLK ) + USE SIGNAL
      + ROUTED Metal2 ( 9000 1000 0 ) ( * 3000 ) ;
    - carry[2] ( three Q_N ) + USE SIGNAL ;
END NETS
END DESIGN
