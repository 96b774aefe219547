VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bc_aoi21_fcepd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bc_aoi21_fcepd 0 0 ;
  SIZE 29.760 BY 13.860 ;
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
        RECT 7.580 0.000 7.780 0.420 ;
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
        RECT 17.660 0.000 17.860 0.420 ;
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
        RECT 28.400 0.000 29.200 13.860 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.480 0.270 29.280 0.570 ;
      RECT 1.120 0.570 1.280 2.220 ;
      RECT 3.280 0.570 3.440 0.810 ;
      RECT 16.720 0.570 16.880 1.020 ;
      RECT 21.520 0.570 21.680 0.810 ;
      RECT 28.480 0.570 28.640 2.220 ;
      RECT 3.230 0.810 9.250 0.970 ;
      RECT 17.630 0.810 25.570 0.970 ;
      RECT 25.840 0.810 26.960 0.970 ;
      RECT 25.840 0.970 26.000 2.010 ;
      RECT 26.800 0.970 26.960 3.910 ;
      RECT 26.320 1.240 26.480 4.640 ;
      RECT 2.270 1.600 14.050 1.760 ;
      RECT 14.800 1.960 14.960 2.795 ;
      RECT 10.000 2.010 10.160 2.795 ;
      RECT 10.160 2.010 13.090 2.170 ;
      RECT 17.680 2.010 17.840 2.795 ;
      RECT 17.840 2.010 26.050 2.170 ;
      RECT 4.720 2.020 7.600 2.180 ;
      RECT 7.600 2.020 7.760 2.795 ;
      RECT 4.720 2.180 4.880 2.440 ;
      RECT 2.800 2.390 2.960 2.860 ;
      RECT 8.560 2.390 8.720 3.280 ;
      RECT 9.520 2.390 9.680 3.860 ;
      RECT 15.280 2.390 15.440 2.795 ;
      RECT 16.240 2.390 16.400 2.795 ;
      RECT 3.710 2.440 4.930 2.600 ;
      RECT 5.630 2.440 6.850 2.600 ;
      RECT 10.430 2.440 13.570 2.600 ;
      RECT 18.110 2.440 26.320 2.600 ;
      RECT 5.680 2.600 5.840 2.795 ;
      RECT 6.640 2.600 6.800 3.700 ;
      RECT 10.480 2.600 10.640 2.795 ;
      RECT 18.160 2.600 18.320 2.795 ;
      RECT 5.655 2.795 5.865 3.085 ;
      RECT 7.575 2.795 7.785 3.085 ;
      RECT 9.975 2.795 10.185 3.085 ;
      RECT 10.455 2.795 10.665 3.085 ;
      RECT 14.775 2.795 14.985 3.085 ;
      RECT 15.255 2.795 15.465 3.085 ;
      RECT 16.215 2.795 16.425 3.085 ;
      RECT 17.655 2.795 17.865 3.085 ;
      RECT 18.135 2.795 18.345 3.085 ;
      RECT 2.800 2.860 5.655 3.020 ;
      RECT 7.600 3.085 7.760 3.280 ;
      RECT 10.000 3.085 10.160 4.700 ;
      RECT 10.480 3.085 10.640 3.490 ;
      RECT 14.800 3.085 14.960 4.540 ;
      RECT 15.280 3.085 15.440 3.910 ;
      RECT 16.240 3.085 16.400 4.170 ;
      RECT 17.680 3.085 17.840 4.430 ;
      RECT 18.160 3.085 18.320 3.910 ;
      RECT 7.550 3.280 8.770 3.440 ;
      RECT 25.840 3.650 26.000 4.590 ;
      RECT 6.640 3.700 9.520 3.860 ;
      RECT 1.120 3.840 1.280 5.310 ;
      RECT 28.480 3.840 28.640 5.310 ;
      RECT 7.070 4.120 9.250 4.280 ;
      RECT 16.190 4.170 16.450 4.330 ;
      RECT 17.680 4.430 25.840 4.590 ;
      RECT 6.110 4.540 10.000 4.700 ;
      RECT 14.750 4.540 16.720 4.700 ;
      RECT 16.720 4.540 16.880 4.900 ;
      RECT 10.960 4.860 11.120 5.310 ;
      RECT 17.680 4.860 17.840 5.310 ;
      RECT 8.030 4.910 8.290 5.070 ;
      RECT 15.710 4.910 15.970 5.070 ;
      RECT 25.310 4.910 27.490 5.070 ;
      RECT 8.080 5.070 8.240 5.310 ;
      RECT 15.760 5.070 15.920 5.310 ;
      RECT 27.280 5.070 27.440 5.310 ;
      RECT 0.480 5.310 29.280 5.610 ;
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
      RECT 7.580 0.420 7.780 3.085 ;
      RECT 10.460 0.420 10.660 3.085 ;
      RECT 17.660 0.420 17.860 3.925 ;
      RECT 6.140 1.115 6.340 8.255 ;
      RECT 9.980 1.115 10.180 3.085 ;
      RECT 16.220 1.115 16.420 3.085 ;
      RECT 14.780 1.535 14.980 8.255 ;
      RECT 15.260 1.955 15.460 3.085 ;
      RECT 18.140 1.955 18.340 3.085 ;
      RECT 9.180 3.635 9.380 10.635 ;
      RECT 28.700 5.315 28.900 9.385 ;
      RECT 2.905 8.465 6.605 10.020 ;
      RECT 11.955 8.465 15.655 9.140 ;
      RECT 11.955 9.140 28.700 9.340 ;
      RECT 28.900 9.140 28.945 9.340 ;
      RECT 11.955 9.340 15.655 10.020 ;
      RECT 3.405 10.345 3.605 13.565 ;
      RECT 13.705 10.345 13.905 10.635 ;
      RECT 13.360 10.390 13.705 10.590 ;
      RECT 13.905 10.390 14.250 10.590 ;
    LAYER Metal3 ;
      RECT 6.095 1.160 16.465 1.360 ;
      RECT 14.520 1.580 15.240 1.780 ;
      RECT 15.215 2.000 18.385 2.200 ;
      RECT 9.135 3.680 17.905 3.880 ;
      RECT 28.355 6.320 29.245 6.520 ;
      RECT 5.905 9.095 6.105 9.140 ;
      RECT 5.860 9.140 6.150 9.340 ;
      RECT 5.905 9.340 6.105 10.390 ;
      RECT 5.860 10.390 13.950 10.590 ;
      RECT 5.905 10.590 6.105 10.635 ;
      RECT 0.815 13.320 3.650 13.520 ;
  END
END bc_aoi21_fcepd

END LIBRARY
