VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ib_b1
  CLASS BLOCK ;
  FOREIGN trim_ib_b1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 25.285 BY 20.485 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 22.415 19.885 22.745 20.485 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 24.305 19.885 24.635 20.485 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 23.045 19.885 23.375 20.485 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 23.675 19.885 24.005 20.485 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.850 19.885 2.180 20.485 ;
    END
  END B0
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 24.555 18.920 ;
    LAYER met1 ;
      RECT 0.165 0.165 24.600 19.005 ;
    LAYER met2 ;
      RECT 0.785 1.595 25.285 19.025 ;
    LAYER met3 ;
      RECT 1.850 1.570 25.265 19.885 ;
  END
END trim_ib_b1

END LIBRARY
