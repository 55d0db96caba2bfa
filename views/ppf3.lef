# ppf3 abstract, written by diequad.views.lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ppf3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ppf3 0 0 ;
  SIZE 155.970 BY 86.100 ;
  SYMMETRY X Y ;
  PIN IN_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 11.125 0.000 14.125 2.000 ;
    END
  END IN_P
  PIN IN_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 50.975 84.100 53.975 86.100 ;
    END
  END IN_N
  PIN I_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 125.255 84.100 127.255 86.100 ;
    END
  END I_P
  PIN I_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 148.820 0.000 150.820 2.000 ;
    END
  END I_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 125.255 0.000 127.255 2.000 ;
    END
  END Q_P
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 148.820 84.100 150.820 86.100 ;
    END
  END Q_N
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 155.970 1.500 ;
        RECT 0.000 1.500 1.500 84.600 ;
        RECT 154.470 1.500 155.970 84.600 ;
        RECT 0.000 84.600 155.970 86.100 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.500 1.500 154.470 84.600 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 155.970 86.100 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 155.970 86.100 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 155.970 86.100 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 11.125 2.000 ;
      RECT 14.125 0.000 53.975 84.100 ;
      RECT 53.975 0.000 155.970 86.100 ;
      RECT 0.000 2.000 14.125 84.100 ;
      RECT 0.000 84.100 50.975 86.100 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 155.970 86.100 ;
    LAYER TopMetal2 ;
      RECT 0.000 0.000 125.255 2.000 ;
      RECT 127.255 0.000 148.820 2.000 ;
      RECT 150.820 0.000 155.970 86.100 ;
      RECT 0.000 2.000 150.820 84.100 ;
      RECT 0.000 84.100 125.255 86.100 ;
      RECT 127.255 84.100 148.820 86.100 ;
  END
END ppf3

END LIBRARY
