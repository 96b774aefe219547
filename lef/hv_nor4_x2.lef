VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_nor4_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_nor4_x2 0 0 ;
  SIZE 8.640 BY 5.040 ;
  SYMMETRY X Y ;
  SITE HvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.880 1.970 1.040 3.280 ;
        RECT 7.600 1.970 7.760 3.440 ;
        RECT 0.880 3.280 7.600 3.440 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 1.180 6.640 1.340 ;
        RECT 6.640 1.180 6.800 3.070 ;
        RECT 1.840 1.340 2.000 3.070 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.800 1.600 5.680 1.760 ;
        RECT 5.680 1.600 5.840 3.070 ;
        RECT 2.800 1.760 2.960 3.070 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.760 1.970 3.920 2.860 ;
        RECT 4.720 1.970 4.880 2.860 ;
        RECT 3.710 2.860 4.930 3.020 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 0.760 0.560 3.700 ;
        RECT 0.560 0.760 7.330 0.920 ;
        RECT 0.400 3.700 4.450 3.860 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.890 8.640 5.190 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 8.640 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 8.080 0.150 8.240 0.390 ;
      RECT 0.350 0.390 8.290 0.550 ;
      RECT 0.400 4.440 0.560 4.890 ;
      RECT 8.080 4.440 8.240 4.890 ;
  END
END hv_nor4_x2

END LIBRARY
