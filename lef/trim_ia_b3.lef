VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ia_b3
  CLASS BLOCK ;
  FOREIGN trim_ia_b3 0 0 ;
  ORIGIN 0 0 ;
  SIZE 25.895 BY 30.005 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 23.655 29.405 23.985 30.005 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 21.765 29.405 22.095 30.005 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 22.395 29.405 22.725 30.005 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 23.025 29.405 23.355 30.005 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 24.285 29.405 24.615 30.005 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 24.915 29.405 25.245 30.005 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 25.545 29.405 25.875 30.005 ;
    END
  END B2
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 21.120 28.320 ;
    LAYER met1 ;
      RECT 0.165 0.165 21.165 28.365 ;
    LAYER met2 ;
      RECT 0.135 0.945 25.895 25.345 ;
    LAYER met3 ;
      RECT 21.765 0.920 25.875 29.405 ;
  END
END trim_ia_b3

END LIBRARY
