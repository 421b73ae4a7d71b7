VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ia_b1
  CLASS BLOCK ;
  FOREIGN trim_ia_b1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 15.835 BY 19.205 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 14.855 18.605 15.185 19.205 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 12.965 18.605 13.295 19.205 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 13.595 18.605 13.925 19.205 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 14.225 18.605 14.555 19.205 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 15.485 18.605 15.815 19.205 ;
    END
  END B0
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 12.320 17.520 ;
    LAYER met1 ;
      RECT 0.165 0.165 12.365 17.565 ;
    LAYER met2 ;
      RECT 0.135 0.945 15.835 13.705 ;
    LAYER met3 ;
      RECT 12.965 0.920 15.815 18.605 ;
  END
END trim_ia_b1

END LIBRARY
