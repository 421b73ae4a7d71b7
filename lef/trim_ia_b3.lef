VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ia_b3
  CLASS BLOCK ;
  FOREIGN trim_ia_b3 0 0 ;
  ORIGIN 0 0 ;
  SIZE 21.495 BY 23.005 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 19.255 22.405 19.585 23.005 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 17.365 22.405 17.695 23.005 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 17.995 22.405 18.325 23.005 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 18.625 22.405 18.955 23.005 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 19.885 22.405 20.215 23.005 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 20.515 22.405 20.845 23.005 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 21.145 22.405 21.475 23.005 ;
    END
  END B2
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 16.720 21.320 ;
    LAYER met1 ;
      RECT 0.165 0.165 16.765 21.365 ;
    LAYER met2 ;
      RECT 0.135 0.945 21.495 19.745 ;
    LAYER met3 ;
      RECT 17.365 0.920 21.475 22.405 ;
  END
END trim_ia_b3

END LIBRARY
