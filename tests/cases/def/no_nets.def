VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN no_nets ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4600 4080 ) ;
ROW bit0 axtune_bit 0 0 N DO 10 BY 1 STEP 460 0 ;
SPECIALNETS 1 ;
    - VGND ( PIN VGND ) ( * VGND ) + USE GROUND
      + ROUTED met1 0 + SHAPE STRIPE ( 4370 0 ) M1M2_PR
      NEW met2 260 + SHAPE STRIPE ( 4370 0 ) ( 4370 4080 ) ;
END SPECIALNETS
END DESIGN
