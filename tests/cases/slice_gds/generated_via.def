VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN row3 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 3220 4080 ) ;
ROW bit0 axtune_bit 0 0 N DO 7 BY 1 STEP 460 0 ;
VIAS 1 ;
    - via2_800x480 + VIARULE M2M3_PR + CUTSIZE 200 200 + LAYERS met2 via2 met3 + CUTSPACING 200 200 + ENCLOSURE 40 140 100 65 + ROWCOL 1 2 ;
END VIAS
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
    - A ( PIN A ) ( inverter A ) + USE SIGNAL
      + ROUTED met3 ( 460 3060 0 ) ( 1610 * )
      NEW met2 ( 1610 2550 ) ( * 3060 )
      NEW met2 ( 1610 3060 ) via2_800x480
      NEW met1 ( 1610 2550 ) M1M2_PR
      NEW li1 ( 1610 2550 ) L1M1_PR_MR ;
END NETS
END DESIGN
