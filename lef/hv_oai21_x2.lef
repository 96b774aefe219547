VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_oai21_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_oai21_x2 0 0 ;
  SIZE 6.720 BY 5.040 ;
  SYMMETRY X Y ;
  SITE HvSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.880 1.600 3.760 1.760 ;
        RECT 3.760 1.600 3.920 3.070 ;
        RECT 0.880 1.760 1.040 3.070 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.790 2.020 3.010 2.180 ;
        RECT 1.840 2.180 2.000 3.070 ;
        RECT 2.800 2.180 2.960 3.070 ;
    END
  END A2
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.670 2.020 5.890 2.180 ;
        RECT 4.720 2.180 4.880 3.070 ;
        RECT 5.680 2.180 5.840 3.070 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.240 1.590 5.410 1.750 ;
        RECT 4.240 1.750 4.400 3.290 ;
        RECT 0.350 3.290 6.370 3.450 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.890 6.720 5.190 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 6.720 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.280 0.150 3.440 0.390 ;
      RECT 1.310 0.390 3.490 0.550 ;
      RECT 4.190 0.390 6.370 0.550 ;
      RECT 4.240 0.550 4.400 0.920 ;
      RECT 0.350 0.760 4.240 0.920 ;
      RECT 1.310 3.700 3.490 3.860 ;
      RECT 2.320 4.440 2.480 4.890 ;
      RECT 5.200 4.440 5.360 4.890 ;
  END
END hv_oai21_x2

END LIBRARY
