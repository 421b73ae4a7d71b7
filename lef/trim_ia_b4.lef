VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ia_b4
  CLASS BLOCK ;
  FOREIGN trim_ia_b4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 26.525 BY 40.805 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 23.655 40.205 23.985 40.805 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 21.765 40.205 22.095 40.805 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 22.395 40.205 22.725 40.805 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 23.025 40.205 23.355 40.805 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 24.285 40.205 24.615 40.805 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 24.915 40.205 25.245 40.805 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 25.545 40.205 25.875 40.805 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 26.175 40.205 26.505 40.805 ;
    END
  END B3
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 21.120 39.120 ;
    LAYER met1 ;
      RECT 0.165 0.165 21.165 39.165 ;
    LAYER met2 ;
      RECT 0.135 0.945 26.525 36.565 ;
    LAYER met3 ;
      RECT 21.765 0.920 26.505 40.205 ;
  END
END trim_ia_b4

END LIBRARY
