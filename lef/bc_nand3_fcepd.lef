VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bc_nand3_fcepd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bc_nand3_fcepd 0 0 ;
  SIZE 22.080 BY 13.860 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.180 0.000 5.380 0.420 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.220 0.000 4.420 0.420 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.300 0.000 2.500 0.420 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.260 0.000 15.460 0.420 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 0.000 1.060 0.420 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 18.140 0.000 18.340 0.420 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.480 0.270 18.720 0.570 ;
      RECT 0.880 0.570 1.040 2.220 ;
      RECT 6.640 0.570 6.800 0.810 ;
      RECT 10.480 0.570 10.640 0.810 ;
      RECT 14.320 0.570 14.480 1.020 ;
      RECT 16.240 0.570 16.400 1.020 ;
      RECT 18.160 0.570 18.320 2.220 ;
      RECT 2.750 0.810 6.850 0.970 ;
      RECT 10.430 0.810 10.690 0.970 ;
      RECT 15.280 0.980 15.440 2.795 ;
      RECT 9.470 1.180 13.570 1.340 ;
      RECT 15.710 1.550 17.410 1.710 ;
      RECT 8.560 1.600 8.720 2.795 ;
      RECT 8.720 1.600 12.610 1.760 ;
      RECT 17.200 1.710 17.360 2.795 ;
      RECT 1.790 2.010 7.810 2.170 ;
      RECT 10.960 2.020 13.840 2.180 ;
      RECT 13.840 2.020 14.000 2.795 ;
      RECT 15.440 2.020 16.930 2.180 ;
      RECT 3.760 2.170 3.920 2.795 ;
      RECT 10.960 2.180 11.120 2.440 ;
      RECT 4.240 2.390 4.400 2.795 ;
      RECT 5.200 2.390 5.360 2.795 ;
      RECT 6.160 2.390 6.320 3.280 ;
      RECT 7.120 2.390 7.280 3.860 ;
      RECT 9.040 2.390 9.200 2.860 ;
      RECT 2.270 2.440 3.490 2.600 ;
      RECT 9.950 2.440 11.170 2.600 ;
      RECT 11.870 2.440 13.090 2.600 ;
      RECT 2.320 2.600 2.480 2.795 ;
      RECT 3.280 2.600 3.440 3.490 ;
      RECT 11.920 2.600 12.080 3.020 ;
      RECT 2.295 2.795 2.505 3.085 ;
      RECT 3.735 2.795 3.945 3.085 ;
      RECT 4.215 2.795 4.425 3.085 ;
      RECT 5.175 2.795 5.385 3.085 ;
      RECT 8.535 2.795 8.745 3.085 ;
      RECT 13.815 2.795 14.025 3.085 ;
      RECT 15.255 2.795 15.465 3.085 ;
      RECT 17.175 2.795 17.385 3.085 ;
      RECT 10.895 2.835 11.185 2.860 ;
      RECT 9.040 2.860 11.920 3.020 ;
      RECT 9.040 3.020 9.200 3.910 ;
      RECT 10.895 3.020 11.185 3.045 ;
      RECT 2.320 3.085 2.480 3.490 ;
      RECT 3.760 3.085 3.920 4.280 ;
      RECT 4.240 3.085 4.400 3.700 ;
      RECT 5.200 3.085 5.360 3.280 ;
      RECT 8.560 3.085 8.720 4.910 ;
      RECT 13.840 3.085 14.000 4.330 ;
      RECT 15.280 3.085 15.440 5.110 ;
      RECT 17.200 3.085 17.360 4.900 ;
      RECT 5.150 3.280 6.370 3.440 ;
      RECT 4.240 3.700 7.120 3.860 ;
      RECT 9.520 3.700 9.680 4.380 ;
      RECT 9.680 3.700 11.170 3.860 ;
      RECT 0.880 3.840 1.040 5.310 ;
      RECT 18.160 3.840 18.320 5.310 ;
      RECT 3.920 4.120 5.890 4.280 ;
      RECT 15.710 4.120 17.200 4.280 ;
      RECT 9.950 4.170 13.840 4.330 ;
      RECT 1.790 4.540 7.810 4.700 ;
      RECT 10.910 4.540 11.170 4.700 ;
      RECT 10.960 4.700 11.120 5.310 ;
      RECT 16.240 4.860 16.400 5.310 ;
      RECT 2.750 4.910 3.010 5.070 ;
      RECT 4.670 4.910 6.850 5.070 ;
      RECT 8.510 4.910 10.690 5.070 ;
      RECT 2.800 5.070 2.960 5.310 ;
      RECT 0.480 5.310 18.720 5.610 ;
      RECT 20.430 5.460 20.730 6.240 ;
      RECT 1.530 5.610 1.830 6.240 ;
      RECT 7.680 5.610 7.980 6.240 ;
      RECT 10.580 5.610 10.880 6.240 ;
      RECT 1.130 6.240 8.190 6.500 ;
      RECT 10.180 6.240 20.980 6.500 ;
      RECT 2.855 7.990 6.655 8.230 ;
      RECT 11.905 7.990 19.405 8.230 ;
      RECT 3.480 8.465 4.180 10.020 ;
      RECT 5.330 8.465 6.030 10.020 ;
      RECT 12.530 8.465 13.230 10.020 ;
      RECT 14.380 8.465 15.080 10.020 ;
      RECT 16.230 8.465 16.930 10.020 ;
      RECT 18.080 8.465 18.780 10.020 ;
      RECT 2.905 10.270 6.605 10.710 ;
      RECT 11.955 10.270 19.355 10.710 ;
    LAYER Metal2 ;
      RECT 0.860 0.420 1.060 13.565 ;
      RECT 2.300 0.420 2.500 3.085 ;
      RECT 4.220 0.420 4.420 3.085 ;
      RECT 5.180 0.420 5.380 3.085 ;
      RECT 15.260 0.420 15.460 3.925 ;
      RECT 18.140 0.420 18.340 8.465 ;
      RECT 3.740 1.115 3.940 8.255 ;
      RECT 13.820 1.115 14.020 3.085 ;
      RECT 8.540 1.535 8.740 3.085 ;
      RECT 12.380 1.535 12.580 8.255 ;
      RECT 10.940 1.955 11.140 3.085 ;
      RECT 17.180 1.955 17.380 3.085 ;
      RECT 9.180 3.635 9.380 10.635 ;
      RECT 2.905 8.465 6.605 10.020 ;
      RECT 11.955 8.465 19.355 10.020 ;
      RECT 3.405 10.345 3.605 13.565 ;
      RECT 15.555 10.345 15.755 10.635 ;
      RECT 15.210 10.390 15.555 10.590 ;
      RECT 15.755 10.390 16.100 10.590 ;
    LAYER Metal3 ;
      RECT 3.695 1.160 14.065 1.360 ;
      RECT 8.495 1.580 12.625 1.780 ;
      RECT 10.895 2.000 17.425 2.200 ;
      RECT 9.135 3.680 15.505 3.880 ;
      RECT 5.905 9.095 6.105 9.140 ;
      RECT 5.860 9.140 6.150 9.340 ;
      RECT 5.905 9.340 6.105 10.390 ;
      RECT 5.860 10.390 15.800 10.590 ;
      RECT 5.905 10.590 6.105 10.635 ;
      RECT 0.815 13.320 3.650 13.520 ;
  END
END bc_nand3_fcepd

END LIBRARY
