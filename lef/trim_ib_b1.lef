VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ib_b1
  CLASS BLOCK ;
  FOREIGN trim_ib_b1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 15.890 BY 19.780 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 13.020 19.180 13.350 19.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 14.910 19.180 15.240 19.780 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 13.650 19.180 13.980 19.780 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 14.280 19.180 14.610 19.780 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.255 19.180 1.585 19.780 ;
    END
  END B0
  OBS
    LAYER li1 ;
      RECT 0.265 0.265 15.160 18.215 ;
    LAYER met1 ;
      RECT 0.220 0.220 15.205 18.300 ;
    LAYER met2 ;
      RECT 0.190 1.000 15.890 18.320 ;
    LAYER met3 ;
      RECT 1.255 0.975 15.870 19.180 ;
  END
END trim_ib_b1

END LIBRARY
