VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ib_b4
  CLASS BLOCK ;
  FOREIGN trim_ib_b4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 31.575 BY 36.745 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 26.815 36.145 27.145 36.745 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 28.705 36.145 29.035 36.745 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 27.445 36.145 27.775 36.745 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 28.075 36.145 28.405 36.745 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.850 36.145 2.180 36.745 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.450 36.145 3.780 36.745 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.050 36.145 5.380 36.745 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.650 36.145 6.980 36.745 ;
    END
  END B3
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 28.955 35.180 ;
    LAYER met1 ;
      RECT 0.165 0.165 29.000 35.265 ;
    LAYER met2 ;
      RECT 0.785 1.595 31.575 35.285 ;
    LAYER met3 ;
      RECT 1.850 1.570 31.555 36.145 ;
  END
END trim_ib_b4

END LIBRARY
