VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ia_b5
  CLASS BLOCK ;
  FOREIGN trim_ia_b5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 35.955 BY 40.805 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 32.455 40.205 32.785 40.805 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 30.565 40.205 30.895 40.805 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 31.195 40.205 31.525 40.805 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 31.825 40.205 32.155 40.805 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 33.085 40.205 33.415 40.805 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 33.715 40.205 34.045 40.805 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 34.345 40.205 34.675 40.805 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 34.975 40.205 35.305 40.805 ;
    END
  END B3
  PIN B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 35.605 40.205 35.935 40.805 ;
    END
  END B4
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 29.920 39.120 ;
    LAYER met1 ;
      RECT 0.165 0.165 29.965 39.165 ;
    LAYER met2 ;
      RECT 0.135 0.945 35.955 36.985 ;
    LAYER met3 ;
      RECT 30.565 0.920 35.935 40.205 ;
  END
END trim_ia_b5

END LIBRARY
