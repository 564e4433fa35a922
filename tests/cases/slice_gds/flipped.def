VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN flipped_row3 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 3220 4080 ) ;
ROW bit0 axtune_bit 0 0 FS DO 7 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - tap0 axtune_tap_1 + FIXED ( 0 0 ) FS ;
    - inverter axtune_einvn_1 + FIXED ( 460 0 ) FS ;
    - tap1 axtune_tap_1 + FIXED ( 2760 0 ) FS ;
END COMPONENTS
PINS 1 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + FIXED ( 400 1020 ) N ;
END PINS
NETS 1 ;
    - A ( PIN A ) ( inverter A ) + USE SIGNAL
      + ROUTED met3 ( 460 1020 0 ) ( 1610 * )
      NEW met2 ( 1610 1020 ) ( * 1530 )
      NEW met2 ( 1610 1020 ) M2M3_PR
      NEW met1 ( 1610 1530 ) M1M2_PR
      NEW li1 ( 1610 1530 ) L1M1_PR_MR ;
END NETS
END DESIGN
