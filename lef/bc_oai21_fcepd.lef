VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bc_oai21_fcepd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bc_oai21_fcepd 0 0 ;
  SIZE 27.840 BY 13.860 ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.660 0.000 5.860 0.420 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.980 0.000 10.180 0.420 ;
    END
  END A2
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.460 0.000 10.660 0.420 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.740 0.000 15.940 0.420 ;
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
        RECT 26.480 0.000 27.280 13.860 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.480 0.270 27.360 0.570 ;
      RECT 1.120 0.570 1.280 2.220 ;
      RECT 4.240 0.570 4.400 1.020 ;
      RECT 8.080 0.570 8.240 1.020 ;
      RECT 10.960 0.570 11.120 1.020 ;
      RECT 14.800 0.570 14.960 1.020 ;
      RECT 19.600 0.570 19.760 0.810 ;
      RECT 26.560 0.570 26.720 2.220 ;
      RECT 15.710 0.810 23.650 0.970 ;
      RECT 23.920 0.810 25.040 0.970 ;
      RECT 23.920 0.970 24.080 2.010 ;
      RECT 24.880 0.970 25.040 3.910 ;
      RECT 24.400 1.240 24.560 4.640 ;
      RECT 2.270 1.600 11.920 1.760 ;
      RECT 11.920 1.600 12.080 2.795 ;
      RECT 12.880 1.960 13.040 2.795 ;
      RECT 15.760 2.010 15.920 2.795 ;
      RECT 15.920 2.010 24.130 2.170 ;
      RECT 4.720 2.020 7.600 2.180 ;
      RECT 7.600 2.020 7.760 2.440 ;
      RECT 8.560 2.020 10.000 2.180 ;
      RECT 10.000 2.020 10.160 2.795 ;
      RECT 4.720 2.180 4.880 2.440 ;
      RECT 8.560 2.180 8.720 2.440 ;
      RECT 2.800 2.390 2.960 2.860 ;
      RECT 9.520 2.390 9.680 3.490 ;
      RECT 10.480 2.390 10.640 2.795 ;
      RECT 11.440 2.390 11.600 3.280 ;
      RECT 13.360 2.390 13.520 2.795 ;
      RECT 14.320 2.390 14.480 2.795 ;
      RECT 3.710 2.440 4.930 2.600 ;
      RECT 5.630 2.440 6.850 2.600 ;
      RECT 7.550 2.440 8.770 2.600 ;
      RECT 16.190 2.440 24.400 2.600 ;
      RECT 5.680 2.600 5.840 2.795 ;
      RECT 6.640 2.600 6.800 2.860 ;
      RECT 16.240 2.600 16.400 2.795 ;
      RECT 5.655 2.795 5.865 3.085 ;
      RECT 9.975 2.795 10.185 3.085 ;
      RECT 10.455 2.795 10.665 3.085 ;
      RECT 11.895 2.795 12.105 3.085 ;
      RECT 12.855 2.795 13.065 3.085 ;
      RECT 13.335 2.795 13.545 3.085 ;
      RECT 14.295 2.795 14.505 3.085 ;
      RECT 15.735 2.795 15.945 3.085 ;
      RECT 16.215 2.795 16.425 3.085 ;
      RECT 2.800 2.860 5.655 3.020 ;
      RECT 6.640 2.860 9.520 3.020 ;
      RECT 6.640 3.020 6.800 3.490 ;
      RECT 10.000 3.085 10.160 3.860 ;
      RECT 10.480 3.085 10.640 3.280 ;
      RECT 11.920 3.085 12.080 3.870 ;
      RECT 12.880 3.085 13.040 4.540 ;
      RECT 13.360 3.085 13.520 3.910 ;
      RECT 14.320 3.085 14.480 4.170 ;
      RECT 15.760 3.085 15.920 4.430 ;
      RECT 16.240 3.085 16.400 3.910 ;
      RECT 7.550 3.280 8.770 3.440 ;
      RECT 10.430 3.280 11.650 3.440 ;
      RECT 8.560 3.440 8.720 3.700 ;
      RECT 23.920 3.650 24.080 4.590 ;
      RECT 8.560 3.700 10.000 3.860 ;
      RECT 10.910 3.710 11.920 3.870 ;
      RECT 1.120 3.840 1.280 5.310 ;
      RECT 26.560 3.840 26.720 5.310 ;
      RECT 14.270 4.170 14.530 4.330 ;
      RECT 15.760 4.430 23.920 4.590 ;
      RECT 6.110 4.540 10.000 4.700 ;
      RECT 10.000 4.540 10.160 4.910 ;
      RECT 12.830 4.540 14.800 4.700 ;
      RECT 14.800 4.540 14.960 4.900 ;
      RECT 15.760 4.860 15.920 5.310 ;
      RECT 7.070 4.910 9.250 5.070 ;
      RECT 9.950 4.910 12.130 5.070 ;
      RECT 13.790 4.910 14.050 5.070 ;
      RECT 23.390 4.910 25.570 5.070 ;
      RECT 9.040 5.070 9.200 5.310 ;
      RECT 13.840 5.070 14.000 5.310 ;
      RECT 25.360 5.070 25.520 5.310 ;
      RECT 0.480 5.310 27.360 5.610 ;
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
      RECT 5.660 0.420 5.860 3.085 ;
      RECT 9.980 0.420 10.180 3.085 ;
      RECT 10.460 0.420 10.660 3.085 ;
      RECT 15.740 0.420 15.940 3.925 ;
      RECT 6.140 1.115 6.340 8.255 ;
      RECT 11.900 1.115 12.100 3.085 ;
      RECT 14.300 1.115 14.500 3.085 ;
      RECT 12.860 1.535 13.060 8.255 ;
      RECT 13.340 1.955 13.540 3.085 ;
      RECT 16.220 1.955 16.420 3.085 ;
      RECT 9.180 3.635 9.380 10.635 ;
      RECT 26.780 5.315 26.980 9.385 ;
      RECT 2.905 8.465 6.605 10.020 ;
      RECT 11.955 8.465 15.655 9.140 ;
      RECT 11.955 9.140 26.780 9.340 ;
      RECT 26.980 9.140 27.025 9.340 ;
      RECT 11.955 9.340 15.655 10.020 ;
      RECT 3.405 10.345 3.605 13.565 ;
      RECT 13.705 10.345 13.905 10.635 ;
      RECT 13.360 10.390 13.705 10.590 ;
      RECT 13.905 10.390 14.250 10.590 ;
    LAYER Metal3 ;
      RECT 6.095 1.160 14.545 1.360 ;
      RECT 12.600 1.580 13.320 1.780 ;
      RECT 13.295 2.000 16.465 2.200 ;
      RECT 9.135 3.680 15.985 3.880 ;
      RECT 26.435 6.320 27.325 6.520 ;
      RECT 5.905 9.095 6.105 9.140 ;
      RECT 5.860 9.140 6.150 9.340 ;
      RECT 5.905 9.340 6.105 10.390 ;
      RECT 5.860 10.390 13.950 10.590 ;
      RECT 5.905 10.590 6.105 10.635 ;
      RECT 0.815 13.320 3.650 13.520 ;
  END
END bc_oai21_fcepd

END LIBRARY
