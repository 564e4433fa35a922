MACRO axtune_case
  CLASS CORE ;
  SIZE 4.140 BY 4.080 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 1.065 2.185 1.235 2.515 ;
    END
  END A
  OBS
      LAYER li1 ;
        RECT 0.195 0.345 0.365 3.745 ;
