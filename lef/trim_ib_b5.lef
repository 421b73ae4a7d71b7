VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ib_b5
  CLASS BLOCK ;
  FOREIGN trim_ib_b5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 36.010 BY 37.460 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 30.620 36.860 30.950 37.460 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 32.510 36.860 32.840 37.460 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 31.250 36.860 31.580 37.460 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 31.880 36.860 32.210 37.460 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.255 36.860 1.585 37.460 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.855 36.860 3.185 37.460 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.455 36.860 4.785 37.460 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.055 36.860 6.385 37.460 ;
    END
  END B3
  PIN B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 7.655 36.860 7.985 37.460 ;
    END
  END B4
  OBS
    LAYER li1 ;
      RECT 0.265 0.265 32.760 35.895 ;
    LAYER met1 ;
      RECT 0.220 0.220 32.805 35.980 ;
    LAYER met2 ;
      RECT 0.190 1.000 36.010 36.000 ;
    LAYER met3 ;
      RECT 1.255 0.975 35.990 36.860 ;
  END
END trim_ib_b5

END LIBRARY
