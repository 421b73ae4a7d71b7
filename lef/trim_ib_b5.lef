VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ib_b5
  CLASS BLOCK ;
  FOREIGN trim_ib_b5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 36.605 BY 38.165 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 31.215 37.565 31.545 38.165 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 33.105 37.565 33.435 38.165 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 31.845 37.565 32.175 38.165 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 32.475 37.565 32.805 38.165 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.850 37.565 2.180 38.165 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.450 37.565 3.780 38.165 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.050 37.565 5.380 38.165 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.650 37.565 6.980 38.165 ;
    END
  END B3
  PIN B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 8.250 37.565 8.580 38.165 ;
    END
  END B4
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 33.355 36.600 ;
    LAYER met1 ;
      RECT 0.165 0.165 33.400 36.685 ;
    LAYER met2 ;
      RECT 0.785 1.595 36.605 36.705 ;
    LAYER met3 ;
      RECT 1.850 1.570 36.585 37.565 ;
  END
END trim_ib_b5

END LIBRARY
