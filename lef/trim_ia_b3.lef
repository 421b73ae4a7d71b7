VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ia_b3
  CLASS BLOCK ;
  FOREIGN trim_ia_b3 0 0 ;
  ORIGIN 0 0 ;
  SIZE 21.495 BY 30.005 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 19.255 29.405 19.585 30.005 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 17.365 29.405 17.695 30.005 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 17.995 29.405 18.325 30.005 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 18.625 29.405 18.955 30.005 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 19.885 29.405 20.215 30.005 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 20.515 29.405 20.845 30.005 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 21.145 29.405 21.475 30.005 ;
    END
  END B2
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 16.720 28.320 ;
    LAYER met1 ;
      RECT 0.165 0.165 16.765 28.365 ;
    LAYER met2 ;
      RECT 0.135 0.945 21.495 25.345 ;
    LAYER met3 ;
      RECT 17.365 0.920 21.475 29.405 ;
  END
END trim_ia_b3

END LIBRARY
