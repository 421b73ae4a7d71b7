VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ia_b4
  CLASS BLOCK ;
  FOREIGN trim_ia_b4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 30.925 BY 30.005 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 28.055 29.405 28.385 30.005 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 26.165 29.405 26.495 30.005 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 26.795 29.405 27.125 30.005 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 27.425 29.405 27.755 30.005 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 28.685 29.405 29.015 30.005 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 29.315 29.405 29.645 30.005 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 29.945 29.405 30.275 30.005 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 30.575 29.405 30.905 30.005 ;
    END
  END B3
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 25.520 28.320 ;
    LAYER met1 ;
      RECT 0.165 0.165 25.565 28.365 ;
    LAYER met2 ;
      RECT 0.135 0.945 30.925 25.765 ;
    LAYER met3 ;
      RECT 26.165 0.920 30.905 29.405 ;
  END
END trim_ia_b4

END LIBRARY
