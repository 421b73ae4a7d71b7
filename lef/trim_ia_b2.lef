VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ia_b2
  CLASS BLOCK ;
  FOREIGN trim_ia_b2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 20.865 BY 19.205 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 19.255 18.605 19.585 19.205 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 17.365 18.605 17.695 19.205 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 17.995 18.605 18.325 19.205 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 18.625 18.605 18.955 19.205 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 19.885 18.605 20.215 19.205 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 20.515 18.605 20.845 19.205 ;
    END
  END B1
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 16.720 17.520 ;
    LAYER met1 ;
      RECT 0.165 0.165 16.765 17.565 ;
    LAYER met2 ;
      RECT 0.135 0.945 20.865 14.125 ;
    LAYER met3 ;
      RECT 17.365 0.920 20.845 18.605 ;
  END
END trim_ia_b2

END LIBRARY
