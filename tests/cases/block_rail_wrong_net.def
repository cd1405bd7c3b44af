VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN fill_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10560 13440 ) ;
ROW ROW_0 adtally_site 3360 3360 N DO 8 BY 1 STEP 480 0 ;
ROW ROW_1 adtally_site 3360 6720 FS DO 8 BY 1 STEP 480 0 ;
COMPONENTS 12 ;
  - tap_0 adtally_tap_1 + FIXED ( 3360 3360 ) N ;
  - inverter_0 adtally_inv_1 + FIXED ( 4320 3360 ) N ;
  - fill_0_0 adtally_fill_1 + FIXED ( 5760 3360 ) N ;
  - fill_0_1 adtally_fill_1 + FIXED ( 6240 3360 ) N ;
  - fill_0_2 adtally_fill_1 + FIXED ( 6720 3360 ) N ;
  - tap_1 adtally_tap_1 + FIXED ( 3360 6720 ) FS ;
  - inverter_1 adtally_inv_1 + FIXED ( 4320 6720 ) FS ;
  - fill_1_0 adtally_fill_1 + FIXED ( 5760 6720 ) FS ;
  - fill_1_1 adtally_fill_1 + FIXED ( 6240 6720 ) FS ;
  - fill_1_2 adtally_fill_1 + FIXED ( 6720 6720 ) FS ;
  - spare_0 adtally_fill_1 + UNPLACED ;
  - spare_1 adtally_fill_1 + UNPLACED ;
END COMPONENTS
SPECIALNETS 2 ;
  - VDD + USE POWER
    + ROUTED Metal2 260 + SHAPE STRIPE ( 3600 3360 ) ( 3600 10080 ) ;
  - VSS + USE GROUND
    + ROUTED Metal2 260 + SHAPE STRIPE ( 4080 3360 ) ( 4080 10080 )
    NEW Metal1 0 + SHAPE STRIPE ( 4080 3360 ) Via1_YY
    NEW Metal1 0 + SHAPE STRIPE ( 4080 6720 ) Via1_YY
    NEW Metal1 0 + SHAPE STRIPE ( 4080 10080 ) Via1_YY ;
END SPECIALNETS
END DESIGN
