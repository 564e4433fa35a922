VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tracks ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 5520 8160 ) ;
ROW bit0 axtune_bit 0 0 N DO 12 BY 1 STEP 460 0 ;
ROW bit1 axtune_bit 0 4080 FS DO 12 BY 1 STEP 460 0 ;
NETS 6 ;
    - P ( PIN P ) ( inverter P ) + USE SIGNAL
      + ROUTED met3 ( 460 1020 0 ) ( 2760 * )
      NEW met3 ( 2760 1020 ) M2M3_PR ;
    - Q ( mux2 Q ) ( inverter Q ) + USE SIGNAL
      + ROUTED met3 ( 1610 3060 ) ( 4370 * )
      NEW met2 ( 1610 3060 ) M2M3_PR
      NEW met2 ( 4370 3060 ) M2M3_PR ;
    - R ( PIN R ) ( mux2 R ) + USE SIGNAL
      + ROUTED met3 ( 460 1700 0 ) ( 2755 * )
      NEW met2 ( 2755 1700 ) M2M3_PR ;
    - T ( mux2 T ) ( inverter T ) + USE SIGNAL
      + ROUTED met3 ( 1150 7140 ) ( 2760 * )
      NEW met2 ( 1150 7140 ) M2M3_PR ;
    - U ( mux2 U ) ( inverter U ) + USE SIGNAL
      + ROUTED met3 ( 2760 7140 ) ( 5060 * )
      NEW met2 ( 5060 7140 ) M2M3_PR ;
    - V ( mux2 V ) ( inverter V ) + USE SIGNAL
      + ROUTED met2 ( 460 5780 ) ( 4370 * ) ;
END NETS
END DESIGN
