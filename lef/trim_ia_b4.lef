VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ia_b4
  CLASS BLOCK ;
  FOREIGN trim_ia_b4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 26.525 BY 23.005 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 23.655 22.405 23.985 23.005 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 21.765 22.405 22.095 23.005 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 22.395 22.405 22.725 23.005 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 23.025 22.405 23.355 23.005 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 24.285 22.405 24.615 23.005 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 24.915 22.405 25.245 23.005 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 25.545 22.405 25.875 23.005 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 26.175 22.405 26.505 23.005 ;
    END
  END B3
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 21.120 21.320 ;
    LAYER met1 ;
      RECT 0.165 0.165 21.165 21.365 ;
    LAYER met2 ;
      RECT 0.135 0.945 26.525 20.165 ;
    LAYER met3 ;
      RECT 21.765 0.920 26.505 22.405 ;
  END
END trim_ia_b4

END LIBRARY
