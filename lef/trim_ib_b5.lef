VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ib_b5
  CLASS BLOCK ;
  FOREIGN trim_ib_b5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 36.605 BY 47.965 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 31.215 47.365 31.545 47.965 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 33.105 47.365 33.435 47.965 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 31.845 47.365 32.175 47.965 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 32.475 47.365 32.805 47.965 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.850 47.365 2.180 47.965 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.450 47.365 3.780 47.965 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.050 47.365 5.380 47.965 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.650 47.365 6.980 47.965 ;
    END
  END B3
  PIN B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 8.250 47.365 8.580 47.965 ;
    END
  END B4
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 33.355 46.400 ;
    LAYER met1 ;
      RECT 0.165 0.165 33.400 46.485 ;
    LAYER met2 ;
      RECT 0.785 1.595 36.605 46.505 ;
    LAYER met3 ;
      RECT 1.850 1.570 36.585 47.365 ;
  END
END trim_ib_b5

END LIBRARY
