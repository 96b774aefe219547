VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_nand3_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_nand3_x4 0 0 ;
  SIZE 13.440 BY 5.040 ;
  SYMMETRY X Y ;
  SITE HvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.790 2.020 3.010 2.180 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.590 2.020 7.810 2.180 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.430 2.020 11.650 2.180 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.000 1.020 10.160 2.860 ;
        RECT 11.920 1.020 12.080 4.520 ;
        RECT 1.360 2.860 11.920 3.020 ;
        RECT 1.360 3.020 1.520 4.520 ;
        RECT 3.280 3.020 3.440 4.520 ;
        RECT 6.160 3.020 6.320 4.520 ;
        RECT 8.080 3.020 8.240 4.520 ;
        RECT 10.000 3.020 10.160 4.520 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.890 13.440 5.190 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 13.440 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.400 0.150 0.560 0.940 ;
      RECT 2.320 0.150 2.480 0.940 ;
      RECT 4.240 0.150 4.400 0.940 ;
      RECT 5.200 0.340 5.360 0.390 ;
      RECT 7.120 0.340 7.280 0.390 ;
      RECT 9.040 0.340 9.200 0.390 ;
      RECT 10.960 0.340 11.120 0.390 ;
      RECT 12.880 0.340 13.040 0.940 ;
      RECT 5.200 0.390 12.880 0.550 ;
      RECT 5.200 0.550 5.360 0.940 ;
      RECT 7.120 0.550 7.280 0.940 ;
      RECT 9.040 0.550 9.200 0.940 ;
      RECT 10.960 0.550 11.120 0.940 ;
      RECT 1.360 1.020 1.520 1.410 ;
      RECT 3.280 1.020 3.440 1.410 ;
      RECT 6.160 1.020 6.320 1.410 ;
      RECT 8.080 1.020 8.240 1.620 ;
      RECT 1.360 1.410 8.080 1.570 ;
      RECT 1.360 1.570 1.520 1.620 ;
      RECT 3.280 1.570 3.440 1.620 ;
      RECT 6.160 1.570 6.320 1.620 ;
      RECT 0.400 3.240 0.560 4.890 ;
      RECT 2.320 3.240 2.480 4.890 ;
      RECT 4.240 3.240 4.400 4.890 ;
      RECT 5.200 3.240 5.360 4.890 ;
      RECT 7.120 3.240 7.280 4.890 ;
      RECT 9.040 3.240 9.200 4.890 ;
      RECT 10.960 3.240 11.120 4.890 ;
      RECT 12.880 3.240 13.040 4.890 ;
  END
END hv_nand3_x4

END LIBRARY
