VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN branches ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4600 12240 ) ;
ROW bit0 axtune_bit 0 0 N DO 10 BY 1 STEP 460 0 ;
ROW bit1 axtune_bit 0 4080 FS DO 10 BY 1 STEP 460 0 ;
ROW bit2 axtune_bit 0 8160 N DO 10 BY 1 STEP 460 0 ;
SPECIALNETS 1 ;
    - S0 ( PIN S0 ) + USE SIGNAL
      + ROUTED met3 300 + SHAPE STRIPE ( 2380 1020 ) ( 3370 1020 )
      NEW met2 0 + SHAPE STRIPE ( 2530 1020 ) M2M3_PR
      NEW met2 0 + SHAPE STRIPE ( 3220 1020 ) M2M3_PR
      NEW met3 300 + SHAPE STRIPE ( 3070 7140 ) ( 3370 7140 )
      NEW met2 0 + SHAPE STRIPE ( 3220 7140 ) M2M3_PR
      NEW met3 300 + SHAPE STRIPE ( 2380 9180 ) ( 3370 9180 )
      NEW met2 0 + SHAPE STRIPE ( 2530 9180 ) M2M3_PR
      NEW met2 0 + SHAPE STRIPE ( 3220 9180 ) M2M3_PR
      NEW met2 140 + SHAPE STRIPE ( 2530 0 ) ( 2530 12240 ) ;
END SPECIALNETS
NETS 2 ;
    - A ( PIN A ) ( mux2 A0 ) + USE SIGNAL
      + ROUTED met3 ( 460 5780 0 ) ( 3910 * )
      NEW met2 ( 3910 5780 ) M2M3_PR ;
    - S0 ( PIN S0 ) ( bit0_mux2 S ) ( bit1_mux2 S ) ( bit2_mux2 S ) + USE SIGNAL ;
END NETS
END DESIGN
