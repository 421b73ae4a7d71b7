VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ia_b1
  CLASS BLOCK ;
  FOREIGN trim_ia_b1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 24.635 BY 19.205 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 23.655 18.605 23.985 19.205 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 21.765 18.605 22.095 19.205 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 22.395 18.605 22.725 19.205 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 23.025 18.605 23.355 19.205 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 24.285 18.605 24.615 19.205 ;
    END
  END B0
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 21.120 17.520 ;
    LAYER met1 ;
      RECT 0.165 0.165 21.165 17.565 ;
    LAYER met2 ;
      RECT 0.135 0.945 24.635 13.705 ;
    LAYER met3 ;
      RECT 21.765 0.920 24.615 18.605 ;
  END
END trim_ia_b1

END LIBRARY
