VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ib_b2
  CLASS BLOCK ;
  FOREIGN trim_ib_b2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 17.115 BY 35.905 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 13.615 35.305 13.945 35.905 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 15.505 35.305 15.835 35.905 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 14.245 35.305 14.575 35.905 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 14.875 35.305 15.205 35.905 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.850 35.305 2.180 35.905 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.450 35.305 3.780 35.905 ;
    END
  END B1
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 15.755 34.340 ;
    LAYER met1 ;
      RECT 0.165 0.165 15.800 34.425 ;
    LAYER met2 ;
      RECT 0.785 1.595 17.115 34.445 ;
    LAYER met3 ;
      RECT 1.850 1.570 17.095 35.305 ;
  END
END trim_ib_b2

END LIBRARY
