VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN row3 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 3220 4080 ) ;
ROW bit0 axtune_bit 0 0 N DO 7 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - tap0 axtune_tap_1 + FIXED ( 0 0 ) N ;
    - inverter axtune_einvn_1 + FIXED ( 460 0 ) N ;
    - tap1 axtune_tap_1 + FIXED ( 2760 0 ) N ;
END COMPONENTS
PINS 1 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + FIXED ( 400 3060 ) N ;
END PINS
NETS 1 ;
    - A ( PIN A ) ( inverter A ) + USE SIGNAL ;
END NETS
END DESIGN
