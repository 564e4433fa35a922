VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO axtune_case_first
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
        RECT 0.605 1.955 0.775 2.120 ;
    END
  END P
  PIN Q
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.955 1.695 2.125 ;
    END
  END Q
END axtune_case_first
MACRO axtune_case_last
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
        RECT 0.605 1.955 0.775 2.125 ;
    END
  END P
  PIN Q
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.955 1.695 2.120 ;
    END
  END Q
END axtune_case_last
END LIBRARY
