VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ia_b2
  CLASS BLOCK ;
  FOREIGN trim_ia_b2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 16.465 BY 30.005 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 14.855 29.405 15.185 30.005 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 12.965 29.405 13.295 30.005 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 13.595 29.405 13.925 30.005 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 14.225 29.405 14.555 30.005 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 15.485 29.405 15.815 30.005 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 16.115 29.405 16.445 30.005 ;
    END
  END B1
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 12.320 28.320 ;
    LAYER met1 ;
      RECT 0.165 0.165 12.365 28.365 ;
    LAYER met2 ;
      RECT 0.135 0.945 16.465 24.925 ;
    LAYER met3 ;
      RECT 12.965 0.920 16.445 29.405 ;
  END
END trim_ia_b2

END LIBRARY
