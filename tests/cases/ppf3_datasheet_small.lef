# Small ppf3 abstract for the datasheet tests: 100 um by 80 um
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ppf3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ppf3 0 0 ;
  SIZE 100.000 BY 80.000 ;
  SYMMETRY X Y ;
  PIN IN_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.000 2.000 52.000 ;
    END
  END IN_P
  PIN IN_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 30.000 2.000 32.000 ;
    END
  END IN_N
  PIN I_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 98.000 60.000 100.000 62.000 ;
    END
  END I_P
  PIN I_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 98.000 40.000 100.000 42.000 ;
    END
  END I_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        POLYGON 70.000 78.000 72.000 78.000 72.000 80.000 70.000 80.000 ;
    END
  END Q_P
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 40.000 40.000 42.000 42.000 ;
    END
  END Q_N
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 100.000 3.000 ;
      LAYER Metal2 ;
        RECT 10.000 0.000 13.000 80.000 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 3.000 100.000 80.000 ;
    LAYER Metal2 ;
      RECT 13.000 0.000 100.000 80.000 ;
  END
END ppf3

END LIBRARY
