VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO axtune_case_cut
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE axtune_bit ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.9