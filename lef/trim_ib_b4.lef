VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trim_ib_b4
  CLASS BLOCK ;
  FOREIGN trim_ib_b4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 26.580 BY 29.040 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 21.820 28.440 22.150 29.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 23.710 28.440 24.040 29.040 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 22.450 28.440 22.780 29.040 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 23.080 28.440 23.410 29.040 ;
    END
  END IOUT
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.255 28.440 1.585 29.040 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.855 28.440 3.185 29.040 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.455 28.440 4.785 29.040 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.055 28.440 6.385 29.040 ;
    END
  END B3
  OBS
    LAYER li1 ;
      RECT 0.265 0.265 23.960 27.475 ;
    LAYER met1 ;
      RECT 0.220 0.220 24.005 27.560 ;
    LAYER met2 ;
      RECT 0.190 1.000 26.580 27.580 ;
    LAYER met3 ;
      RECT 1.255 0.975 26.560 28.440 ;
  END
END trim_ib_b4

END LIBRARY
