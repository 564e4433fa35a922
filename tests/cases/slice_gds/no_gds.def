VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN row3 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 5060 4080 ) ;
ROW bit0 axtune_bit 0 0 N DO 11 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - tap0 axtune_tap_1 + FIXED ( 0 0 ) N ;
    - mux axtune_mux2_1 + FIXED ( 460 0 ) N ;
    - tap1 axtune_tap_1 + FIXED ( 4600 0 ) N ;
END COMPONENTS
PINS 1 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + FIXED ( 400 3060 ) N ;
END PINS
NETS 1 ;
    - A ( PIN A ) ( mux A0 ) + USE SIGNAL
      + ROUTED met3 ( 460 3060 0 ) ( 1610 * )
      NEW met2 ( 1610 2720 ) ( * 3060 )
      NEW met2 ( 1610 3060 ) M2M3_PR
      NEW met1 ( 1610 2720 ) M1M2_PR
      NEW li1 ( 1610 2720 ) L1M1_PR_MR ;
END NETS
END DESIGN
