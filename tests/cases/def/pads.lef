VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO axtune_case_pads
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE axtune_bit ;
  PIN ON_TRACK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.955 0.775 2.125 ;
    END
  END ON_TRACK
  PIN WIDE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.700 1.300 0.870 ;
    END
  END WIDE
  PIN NARROW
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.610 2.500 0.775 2.670 ;
    END
  END NARROW
  PIN BETWEEN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.800 2.900 1.100 3.300 ;
    END
  END BETWEEN
  PIN LOW
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.200 0.775 1.365 ;
    END
  END LOW
  PIN SECOND
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.800 0.300 1.100 0.600 ;
        RECT 1.065 3.700 1.235 3.870 ;
    END
  END SECOND
  PIN METAL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.100 1.500 0.400 1.700 ;
    END
  END METAL
  OBS
    LAYER li1 ;
      RECT 1.200 1.500 1.380 2.500 ;
  END
END axtune_case_pads
END LIBRARY
