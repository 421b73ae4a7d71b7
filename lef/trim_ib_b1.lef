VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ib_b1
  CLASS BLOCK ;
  FOREIGN trim_ib_b1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 25.285 BY 24.685 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 22.415 24.085 22.745 24.685 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 24.305 24.085 24.635 24.685 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 23.045 24.085 23.375 24.685 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 23.675 24.085 24.005 24.685 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.850 24.085 2.180 24.685 ;
    END
  END B0
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 24.555 23.120 ;
    LAYER met1 ;
      RECT 0.165 0.165 24.600 23.205 ;
    LAYER met2 ;
      RECT 0.785 1.595 25.285 23.225 ;
    LAYER met3 ;
      RECT 1.850 1.570 25.265 24.085 ;
  END
END trim_ib_b1

END LIBRARY
