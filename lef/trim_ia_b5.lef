VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ia_b5
  CLASS BLOCK ;
  FOREIGN trim_ia_b5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 35.955 BY 51.605 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 32.455 51.005 32.785 51.605 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 30.565 51.005 30.895 51.605 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 31.195 51.005 31.525 51.605 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 31.825 51.005 32.155 51.605 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 33.085 51.005 33.415 51.605 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 33.715 51.005 34.045 51.605 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 34.345 51.005 34.675 51.605 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 34.975 51.005 35.305 51.605 ;
    END
  END B3
  PIN B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 35.605 51.005 35.935 51.605 ;
    END
  END B4
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 29.920 49.920 ;
    LAYER met1 ;
      RECT 0.165 0.165 29.965 49.965 ;
    LAYER met2 ;
      RECT 0.135 0.945 35.955 47.785 ;
    LAYER met3 ;
      RECT 30.565 0.920 35.935 51.005 ;
  END
END trim_ia_b5

END LIBRARY
