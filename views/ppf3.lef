# ppf3 abstract, written by diequad.views.lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ppf3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ppf3 0 0 ;
  SIZE 152.780 BY 85.180 ;
  SYMMETRY X Y ;
  PIN IN_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 10.920 0.000 13.920 2.000 ;
    END
  END IN_P
  PIN IN_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 50.260 83.180 53.260 85.180 ;
    END
  END IN_N
  PIN I_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 122.655 83.180 124.655 85.180 ;
    END
  END I_P
  PIN I_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 145.630 0.000 147.630 2.000 ;
    END
  END I_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 122.655 0.000 124.655 2.000 ;
    END
  END Q_P
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 145.630 83.180 147.630 85.180 ;
    END
  END Q_N
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 152.780 1.500 ;
        RECT 0.000 1.500 1.500 83.680 ;
        RECT 151.280 1.500 152.780 83.680 ;
        RECT 0.000 83.680 152.780 85.180 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.500 1.500 151.280 83.680 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 152.780 85.180 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 152.780 85.180 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 152.780 85.180 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 10.920 2.000 ;
      RECT 13.920 0.000 53.260 83.180 ;
      RECT 53.260 0.000 152.780 85.180 ;
      RECT 0.000 2.000 13.920 83.180 ;
      RECT 0.000 83.180 50.260 85.180 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 152.780 85.180 ;
    LAYER TopMetal2 ;
      RECT 0.000 0.000 122.655 2.000 ;
      RECT 124.655 0.000 145.630 2.000 ;
      RECT 147.630 0.000 152.780 85.180 ;
      RECT 0.000 2.000 147.630 83.180 ;
      RECT 0.000 83.180 122.655 85.180 ;
      RECT 124.655 83.180 145.630 85.180 ;
  END
END ppf3

END LIBRARY
