VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ia_b1
  CLASS BLOCK ;
  FOREIGN trim_ia_b1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 15.835 BY 15.005 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 14.855 14.405 15.185 15.005 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 12.965 14.405 13.295 15.005 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 13.595 14.405 13.925 15.005 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 14.225 14.405 14.555 15.005 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 15.485 14.405 15.815 15.005 ;
    END
  END B0
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 12.320 13.320 ;
    LAYER met1 ;
      RECT 0.165 0.165 12.365 13.365 ;
    LAYER met2 ;
      RECT 0.135 0.945 15.835 10.905 ;
    LAYER met3 ;
      RECT 12.965 0.920 15.815 14.405 ;
  END
END trim_ia_b1

END LIBRARY
