VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ib_b4
  CLASS BLOCK ;
  FOREIGN trim_ib_b4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 35.975 BY 29.745 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 31.215 29.145 31.545 29.745 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 33.105 29.145 33.435 29.745 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 31.845 29.145 32.175 29.745 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 32.475 29.145 32.805 29.745 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.850 29.145 2.180 29.745 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.450 29.145 3.780 29.745 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.050 29.145 5.380 29.745 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.650 29.145 6.980 29.745 ;
    END
  END B3
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 33.355 28.180 ;
    LAYER met1 ;
      RECT 0.165 0.165 33.400 28.265 ;
    LAYER met2 ;
      RECT 0.785 1.595 35.975 28.285 ;
    LAYER met3 ;
      RECT 1.850 1.570 35.955 29.145 ;
  END
END trim_ib_b4

END LIBRARY
