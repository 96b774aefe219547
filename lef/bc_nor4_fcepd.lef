VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bc_nor4_fcepd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bc_nor4_fcepd 0 0 ;
  SIZE 53.280 BY 13.860 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.220 0.000 16.420 0.420 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.180 0.000 17.380 0.420 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.140 0.000 18.340 0.420 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.100 0.000 19.300 0.420 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.300 0.000 2.500 0.420 ;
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
        RECT 51.920 0.000 52.720 13.860 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.480 0.270 52.800 0.570 ;
      RECT 1.120 0.570 1.280 2.220 ;
      RECT 6.160 0.570 6.320 0.810 ;
      RECT 14.800 0.570 14.960 1.020 ;
      RECT 15.760 0.570 15.920 1.020 ;
      RECT 23.440 0.570 23.600 1.020 ;
      RECT 24.400 0.570 24.560 1.020 ;
      RECT 32.080 0.570 32.240 1.020 ;
      RECT 33.280 0.570 33.440 2.220 ;
      RECT 34.480 0.570 34.640 1.020 ;
      RECT 42.160 0.570 42.320 1.020 ;
      RECT 43.120 0.570 43.280 1.020 ;
      RECT 50.800 0.570 50.960 1.020 ;
      RECT 52.000 0.570 52.160 2.220 ;
      RECT 2.270 0.810 10.210 0.970 ;
      RECT 10.480 0.810 11.600 0.970 ;
      RECT 10.480 0.970 10.640 2.010 ;
      RECT 11.440 0.970 11.600 3.910 ;
      RECT 10.960 1.240 11.120 4.640 ;
      RECT 28.175 1.575 28.465 1.785 ;
      RECT 38.255 1.575 38.545 1.785 ;
      RECT 46.895 1.575 47.185 1.785 ;
      RECT 15.760 1.600 15.920 2.795 ;
      RECT 15.920 1.600 19.810 1.760 ;
      RECT 28.040 1.600 28.175 1.760 ;
      RECT 28.465 1.600 28.605 1.760 ;
      RECT 38.120 1.600 38.255 1.760 ;
      RECT 38.545 1.600 38.685 1.760 ;
      RECT 46.760 1.600 46.895 1.760 ;
      RECT 47.185 1.600 47.325 1.760 ;
      RECT 12.880 1.960 13.040 2.795 ;
      RECT 2.320 2.010 2.480 2.795 ;
      RECT 2.480 2.010 10.690 2.170 ;
      RECT 16.240 2.020 22.960 2.180 ;
      RECT 22.960 2.020 23.120 3.490 ;
      RECT 24.880 2.020 31.600 2.180 ;
      RECT 31.600 2.020 31.760 2.650 ;
      RECT 34.960 2.020 41.680 2.180 ;
      RECT 41.680 2.020 41.840 2.650 ;
      RECT 43.600 2.020 50.320 2.180 ;
      RECT 50.320 2.020 50.480 2.650 ;
      RECT 16.240 2.180 16.400 2.795 ;
      RECT 24.880 2.180 25.040 2.375 ;
      RECT 34.960 2.180 35.120 2.375 ;
      RECT 43.600 2.180 43.760 2.375 ;
      RECT 24.855 2.375 25.065 2.665 ;
      RECT 34.935 2.375 35.145 2.665 ;
      RECT 43.575 2.375 43.785 2.665 ;
      RECT 13.360 2.390 13.520 2.795 ;
      RECT 14.320 2.390 14.480 2.795 ;
      RECT 17.200 2.390 17.360 2.795 ;
      RECT 18.160 2.390 18.320 2.795 ;
      RECT 19.120 2.390 19.280 2.795 ;
      RECT 20.080 2.390 20.240 3.280 ;
      RECT 21.040 2.390 21.200 3.860 ;
      RECT 22.000 2.390 22.160 4.280 ;
      RECT 25.840 2.390 26.000 2.795 ;
      RECT 26.800 2.390 26.960 2.860 ;
      RECT 29.680 2.390 29.840 3.020 ;
      RECT 30.640 2.390 30.800 3.440 ;
      RECT 35.920 2.390 36.080 2.795 ;
      RECT 36.880 2.390 37.040 2.860 ;
      RECT 39.760 2.390 39.920 3.020 ;
      RECT 40.720 2.390 40.880 3.440 ;
      RECT 44.560 2.390 44.720 2.795 ;
      RECT 45.520 2.390 45.680 2.860 ;
      RECT 48.400 2.390 48.560 3.020 ;
      RECT 49.360 2.390 49.520 3.440 ;
      RECT 27.695 2.415 27.985 2.625 ;
      RECT 37.775 2.415 38.065 2.625 ;
      RECT 46.415 2.415 46.705 2.625 ;
      RECT 2.750 2.440 10.960 2.600 ;
      RECT 27.985 2.440 28.930 2.600 ;
      RECT 38.065 2.440 39.010 2.600 ;
      RECT 46.705 2.440 47.650 2.600 ;
      RECT 2.800 2.600 2.960 2.795 ;
      RECT 2.295 2.795 2.505 3.085 ;
      RECT 2.775 2.795 2.985 3.085 ;
      RECT 12.855 2.795 13.065 3.085 ;
      RECT 13.335 2.795 13.545 3.085 ;
      RECT 14.295 2.795 14.505 3.085 ;
      RECT 15.735 2.795 15.945 3.085 ;
      RECT 16.215 2.795 16.425 3.085 ;
      RECT 17.175 2.795 17.385 3.085 ;
      RECT 18.135 2.795 18.345 3.085 ;
      RECT 19.095 2.795 19.305 3.085 ;
      RECT 25.815 2.795 26.025 3.085 ;
      RECT 35.895 2.795 36.105 3.085 ;
      RECT 44.535 2.795 44.745 3.085 ;
      RECT 28.655 2.835 28.945 2.860 ;
      RECT 38.735 2.835 39.025 2.860 ;
      RECT 47.375 2.835 47.665 2.860 ;
      RECT 26.800 2.860 29.680 3.020 ;
      RECT 36.880 2.860 39.760 3.020 ;
      RECT 45.520 2.860 48.400 3.020 ;
      RECT 28.655 3.020 28.945 3.045 ;
      RECT 38.735 3.020 39.025 3.045 ;
      RECT 47.375 3.020 47.665 3.045 ;
      RECT 2.320 3.085 2.480 4.430 ;
      RECT 2.800 3.085 2.960 3.910 ;
      RECT 12.880 3.085 13.040 4.540 ;
      RECT 13.360 3.085 13.520 3.910 ;
      RECT 14.320 3.085 14.480 4.170 ;
      RECT 15.760 3.085 15.920 4.700 ;
      RECT 16.240 3.085 16.400 3.490 ;
      RECT 17.200 3.085 17.360 4.120 ;
      RECT 18.160 3.085 18.320 3.700 ;
      RECT 19.120 3.085 19.280 3.280 ;
      RECT 25.840 3.085 26.000 3.280 ;
      RECT 35.920 3.085 36.080 3.280 ;
      RECT 44.560 3.085 44.720 3.280 ;
      RECT 19.070 3.280 20.290 3.440 ;
      RECT 25.840 3.280 30.640 3.440 ;
      RECT 35.920 3.280 40.720 3.440 ;
      RECT 44.560 3.280 49.360 3.440 ;
      RECT 10.480 3.650 10.640 4.590 ;
      RECT 18.160 3.700 21.040 3.860 ;
      RECT 1.120 3.840 1.280 5.310 ;
      RECT 33.280 3.840 33.440 5.310 ;
      RECT 52.000 3.840 52.160 5.310 ;
      RECT 17.200 4.120 22.000 4.280 ;
      RECT 14.270 4.170 14.530 4.330 ;
      RECT 2.320 4.430 10.480 4.590 ;
      RECT 12.830 4.540 14.800 4.700 ;
      RECT 14.800 4.540 14.960 4.900 ;
      RECT 15.920 4.540 22.690 4.700 ;
      RECT 2.320 4.860 2.480 5.310 ;
      RECT 9.950 4.910 12.130 5.070 ;
      RECT 13.790 4.910 14.050 5.070 ;
      RECT 15.710 4.910 23.650 5.070 ;
      RECT 11.920 5.070 12.080 5.310 ;
      RECT 13.840 5.070 14.000 5.310 ;
      RECT 21.520 5.070 21.680 5.310 ;
      RECT 0.480 5.310 52.800 5.610 ;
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
      RECT 2.300 0.420 2.500 3.925 ;
      RECT 16.220 0.420 16.420 3.085 ;
      RECT 17.180 0.420 17.380 3.505 ;
      RECT 18.140 0.420 18.340 4.345 ;
      RECT 19.100 0.420 19.300 5.185 ;
      RECT 28.220 1.110 28.420 1.830 ;
      RECT 38.300 1.110 38.500 1.830 ;
      RECT 46.940 1.110 47.140 1.830 ;
      RECT 6.140 1.115 6.340 8.255 ;
      RECT 14.300 1.115 14.500 3.085 ;
      RECT 15.740 1.115 15.940 3.085 ;
      RECT 12.860 1.535 13.060 8.255 ;
      RECT 2.780 1.955 2.980 3.085 ;
      RECT 13.340 1.955 13.540 3.085 ;
      RECT 24.815 2.270 25.105 2.770 ;
      RECT 34.895 2.270 35.185 2.770 ;
      RECT 43.535 2.270 43.825 2.770 ;
      RECT 27.740 2.375 27.940 5.185 ;
      RECT 37.820 2.375 38.020 5.185 ;
      RECT 46.460 2.375 46.660 5.185 ;
      RECT 25.820 2.790 26.020 3.510 ;
      RECT 35.900 2.790 36.100 3.510 ;
      RECT 44.540 2.790 44.740 3.510 ;
      RECT 28.700 2.795 28.900 4.345 ;
      RECT 38.780 2.795 38.980 4.345 ;
      RECT 47.420 2.795 47.620 4.345 ;
      RECT 9.180 3.635 9.380 10.635 ;
      RECT 52.220 5.315 52.420 9.385 ;
      RECT 2.905 8.465 6.605 10.020 ;
      RECT 11.955 8.465 15.655 9.140 ;
      RECT 11.955 9.140 52.220 9.340 ;
      RECT 52.420 9.140 52.465 9.340 ;
      RECT 11.955 9.340 15.655 10.020 ;
      RECT 3.405 10.345 3.605 13.565 ;
      RECT 13.705 10.345 13.905 10.635 ;
      RECT 13.360 10.390 13.705 10.590 ;
      RECT 13.905 10.390 14.250 10.590 ;
    LAYER Metal3 ;
      RECT 6.095 1.160 47.185 1.360 ;
      RECT 12.600 1.580 13.320 1.780 ;
      RECT 2.735 2.000 13.585 2.200 ;
      RECT 16.175 2.420 43.825 2.620 ;
      RECT 17.135 3.260 44.785 3.460 ;
      RECT 2.255 3.680 9.425 3.880 ;
      RECT 18.095 4.100 47.665 4.300 ;
      RECT 19.055 4.940 46.705 5.140 ;
      RECT 51.875 6.320 52.765 6.520 ;
      RECT 5.905 9.095 6.105 9.140 ;
      RECT 5.860 9.140 6.150 9.340 ;
      RECT 5.905 9.340 6.105 10.390 ;
      RECT 5.860 10.390 13.950 10.590 ;
      RECT 5.905 10.590 6.105 10.635 ;
      RECT 0.815 13.320 3.650 13.520 ;
  END
END bc_nor4_fcepd

END LIBRARY
