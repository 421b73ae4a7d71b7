VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ib_b3
  CLASS BLOCK ;
  FOREIGN trim_ib_b3 0 0 ;
  ORIGIN 0 0 ;
  SIZE 21.550 BY 28.620 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 17.420 28.020 17.750 28.620 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 19.310 28.020 19.640 28.620 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 18.050 28.020 18.380 28.620 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 18.680 28.020 19.010 28.620 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.255 28.020 1.585 28.620 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.855 28.020 3.185 28.620 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.455 28.020 4.785 28.620 ;
    END
  END B2
  OBS
    LAYER li1 ;
      RECT 0.265 0.265 19.560 27.055 ;
    LAYER met1 ;
      RECT 0.220 0.220 19.605 27.140 ;
    LAYER met2 ;
      RECT 0.190 1.000 21.550 27.160 ;
    LAYER met3 ;
      RECT 1.255 0.975 21.530 28.020 ;
  END
END trim_ib_b3

END LIBRARY
