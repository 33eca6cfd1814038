# centroid_nfet_01v8_w1_l1_u4x4_abba_baab: written by riolay.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO centroid_nfet_01v8_w1_l1_u4x4_abba_baab
  CLASS BLOCK ;
  FOREIGN centroid_nfet_01v8_w1_l1_u4x4_abba_baab 0 0 ;
  ORIGIN 0 0 ;
  SIZE 16.855 BY 17.035 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.420 11.845 14.490 12.105 ;
        RECT 5.980 7.680 14.490 7.940 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.420 8.080 14.890 8.340 ;
        RECT 5.980 12.245 14.890 12.505 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.140 7.280 15.290 7.540 ;
        RECT 2.140 11.445 15.290 11.705 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.420 5.330 15.690 5.590 ;
        RECT 3.420 9.495 15.690 9.755 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.860 4.930 16.090 5.190 ;
        RECT 0.860 9.095 16.090 9.355 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 16.730 0.465 ;
        RECT 0.125 0.465 0.465 0.765 ;
        RECT 0.125 0.765 16.730 1.025 ;
        RECT 0.125 1.025 0.465 1.165 ;
        RECT 0.125 1.165 16.730 1.425 ;
        RECT 0.125 1.425 0.465 3.115 ;
        RECT 0.125 3.115 16.730 3.375 ;
        RECT 0.125 3.375 0.465 13.660 ;
        RECT 0.125 13.660 16.730 13.920 ;
        RECT 0.125 13.920 0.465 15.610 ;
        RECT 0.125 15.610 16.730 15.870 ;
        RECT 0.125 15.870 0.465 16.010 ;
        RECT 0.125 16.010 16.730 16.270 ;
        RECT 0.125 16.270 0.465 16.570 ;
        RECT 0.125 16.570 16.730 16.910 ;
        RECT 16.390 0.465 16.730 0.765 ;
        RECT 16.390 1.025 16.730 1.165 ;
        RECT 16.390 1.425 16.730 3.115 ;
        RECT 16.390 3.375 16.730 13.660 ;
        RECT 16.390 13.920 16.730 15.610 ;
        RECT 16.390 15.870 16.730 16.010 ;
        RECT 16.390 16.270 16.730 16.570 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 16.730 0.465 ;
      RECT 0.125 0.465 0.465 4.565 ;
      RECT 0.125 4.565 1.810 4.755 ;
      RECT 0.125 4.755 0.465 8.730 ;
      RECT 0.125 8.730 1.810 8.920 ;
      RECT 0.125 8.920 0.465 16.570 ;
      RECT 0.125 16.570 16.730 16.910 ;
      RECT 0.840 1.200 1.170 1.390 ;
      RECT 0.840 15.645 1.170 15.835 ;
      RECT 0.920 1.765 1.090 3.330 ;
      RECT 0.920 4.975 1.090 6.940 ;
      RECT 0.920 9.140 1.090 11.105 ;
      RECT 0.920 13.705 1.090 15.270 ;
      RECT 2.120 7.315 2.450 7.505 ;
      RECT 2.120 11.480 2.450 11.670 ;
      RECT 2.200 0.810 2.370 2.775 ;
      RECT 2.200 4.975 2.370 6.940 ;
      RECT 2.200 9.140 2.370 11.105 ;
      RECT 2.200 14.260 2.370 16.225 ;
      RECT 3.400 1.200 3.730 1.390 ;
      RECT 3.400 5.365 3.730 5.555 ;
      RECT 3.400 9.530 3.730 9.720 ;
      RECT 3.400 15.645 3.730 15.835 ;
      RECT 3.480 1.765 3.650 3.330 ;
      RECT 3.480 5.930 3.650 8.295 ;
      RECT 3.480 10.095 3.650 12.060 ;
      RECT 3.480 13.705 3.650 15.270 ;
      RECT 4.680 7.315 5.010 7.505 ;
      RECT 4.680 11.480 5.010 11.670 ;
      RECT 4.760 0.810 4.930 2.775 ;
      RECT 4.760 4.975 4.930 6.940 ;
      RECT 4.760 9.140 4.930 11.105 ;
      RECT 4.760 14.260 4.930 16.225 ;
      RECT 5.960 1.200 6.290 1.390 ;
      RECT 5.960 5.365 6.290 5.555 ;
      RECT 5.960 9.530 6.290 9.720 ;
      RECT 5.960 15.645 6.290 15.835 ;
      RECT 6.040 1.765 6.210 3.330 ;
      RECT 6.040 5.930 6.210 7.895 ;
      RECT 6.040 10.095 6.210 12.460 ;
      RECT 6.040 13.705 6.210 15.270 ;
      RECT 7.240 7.315 7.570 7.505 ;
      RECT 7.240 11.480 7.570 11.670 ;
      RECT 7.320 0.810 7.490 2.775 ;
      RECT 7.320 4.975 7.490 6.940 ;
      RECT 7.320 9.140 7.490 11.105 ;
      RECT 7.320 14.260 7.490 16.225 ;
      RECT 8.520 1.200 8.850 1.390 ;
      RECT 8.520 5.365 8.850 5.555 ;
      RECT 8.520 9.530 8.850 9.720 ;
      RECT 8.520 15.645 8.850 15.835 ;
      RECT 8.600 1.765 8.770 3.330 ;
      RECT 8.600 5.930 8.770 7.895 ;
      RECT 8.600 10.095 8.770 12.460 ;
      RECT 8.600 13.705 8.770 15.270 ;
      RECT 9.800 7.315 10.130 7.505 ;
      RECT 9.800 11.480 10.130 11.670 ;
      RECT 9.880 0.810 10.050 2.775 ;
      RECT 9.880 4.975 10.050 6.940 ;
      RECT 9.880 9.140 10.050 11.105 ;
      RECT 9.880 14.260 10.050 16.225 ;
      RECT 11.080 1.200 11.410 1.390 ;
      RECT 11.080 5.365 11.410 5.555 ;
      RECT 11.080 9.530 11.410 9.720 ;
      RECT 11.080 15.645 11.410 15.835 ;
      RECT 11.160 1.765 11.330 3.330 ;
      RECT 11.160 5.930 11.330 8.295 ;
      RECT 11.160 10.095 11.330 12.060 ;
      RECT 11.160 13.705 11.330 15.270 ;
      RECT 12.360 7.315 12.690 7.505 ;
      RECT 12.360 11.480 12.690 11.670 ;
      RECT 12.440 0.810 12.610 2.775 ;
      RECT 12.440 4.975 12.610 6.940 ;
      RECT 12.440 9.140 12.610 11.105 ;
      RECT 12.440 14.260 12.610 16.225 ;
      RECT 13.000 4.565 16.730 4.755 ;
      RECT 13.000 8.730 16.730 8.920 ;
      RECT 13.640 1.200 13.970 1.390 ;
      RECT 13.640 15.645 13.970 15.835 ;
      RECT 13.720 1.765 13.890 3.330 ;
      RECT 13.720 4.975 13.890 6.940 ;
      RECT 13.720 9.140 13.890 11.105 ;
      RECT 13.720 13.705 13.890 15.270 ;
      RECT 16.390 0.465 16.730 4.565 ;
      RECT 16.390 4.755 16.730 8.730 ;
      RECT 16.390 8.920 16.730 16.570 ;
    LAYER met2 ;
      RECT 14.200 7.650 14.460 12.135 ;
      RECT 14.600 8.050 14.860 12.535 ;
      RECT 15.000 7.250 15.260 11.735 ;
      RECT 15.400 5.300 15.660 9.785 ;
      RECT 15.800 4.900 16.060 9.385 ;
  END
END centroid_nfet_01v8_w1_l1_u4x4_abba_baab
END LIBRARY
