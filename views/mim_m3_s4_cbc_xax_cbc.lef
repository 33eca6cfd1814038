# mim_m3_s4_cbc_xax_cbc: written by riolay.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mim_m3_s4_cbc_xax_cbc
  CLASS BLOCK ;
  FOREIGN mim_m3_s4_cbc_xax_cbc 0 0 ;
  ORIGIN 0 0 ;
  SIZE 38.390 BY 32.680 ;
  PIN TA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 15.275 16.535 18.805 20.065 ;
        RECT 18.475 20.065 18.805 20.465 ;
        RECT 18.475 20.465 36.805 20.795 ;
    END
  END TA
  PIN BA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.190 2.340 36.050 2.720 ;
        RECT 14.900 16.160 19.180 18.110 ;
        RECT 14.900 18.110 20.310 18.490 ;
        RECT 14.900 18.490 19.180 20.440 ;
    END
  END BA
  PIN TB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 15.275 10.415 18.805 13.945 ;
        RECT 15.275 22.655 18.805 26.185 ;
        RECT 18.475 13.945 18.805 15.075 ;
        RECT 18.475 15.075 37.585 15.405 ;
        RECT 18.475 26.185 18.805 27.315 ;
        RECT 18.475 27.315 37.585 27.645 ;
    END
  END TB
  PIN BB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.190 1.560 36.050 1.940 ;
        RECT 14.900 10.040 19.180 11.990 ;
        RECT 14.900 11.990 19.890 12.370 ;
        RECT 14.900 12.370 19.180 14.320 ;
        RECT 14.900 22.280 19.180 24.230 ;
        RECT 14.900 24.230 20.730 24.610 ;
        RECT 14.900 24.610 19.180 26.560 ;
    END
  END BB
  PIN TC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 7.825 10.415 11.355 13.945 ;
        RECT 7.825 22.655 11.355 26.185 ;
        RECT 11.025 13.945 11.355 15.805 ;
        RECT 11.025 15.805 38.365 16.135 ;
        RECT 11.025 26.185 11.355 28.045 ;
        RECT 11.025 28.045 38.365 28.375 ;
        RECT 22.725 10.415 26.255 13.945 ;
        RECT 22.725 22.655 26.255 26.185 ;
        RECT 25.925 13.945 26.255 14.345 ;
        RECT 25.925 14.345 38.365 14.675 ;
        RECT 25.925 26.185 26.255 26.585 ;
        RECT 25.925 26.585 38.365 26.915 ;
    END
  END TC
  PIN BC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.190 0.780 36.050 1.160 ;
        RECT 7.450 10.040 11.730 11.990 ;
        RECT 7.450 11.990 12.440 12.370 ;
        RECT 7.450 12.370 11.730 14.320 ;
        RECT 7.450 22.280 11.730 24.230 ;
        RECT 7.450 24.230 13.280 24.610 ;
        RECT 7.450 24.610 11.730 26.560 ;
        RECT 22.350 10.040 26.630 11.990 ;
        RECT 22.350 11.990 27.340 12.370 ;
        RECT 22.350 12.370 26.630 14.320 ;
        RECT 22.350 22.280 26.630 24.230 ;
        RECT 22.350 24.230 28.180 24.610 ;
        RECT 22.350 24.610 26.630 26.560 ;
    END
  END BC
  PIN DUM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 3.920 4.280 5.870 ;
        RECT 0.000 5.870 4.570 6.250 ;
        RECT 0.000 6.250 4.280 8.200 ;
        RECT 0.000 10.040 4.280 11.990 ;
        RECT 0.000 11.990 4.990 12.370 ;
        RECT 0.000 12.370 4.280 14.320 ;
        RECT 0.000 16.160 4.280 18.110 ;
        RECT 0.000 18.110 5.410 18.490 ;
        RECT 0.000 18.490 4.280 20.440 ;
        RECT 0.000 22.280 4.280 24.230 ;
        RECT 0.000 24.230 5.830 24.610 ;
        RECT 0.000 24.610 4.280 26.560 ;
        RECT 0.000 28.400 4.280 30.350 ;
        RECT 0.000 30.350 6.250 30.730 ;
        RECT 0.000 30.730 4.280 32.680 ;
        RECT 4.190 0.000 36.050 0.380 ;
        RECT 7.450 3.920 11.730 5.870 ;
        RECT 7.450 5.870 12.020 6.250 ;
        RECT 7.450 6.250 11.730 8.200 ;
        RECT 7.450 16.160 11.730 18.110 ;
        RECT 7.450 18.110 12.860 18.490 ;
        RECT 7.450 18.490 11.730 20.440 ;
        RECT 7.450 28.400 11.730 30.350 ;
        RECT 7.450 30.350 13.700 30.730 ;
        RECT 7.450 30.730 11.730 32.680 ;
        RECT 14.900 3.920 19.180 5.870 ;
        RECT 14.900 5.870 19.470 6.250 ;
        RECT 14.900 6.250 19.180 8.200 ;
        RECT 14.900 28.400 19.180 30.350 ;
        RECT 14.900 30.350 21.150 30.730 ;
        RECT 14.900 30.730 19.180 32.680 ;
        RECT 22.350 3.920 26.630 5.870 ;
        RECT 22.350 5.870 26.920 6.250 ;
        RECT 22.350 6.250 26.630 8.200 ;
        RECT 22.350 16.160 26.630 18.110 ;
        RECT 22.350 18.110 27.760 18.490 ;
        RECT 22.350 18.490 26.630 20.440 ;
        RECT 22.350 28.400 26.630 30.350 ;
        RECT 22.350 30.350 28.600 30.730 ;
        RECT 22.350 30.730 26.630 32.680 ;
        RECT 29.800 3.920 34.080 5.870 ;
        RECT 29.800 5.870 34.370 6.250 ;
        RECT 29.800 6.250 34.080 8.200 ;
        RECT 29.800 10.040 34.080 11.990 ;
        RECT 29.800 11.990 34.790 12.370 ;
        RECT 29.800 12.370 34.080 14.320 ;
        RECT 29.800 16.160 34.080 18.110 ;
        RECT 29.800 18.110 35.210 18.490 ;
        RECT 29.800 18.490 34.080 20.440 ;
        RECT 29.800 22.280 34.080 24.230 ;
        RECT 29.800 24.230 35.630 24.610 ;
        RECT 29.800 24.610 34.080 26.560 ;
        RECT 29.800 28.400 34.080 30.350 ;
        RECT 29.800 30.350 36.050 30.730 ;
        RECT 29.800 30.730 34.080 32.680 ;
    END
  END DUM
  OBS
    LAYER met2 ;
      RECT 4.240 0.005 4.520 6.245 ;
      RECT 4.660 0.005 4.940 12.365 ;
      RECT 5.080 0.005 5.360 18.485 ;
      RECT 5.500 0.005 5.780 24.605 ;
      RECT 5.920 0.005 6.200 30.725 ;
      RECT 11.690 0.005 11.970 6.245 ;
      RECT 12.110 0.785 12.390 12.365 ;
      RECT 12.530 0.005 12.810 18.485 ;
      RECT 12.950 0.785 13.230 24.605 ;
      RECT 13.370 0.005 13.650 30.725 ;
      RECT 19.140 0.005 19.420 6.245 ;
      RECT 19.560 1.565 19.840 12.365 ;
      RECT 19.980 2.345 20.260 18.485 ;
      RECT 20.400 1.565 20.680 24.605 ;
      RECT 20.820 0.005 21.100 30.725 ;
      RECT 26.590 0.005 26.870 6.245 ;
      RECT 27.010 0.785 27.290 12.365 ;
      RECT 27.430 0.005 27.710 18.485 ;
      RECT 27.850 0.785 28.130 24.605 ;
      RECT 28.270 0.005 28.550 30.725 ;
      RECT 34.040 0.005 34.320 6.245 ;
      RECT 34.460 0.005 34.740 12.365 ;
      RECT 34.880 0.005 35.160 18.485 ;
      RECT 35.300 0.005 35.580 24.605 ;
      RECT 35.720 0.005 36.000 30.725 ;
    LAYER met3 ;
      RECT 36.450 20.130 36.830 21.130 ;
      RECT 37.230 15.050 37.610 27.670 ;
      RECT 38.010 14.320 38.390 28.400 ;
    LAYER met4 ;
      RECT 0.375 4.295 3.905 5.895 ;
      RECT 0.375 5.895 4.545 6.225 ;
      RECT 0.375 6.225 3.905 7.825 ;
      RECT 0.375 10.415 3.905 12.015 ;
      RECT 0.375 12.015 4.545 12.345 ;
      RECT 0.375 12.345 3.905 13.945 ;
      RECT 0.375 16.535 3.905 18.135 ;
      RECT 0.375 18.135 4.545 18.465 ;
      RECT 0.375 18.465 3.905 20.065 ;
      RECT 0.375 22.655 3.905 24.255 ;
      RECT 0.375 24.255 4.545 24.585 ;
      RECT 0.375 24.585 3.905 26.185 ;
      RECT 0.375 28.775 3.905 30.375 ;
      RECT 0.375 30.375 4.545 30.705 ;
      RECT 0.375 30.705 3.905 32.305 ;
      RECT 7.825 4.295 11.355 5.895 ;
      RECT 7.825 5.895 11.995 6.225 ;
      RECT 7.825 6.225 11.355 7.825 ;
      RECT 7.825 16.535 11.355 18.135 ;
      RECT 7.825 18.135 11.995 18.465 ;
      RECT 7.825 18.465 11.355 20.065 ;
      RECT 7.825 28.775 11.355 30.375 ;
      RECT 7.825 30.375 11.995 30.705 ;
      RECT 7.825 30.705 11.355 32.305 ;
      RECT 15.275 4.295 18.805 5.895 ;
      RECT 15.275 5.895 19.445 6.225 ;
      RECT 15.275 6.225 18.805 7.825 ;
      RECT 15.275 28.775 18.805 30.375 ;
      RECT 15.275 30.375 19.445 30.705 ;
      RECT 15.275 30.705 18.805 32.305 ;
      RECT 22.725 4.295 26.255 5.895 ;
      RECT 22.725 5.895 26.895 6.225 ;
      RECT 22.725 6.225 26.255 7.825 ;
      RECT 22.725 16.535 26.255 18.135 ;
      RECT 22.725 18.135 26.895 18.465 ;
      RECT 22.725 18.465 26.255 20.065 ;
      RECT 22.725 28.775 26.255 30.375 ;
      RECT 22.725 30.375 26.895 30.705 ;
      RECT 22.725 30.705 26.255 32.305 ;
      RECT 30.175 4.295 33.705 5.895 ;
      RECT 30.175 5.895 34.345 6.225 ;
      RECT 30.175 6.225 33.705 7.825 ;
      RECT 30.175 10.415 33.705 12.015 ;
      RECT 30.175 12.015 34.345 12.345 ;
      RECT 30.175 12.345 33.705 13.945 ;
      RECT 30.175 16.535 33.705 18.135 ;
      RECT 30.175 18.135 34.345 18.465 ;
      RECT 30.175 18.465 33.705 20.065 ;
      RECT 30.175 22.655 33.705 24.255 ;
      RECT 30.175 24.255 34.345 24.585 ;
      RECT 30.175 24.585 33.705 26.185 ;
      RECT 30.175 28.775 33.705 30.375 ;
      RECT 30.175 30.375 34.345 30.705 ;
      RECT 30.175 30.705 33.705 32.305 ;
  END
END mim_m3_s4_cbc_xax_cbc
END LIBRARY
