VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_inv_x1 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE HvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 1.970 1.090 2.230 ;
        RECT 0.880 2.230 1.040 2.810 ;
        RECT 0.830 2.810 1.090 3.070 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.350 1.540 0.610 1.800 ;
        RECT 0.400 1.800 0.560 3.240 ;
        RECT 0.350 3.240 0.610 3.500 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.890 1.920 5.190 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.920 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.360 0.150 1.520 0.340 ;
      RECT 1.310 0.340 1.570 0.600 ;
      RECT 1.310 4.440 1.570 4.700 ;
      RECT 1.360 4.700 1.520 4.890 ;
  END
END hv_inv_x1

END LIBRARY
