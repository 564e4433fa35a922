VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN unknown_token ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4600 4080 ) ;
ROW bit0 axtune_bit 0 0 N DO 10 BY 1 STEP 460 0 ;
NETS 1 ;
    - A ( PIN A ) ( mux2 A0 ) + USE SIGNAL
      + ROUTED met3 ( 460 1700 0 ) ( 1610 * )
      NEW met2 ( 1610 1360 ) 0 ( * 1700 )
      NEW met2 ( 1610 1700 ) M2M3_PR
      NEW met1 ( 1610 1360 ) M1M2_PR ;
END NETS
END DESIGN
