# mos_nfet_01v8_w1_l1_f16: written by riolay.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mos_nfet_01v8_w1_l1_f16
  CLASS BLOCK ;
  FOREIGN mos_nfet_01v8_w1_l1_f16 0 0 ;
  ORIGIN 0 0 ;
  SIZE 22.490 BY 4.140 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.140 3.115 20.350 3.375 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.860 2.715 21.630 2.975 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.860 0.765 21.630 1.025 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 22.365 0.465 ;
        RECT 0.125 0.465 0.465 3.675 ;
        RECT 0.125 3.675 22.365 4.015 ;
        RECT 22.025 0.465 22.365 3.675 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 22.365 0.465 ;
      RECT 0.125 0.465 0.465 3.675 ;
      RECT 0.125 3.675 22.365 4.015 ;
      RECT 0.840 2.750 1.170 2.940 ;
      RECT 0.920 0.810 1.090 2.375 ;
      RECT 2.200 1.365 2.370 3.330 ;
      RECT 3.400 2.750 3.730 2.940 ;
      RECT 3.480 0.810 3.650 2.375 ;
      RECT 4.760 1.365 4.930 3.330 ;
      RECT 5.960 2.750 6.290 2.940 ;
      RECT 6.040 0.810 6.210 2.375 ;
      RECT 7.320 1.365 7.490 3.330 ;
      RECT 8.520 2.750 8.850 2.940 ;
      RECT 8.600 0.810 8.770 2.375 ;
      RECT 9.880 1.365 10.050 3.330 ;
      RECT 11.080 2.750 11.410 2.940 ;
      RECT 11.160 0.810 11.330 2.375 ;
      RECT 12.440 1.365 12.610 3.330 ;
      RECT 13.640 2.750 13.970 2.940 ;
      RECT 13.720 0.810 13.890 2.375 ;
      RECT 15.000 1.365 15.170 3.330 ;
      RECT 16.200 2.750 16.530 2.940 ;
      RECT 16.280 0.810 16.450 2.375 ;
      RECT 17.560 1.365 17.730 3.330 ;
      RECT 18.760 2.750 19.090 2.940 ;
      RECT 18.840 0.810 19.010 2.375 ;
      RECT 20.120 1.365 20.290 3.330 ;
      RECT 21.320 2.750 21.650 2.940 ;
      RECT 21.400 0.810 21.570 2.375 ;
      RECT 22.025 0.465 22.365 3.675 ;
  END
END mos_nfet_01v8_w1_l1_f16
END LIBRARY
