VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ib_b5
  CLASS BLOCK ;
  FOREIGN trim_ib_b5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 31.610 BY 37.460 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 26.220 36.860 26.550 37.460 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 28.110 36.860 28.440 37.460 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 26.850 36.860 27.180 37.460 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 27.480 36.860 27.810 37.460 ;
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
      RECT 0.265 0.265 28.360 35.895 ;
    LAYER met1 ;
      RECT 0.220 0.220 28.405 35.980 ;
    LAYER met2 ;
      RECT 0.190 1.000 31.610 36.000 ;
    LAYER met3 ;
      RECT 1.255 0.975 31.590 36.860 ;
  END
END trim_ib_b5

END LIBRARY
