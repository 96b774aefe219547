VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bc_nand3_fcepd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bc_nand3_fcepd 0 0 ;
  SIZE 24.000 BY 13.860 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.660 0.000 5.860 0.420 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.700 0.000 4.900 0.420 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.780 0.000 2.980 0.420 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.900 0.000 12.100 0.420 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.560 0.000 1.360 13.860 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 22.640 0.000 23.440 13.860 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.480 0.270 23.520 0.570 ;
      RECT 1.120 0.570 1.280 2.220 ;
      RECT 7.120 0.570 7.280 0.810 ;
      RECT 10.960 0.570 11.120 1.020 ;
      RECT 15.760 0.570 15.920 0.810 ;
      RECT 22.720 0.570 22.880 2.220 ;
      RECT 3.230 0.810 7.330 0.970 ;
      RECT 11.870 0.810 19.810 0.970 ;
      RECT 20.080 0.810 21.200 0.970 ;
      RECT 20.080 0.970 20.240 2.010 ;
      RECT 21.040 0.970 21.200 3.910 ;
      RECT 20.560 1.240 20.720 4.640 ;
      RECT 9.040 1.960 9.200 2.795 ;
      RECT 2.270 2.010 8.290 2.170 ;
      RECT 11.920 2.010 12.080 2.795 ;
      RECT 12.080 2.010 20.290 2.170 ;
      RECT 4.240 2.170 4.400 2.795 ;
      RECT 4.720 2.390 4.880 2.795 ;
      RECT 5.680 2.390 5.840 2.795 ;
      RECT 6.640 2.390 6.800 3.280 ;
      RECT 7.600 2.390 7.760 3.860 ;
      RECT 9.520 2.390 9.680 2.795 ;
      RECT 10.480 2.390 10.640 2.795 ;
      RECT 2.750 2.440 3.970 2.600 ;
      RECT 12.350 2.440 20.560 2.600 ;
      RECT 2.800 2.600 2.960 2.795 ;
      RECT 3.760 2.600 3.920 3.490 ;
      RECT 12.400 2.600 12.560 2.795 ;
      RECT 2.775 2.795 2.985 3.085 ;
      RECT 4.215 2.795 4.425 3.085 ;
      RECT 4.695 2.795 4.905 3.085 ;
      RECT 5.655 2.795 5.865 3.085 ;
      RECT 9.015 2.795 9.225 3.085 ;
      RECT 9.495 2.795 9.705 3.085 ;
      RECT 10.455 2.795 10.665 3.085 ;
      RECT 11.895 2.795 12.105 3.085 ;
      RECT 12.375 2.795 12.585 3.085 ;
      RECT 2.800 3.085 2.960 3.490 ;
      RECT 4.240 3.085 4.400 4.280 ;
      RECT 4.720 3.085 4.880 3.700 ;
      RECT 5.680 3.085 5.840 3.280 ;
      RECT 9.040 3.085 9.200 4.540 ;
      RECT 9.520 3.085 9.680 3.910 ;
      RECT 10.480 3.085 10.640 4.170 ;
      RECT 11.920 3.085 12.080 4.430 ;
      RECT 12.400 3.085 12.560 3.910 ;
      RECT 5.630 3.280 6.850 3.440 ;
      RECT 20.080 3.650 20.240 4.590 ;
      RECT 4.720 3.700 7.600 3.860 ;
      RECT 1.120 3.840 1.280 5.310 ;
      RECT 22.720 3.840 22.880 5.310 ;
      RECT 4.400 4.120 6.370 4.280 ;
      RECT 10.430 4.170 10.690 4.330 ;
      RECT 11.920 4.430 20.080 4.590 ;
      RECT 2.270 4.540 8.290 4.700 ;
      RECT 8.990 4.540 10.960 4.700 ;
      RECT 10.960 4.540 11.120 4.900 ;
      RECT 11.920 4.860 12.080 5.310 ;
      RECT 3.230 4.910 3.490 5.070 ;
      RECT 5.150 4.910 7.330 5.070 ;
      RECT 9.950 4.910 10.210 5.070 ;
      RECT 19.550 4.910 21.730 5.070 ;
      RECT 3.280 5.070 3.440 5.310 ;
      RECT 10.000 5.070 10.160 5.310 ;
      RECT 21.520 5.070 21.680 5.310 ;
      RECT 0.480 5.310 23.520 5.610 ;
      RECT 1.530 5.610 1.830 6.240 ;
      RECT 7.680 5.610 7.980 6.240 ;
      RECT 10.580 5.610 10.880 6.240 ;
      RECT 16.730 5.610 17.030 6.240 ;
      RECT 1.130 6.240 8.190 6.500 ;
      RECT 10.180 6.240 17.240 6.500 ;
      RECT 2.855 7.990 6.655 8.230 ;
      RECT 11.905 7.990 15.705 8.230 ;
      RECT 3.480 8.465 4.180 10.020 ;
      RECT 5.330 8.465 6.030 10.020 ;
      RECT 12.530 8.465 13.230 10.020 ;
      RECT 14.380 8.465 15.080 10.020 ;
      RECT 2.905 10.270 6.605 10.710 ;
      RECT 11.955 10.270 15.655 10.710 ;
    LAYER Metal2 ;
      RECT 0.860 0.275 1.060 13.565 ;
      RECT 2.780 0.420 2.980 3.085 ;
      RECT 4.700 0.420 4.900 3.085 ;
      RECT 5.660 0.420 5.860 3.085 ;
      RECT 11.900 0.420 12.100 3.925 ;
      RECT 4.220 1.115 4.420 8.255 ;
      RECT 10.460 1.115 10.660 3.085 ;
      RECT 9.020 1.535 9.220 3.085 ;
      RECT 12.860 1.535 13.060 8.255 ;
      RECT 9.500 1.955 9.700 3.085 ;
      RECT 12.380 1.955 12.580 3.085 ;
      RECT 9.180 3.635 9.380 10.635 ;
      RECT 22.940 5.315 23.140 9.385 ;
      RECT 2.905 8.465 6.605 10.020 ;
      RECT 11.955 8.465 15.655 9.140 ;
      RECT 11.955 9.140 22.940 9.340 ;
      RECT 23.140 9.140 23.185 9.340 ;
      RECT 11.955 9.340 15.655 10.020 ;
      RECT 3.405 10.345 3.605 13.565 ;
      RECT 13.705 10.345 13.905 10.635 ;
      RECT 13.360 10.390 13.705 10.590 ;
      RECT 13.905 10.390 14.250 10.590 ;
    LAYER Metal3 ;
      RECT 4.175 1.160 10.705 1.360 ;
      RECT 8.975 1.580 13.105 1.780 ;
      RECT 9.455 2.000 12.625 2.200 ;
      RECT 9.135 3.680 12.145 3.880 ;
      RECT 22.595 6.320 23.485 6.520 ;
      RECT 5.905 9.095 6.105 9.140 ;
      RECT 5.860 9.140 6.150 9.340 ;
      RECT 5.905 9.340 6.105 10.390 ;
      RECT 5.860 10.390 13.950 10.590 ;
      RECT 5.905 10.590 6.105 10.635 ;
      RECT 0.815 13.320 3.650 13.520 ;
  END
END bc_nand3_fcepd

END LIBRARY
