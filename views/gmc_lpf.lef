# gmc_lpf abstract, written by diequad.views.lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gmc_lpf
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN gmc_lpf 0 0 ;
  SIZE 183.420 BY 213.800 ;
  SYMMETRY X Y ;
  PIN IN_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 195.400 2.000 197.400 ;
    END
  END IN_P
  PIN IN_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 16.400 2.000 18.400 ;
    END
  END IN_N
  PIN OUT_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 181.420 110.100 183.420 111.100 ;
    END
  END OUT_P
  PIN OUT_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 181.420 99.220 183.420 100.220 ;
    END
  END OUT_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 0.000 183.420 3.000 ;
        RECT 0.000 3.000 6.000 210.800 ;
        RECT 180.420 3.000 183.420 210.800 ;
        RECT 0.000 210.800 183.420 213.800 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 183.420 2.000 ;
        RECT 0.000 2.000 2.000 211.800 ;
        RECT 181.420 2.000 183.420 211.800 ;
        RECT 0.000 211.800 183.420 213.800 ;
      LAYER Metal2 ;
        RECT 0.000 0.000 183.420 2.000 ;
        RECT 0.000 2.000 2.000 211.800 ;
        RECT 181.420 2.000 183.420 211.800 ;
        RECT 0.000 211.800 183.420 213.800 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.000 2.000 181.420 211.800 ;
    LAYER Metal2 ;
      RECT 2.000 2.000 181.420 211.800 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 183.420 213.800 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 183.420 99.220 ;
      RECT 0.000 99.220 181.420 111.100 ;
      RECT 181.420 100.220 183.420 110.100 ;
      RECT 0.000 111.100 183.420 213.800 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 183.420 16.400 ;
      RECT 2.000 16.400 183.420 197.400 ;
      RECT 0.000 18.400 2.000 195.400 ;
      RECT 0.000 197.400 183.420 213.800 ;
    LAYER TopMetal1 ;
      RECT 6.000 3.000 180.420 210.800 ;
    LAYER TopMetal2 ;
      RECT 0.000 0.000 183.420 213.800 ;
  END
END gmc_lpf

END LIBRARY
