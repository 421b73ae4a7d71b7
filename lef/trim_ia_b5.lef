VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ia_b5
  CLASS BLOCK ;
  FOREIGN trim_ia_b5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 35.955 BY 31.005 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 32.455 30.405 32.785 31.005 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 30.565 30.405 30.895 31.005 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 31.195 30.405 31.525 31.005 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 31.825 30.405 32.155 31.005 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 33.085 30.405 33.415 31.005 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 33.715 30.405 34.045 31.005 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 34.345 30.405 34.675 31.005 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 34.975 30.405 35.305 31.005 ;
    END
  END B3
  PIN B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 35.605 30.405 35.935 31.005 ;
    END
  END B4
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 29.920 29.320 ;
    LAYER met1 ;
      RECT 0.165 0.165 29.965 29.365 ;
    LAYER met2 ;
      RECT 0.135 0.945 35.955 28.585 ;
    LAYER met3 ;
      RECT 30.565 0.920 35.935 30.405 ;
  END
END trim_ia_b5

END LIBRARY
