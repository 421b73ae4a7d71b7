VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ib_b3
  CLASS BLOCK ;
  FOREIGN trim_ib_b3 0 0 ;
  ORIGIN 0 0 ;
  SIZE 22.145 BY 36.325 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 18.015 35.725 18.345 36.325 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 19.905 35.725 20.235 36.325 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 18.645 35.725 18.975 36.325 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 19.275 35.725 19.605 36.325 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.850 35.725 2.180 36.325 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.450 35.725 3.780 36.325 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.050 35.725 5.380 36.325 ;
    END
  END B2
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 20.155 34.760 ;
    LAYER met1 ;
      RECT 0.165 0.165 20.200 34.845 ;
    LAYER met2 ;
      RECT 0.785 1.595 22.145 34.865 ;
    LAYER met3 ;
      RECT 1.850 1.570 22.125 35.725 ;
  END
END trim_ib_b3

END LIBRARY
