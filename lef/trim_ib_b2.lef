VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ib_b2
  CLASS BLOCK ;
  FOREIGN trim_ib_b2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 16.520 BY 20.200 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 13.020 19.600 13.350 20.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 14.910 19.600 15.240 20.200 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 13.650 19.600 13.980 20.200 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 14.280 19.600 14.610 20.200 ;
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
      RECT 0.265 0.265 15.160 18.635 ;
    LAYER met1 ;
      RECT 0.220 0.220 15.205 18.720 ;
    LAYER met2 ;
      RECT 0.190 1.000 16.520 18.740 ;
    LAYER met3 ;
      RECT 1.255 0.975 16.500 19.600 ;
  END
END trim_ib_b2

END LIBRARY
