# centroid_pfet_01v8_lvt_w2_l2_u2x2x4x8_shared_dcda_bdcd_dcdb_adcd: written by riolay.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO centroid_pfet_01v8_lvt_w2_l2_u2x2x4x8_shared_dcda_bdcd_dcdb_adcd
  CLASS BLOCK ;
  FOREIGN centroid_pfet_01v8_lvt_w2_l2_u2x2x4x8_shared_dcda_bdcd_dcdb_adcd 0 0 ;
  ORIGIN 0 0 ;
  SIZE 27.365 BY 33.475 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.460 10.135 24.545 10.395 ;
        RECT 19.140 26.830 24.545 27.090 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.460 21.665 24.945 21.925 ;
        RECT 19.140 16.100 24.945 16.360 ;
    END
  END DB
  PIN DC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 10.020 16.500 25.345 16.760 ;
        RECT 10.020 27.630 25.345 27.890 ;
        RECT 14.580 10.935 25.345 11.195 ;
        RECT 14.580 22.065 25.345 22.325 ;
    END
  END DC
  PIN DD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.475 16.900 25.745 17.160 ;
        RECT 5.475 28.030 25.745 28.290 ;
        RECT 10.035 11.335 25.745 11.595 ;
        RECT 10.035 22.465 25.745 22.725 ;
    END
  END DD
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.195 9.735 26.145 9.995 ;
        RECT 3.195 15.300 26.145 15.560 ;
        RECT 3.195 20.865 26.145 21.125 ;
        RECT 3.195 26.430 26.145 26.690 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.915 6.785 26.545 7.045 ;
        RECT 0.915 12.350 26.545 12.610 ;
        RECT 0.915 17.915 26.545 18.175 ;
        RECT 0.915 23.480 26.545 23.740 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 27.185 0.520 ;
        RECT 0.180 0.520 0.520 0.820 ;
        RECT 0.180 0.820 27.185 1.080 ;
        RECT 0.180 1.080 0.520 1.220 ;
        RECT 0.180 1.220 27.185 1.480 ;
        RECT 0.180 1.480 0.520 4.170 ;
        RECT 0.180 4.170 27.185 4.430 ;
        RECT 0.180 4.430 0.520 29.045 ;
        RECT 0.180 29.045 27.185 29.305 ;
        RECT 0.180 29.305 0.520 31.995 ;
        RECT 0.180 31.995 27.185 32.255 ;
        RECT 0.180 32.255 0.520 32.395 ;
        RECT 0.180 32.395 27.185 32.655 ;
        RECT 0.180 32.655 0.520 32.955 ;
        RECT 0.180 32.955 27.185 33.295 ;
        RECT 26.845 0.520 27.185 0.820 ;
        RECT 26.845 1.080 27.185 1.220 ;
        RECT 26.845 1.480 27.185 4.170 ;
        RECT 26.845 4.430 27.185 29.045 ;
        RECT 26.845 29.305 27.185 31.995 ;
        RECT 26.845 32.255 27.185 32.395 ;
        RECT 26.845 32.655 27.185 32.955 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 27.185 0.520 ;
      RECT 0.180 0.520 0.520 6.420 ;
      RECT 0.180 6.420 2.365 6.610 ;
      RECT 0.180 6.610 0.520 11.985 ;
      RECT 0.180 11.985 2.365 12.175 ;
      RECT 0.180 12.175 0.520 17.550 ;
      RECT 0.180 17.550 2.365 17.740 ;
      RECT 0.180 17.740 0.520 23.115 ;
      RECT 0.180 23.115 2.365 23.305 ;
      RECT 0.180 23.305 0.520 32.955 ;
      RECT 0.180 32.955 27.185 33.295 ;
      RECT 0.895 1.255 1.225 1.445 ;
      RECT 0.895 32.030 1.225 32.220 ;
      RECT 0.975 1.810 1.145 4.385 ;
      RECT 0.975 6.830 1.145 9.405 ;
      RECT 0.975 12.395 1.145 14.970 ;
      RECT 0.975 17.960 1.145 20.535 ;
      RECT 0.975 23.525 1.145 26.100 ;
      RECT 0.975 29.090 1.145 31.665 ;
      RECT 3.175 9.770 3.505 9.960 ;
      RECT 3.175 15.335 3.505 15.525 ;
      RECT 3.175 20.900 3.505 21.090 ;
      RECT 3.175 26.465 3.505 26.655 ;
      RECT 3.255 0.865 3.425 3.840 ;
      RECT 3.255 6.830 3.425 9.405 ;
      RECT 3.255 12.395 3.425 14.970 ;
      RECT 3.255 17.960 3.425 20.535 ;
      RECT 3.255 23.525 3.425 26.100 ;
      RECT 3.255 29.635 3.425 32.610 ;
      RECT 5.455 1.255 5.785 1.445 ;
      RECT 5.455 32.030 5.785 32.220 ;
      RECT 5.535 1.810 5.705 4.385 ;
      RECT 5.535 7.375 5.705 10.350 ;
      RECT 5.535 12.940 5.705 17.115 ;
      RECT 5.535 18.505 5.705 21.880 ;
      RECT 5.535 24.070 5.705 28.245 ;
      RECT 5.535 29.090 5.705 31.665 ;
      RECT 7.735 9.770 8.065 9.960 ;
      RECT 7.735 15.335 8.065 15.525 ;
      RECT 7.735 20.900 8.065 21.090 ;
      RECT 7.735 26.465 8.065 26.655 ;
      RECT 7.815 0.865 7.985 3.840 ;
      RECT 7.815 6.830 7.985 9.405 ;
      RECT 7.815 12.395 7.985 14.970 ;
      RECT 7.815 17.960 7.985 20.535 ;
      RECT 7.815 23.525 7.985 26.100 ;
      RECT 7.815 29.635 7.985 32.610 ;
      RECT 10.015 1.255 10.345 1.445 ;
      RECT 10.015 32.030 10.345 32.220 ;
      RECT 10.095 1.810 10.265 4.385 ;
      RECT 10.095 7.375 10.265 11.550 ;
      RECT 10.095 12.940 10.265 16.715 ;
      RECT 10.095 18.505 10.265 22.680 ;
      RECT 10.095 24.070 10.265 27.845 ;
      RECT 10.095 29.090 10.265 31.665 ;
      RECT 12.295 9.770 12.625 9.960 ;
      RECT 12.295 15.335 12.625 15.525 ;
      RECT 12.295 20.900 12.625 21.090 ;
      RECT 12.295 26.465 12.625 26.655 ;
      RECT 12.375 0.865 12.545 3.840 ;
      RECT 12.375 6.830 12.545 9.405 ;
      RECT 12.375 12.395 12.545 14.970 ;
      RECT 12.375 17.960 12.545 20.535 ;
      RECT 12.375 23.525 12.545 26.100 ;
      RECT 12.375 29.635 12.545 32.610 ;
      RECT 14.575 1.255 14.905 1.445 ;
      RECT 14.575 32.030 14.905 32.220 ;
      RECT 14.655 1.810 14.825 4.385 ;
      RECT 14.655 7.375 14.825 11.150 ;
      RECT 14.655 12.940 14.825 17.115 ;
      RECT 14.655 18.505 14.825 22.280 ;
      RECT 14.655 24.070 14.825 28.245 ;
      RECT 14.655 29.090 14.825 31.665 ;
      RECT 16.855 9.770 17.185 9.960 ;
      RECT 16.855 15.335 17.185 15.525 ;
      RECT 16.855 20.900 17.185 21.090 ;
      RECT 16.855 26.465 17.185 26.655 ;
      RECT 16.935 0.865 17.105 3.840 ;
      RECT 16.935 6.830 17.105 9.405 ;
      RECT 16.935 12.395 17.105 14.970 ;
      RECT 16.935 17.960 17.105 20.535 ;
      RECT 16.935 23.525 17.105 26.100 ;
      RECT 16.935 29.635 17.105 32.610 ;
      RECT 19.135 1.255 19.465 1.445 ;
      RECT 19.135 32.030 19.465 32.220 ;
      RECT 19.215 1.810 19.385 4.385 ;
      RECT 19.215 7.375 19.385 11.550 ;
      RECT 19.215 12.940 19.385 16.315 ;
      RECT 19.215 18.505 19.385 22.680 ;
      RECT 19.215 24.070 19.385 27.045 ;
      RECT 19.215 29.090 19.385 31.665 ;
      RECT 21.415 9.770 21.745 9.960 ;
      RECT 21.415 15.335 21.745 15.525 ;
      RECT 21.415 20.900 21.745 21.090 ;
      RECT 21.415 26.465 21.745 26.655 ;
      RECT 21.495 0.865 21.665 3.840 ;
      RECT 21.495 6.830 21.665 9.405 ;
      RECT 21.495 12.395 21.665 14.970 ;
      RECT 21.495 17.960 21.665 20.535 ;
      RECT 21.495 23.525 21.665 26.100 ;
      RECT 21.495 29.635 21.665 32.610 ;
      RECT 22.555 6.420 27.185 6.610 ;
      RECT 22.555 11.985 27.185 12.175 ;
      RECT 22.555 17.550 27.185 17.740 ;
      RECT 22.555 23.115 27.185 23.305 ;
      RECT 23.695 1.255 24.025 1.445 ;
      RECT 23.695 32.030 24.025 32.220 ;
      RECT 23.775 1.810 23.945 4.385 ;
      RECT 23.775 6.830 23.945 9.405 ;
      RECT 23.775 12.395 23.945 14.970 ;
      RECT 23.775 17.960 23.945 20.535 ;
      RECT 23.775 23.525 23.945 26.100 ;
      RECT 23.775 29.090 23.945 31.665 ;
      RECT 26.845 0.520 27.185 6.420 ;
      RECT 26.845 6.610 27.185 11.985 ;
      RECT 26.845 12.175 27.185 17.550 ;
      RECT 26.845 17.740 27.185 23.115 ;
      RECT 26.845 23.305 27.185 32.955 ;
    LAYER met2 ;
      RECT 24.255 10.105 24.515 27.120 ;
      RECT 24.655 16.070 24.915 21.955 ;
      RECT 25.055 10.905 25.315 27.920 ;
      RECT 25.455 11.305 25.715 28.320 ;
      RECT 25.855 9.705 26.115 26.720 ;
      RECT 26.255 6.755 26.515 23.770 ;
  END
END centroid_pfet_01v8_lvt_w2_l2_u2x2x4x8_shared_dcda_bdcd_dcdb_adcd
END LIBRARY
