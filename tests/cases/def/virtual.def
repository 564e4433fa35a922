VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN routes ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4600 4080 ) ;
ROW bit0 axtune_bit 0 0 N DO 10 BY 1 STEP 460 0 ;
TRACKS X 230 DO 10 STEP 460 LAYER met2 ;
TRACKS Y 340 DO 6 STEP 680 LAYER met3 ;
COMPONENTS 4 ;
    - inverter axtune_einvn_1 + FIXED ( 2760 0 ) N ;
    - mux2 axtune_mux2_1 + FIXED ( 460 0 ) N ;
    - tap0 axtune_tap_1 + FIXED ( 0 0 ) N ;
    - tap1 axtune_tap_1 + FIXED ( 4140 0 ) N ;
END COMPONENTS
PINS 4 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + FIXED ( 400 1700 ) N ;
    - S + NET S + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -2040 ) ( 70 2040 )
        + FIXED ( 2530 2040 ) N ;
    - VGND + NET VGND + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met2 ( -130 -2040 ) ( 130 2040 )
        + FIXED ( 4370 2040 ) N ;
    - Z + NET Z + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + FIXED ( 4200 2380 ) N ;
END PINS
NETS 1 ;
    - A ( PIN A ) ( mux2 A0 ) + USE SIGNAL
      + ROUTED met3 ( 460 1700 ) ( 1610 * ) VIRTUAL ( 2070 1700 ) ( 2530 * ) ;
END NETS
END DESIGN
