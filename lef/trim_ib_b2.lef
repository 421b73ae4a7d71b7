VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ib_b2
  CLASS BLOCK ;
  FOREIGN trim_ib_b2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 20.920 BY 20.200 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 17.420 19.600 17.750 20.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 19.310 19.600 19.640 20.200 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 18.050 19.600 18.380 20.200 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 18.680 19.600 19.010 20.200 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.255 19.600 1.585 20.200 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.855 19.600 3.185 20.200 ;
    END
  END B1
  OBS
    LAYER li1 ;
      RECT 0.265 0.265 19.560 18.635 ;
    LAYER met1 ;
      RECT 0.220 0.220 19.605 18.720 ;
    LAYER met2 ;
      RECT 0.190 1.000 20.920 18.740 ;
    LAYER met3 ;
      RECT 1.255 0.975 20.900 19.600 ;
  END
END trim_ib_b2

END LIBRARY
