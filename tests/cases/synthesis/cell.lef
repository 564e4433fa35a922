MACRO axtune_case
  CLASS CORE ;
  SIZE 4.140 BY 4.080 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 1.065 2.185 1.235 2.515 ;
    END
  END A
END axtune_case
END LIBRARY
