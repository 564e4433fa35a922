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
SPECIALNETS 2 ;
    - S ( PIN S ) + USE SIGNAL
      + ROUTED met3 300 + SHAPE STRIPE ( 2380 1020 ) ( 3370 1020 )
      NEW met2 0 + SHAPE STRIPE ( 2530 1020 ) M2M3_PR
      NEW met2 0 + SHAPE STRIPE ( 3220 1020 ) M2M3_PR
      NEW met1 0 + SHAPE STRIPE ( 3220 1030 ) M1M2_PR
      NEW li1 0 + SHAPE STRIPE ( 3220 1030 ) L1M1_PR
      NEW met2 140 + SHAPE STRIPE ( 2530 0 ) ( 2530 4080 ) ;
    - VGND ( PIN VGND ) ( * VGND ) + USE GROUND
      + ROUTED met1 0 + SHAPE STRIPE ( 4370 4080 ) M1M2_PR
      NEW met1 0 + SHAPE STRIPE ( 4370 0 ) M1M2_PR
      NEW met2 260 + SHAPE STRIPE ( 4370 0 ) ( 4370 4080 ) ;
NETS 4 ;
    - A ( PIN A ) ( mux2 A0 ) + USE SIGNAL
      + ROUTED met3 ( 460 1700 0 ) ( 1610 * )
      NEW met2 ( 1610 1360 ) ( * 1700 )
      NEW met2 ( 1610 1700 ) M2M3_PR
      NEW met1 ( 1610 1360 ) M1M2_PR
      NEW met2 ( 1610 1360 ) RECT ( -70 -200 70 0 )
      NEW li1 ( 1610 1360 ) L1M1_PR_MR ;
    - S ( PIN S ) ( mux2 S ) + USE SIGNAL ;
    - Z ( PIN Z ) ( inverter Z ) + USE SIGNAL
      + ROUTED met3 ( 3450 2380 ) ( 4140 * 70 )
      NEW met2 ( 3450 2380 ) ( * 3060 )
      NEW met2 ( 3450 2380 ) M2M3_PR
      NEW met1 ( 3450 3060 ) M1M2_PR
      NEW li1 ( 3450 3060 ) L1M1_PR ;
    - picked ( mux2 X ) ( inverter A ) + USE SIGNAL
      + ROUTED met2 ( 1150 680 ) ( * 2720 ) ( 2070 * )
      NEW met1 ( 1150 680 ) M1M2_PR
      NEW met1 ( 2070 2720 ) M1M2_PR ;
END NETS
END DESIGN
