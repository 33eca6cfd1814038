# mos_nfet_01v8_w2_l1_f8: written by riolay.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mos_nfet_01v8_w2_l1_f8
  CLASS BLOCK ;
  FOREIGN mos_nfet_01v8_w2_l1_f8 0 0 ;
  ORIGIN 0 0 ;
  SIZE 12.250 BY 5.140 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.140 4.115 10.110 4.375 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.860 3.715 11.390 3.975 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.860 0.765 11.390 1.025 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 12.125 0.465 ;
        RECT 0.125 0.465 0.465 4.675 ;
        RECT 0.125 4.675 12.125 5.015 ;
        RECT 11.785 0.465 12.125 4.675 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 12.125 0.465 ;
      RECT 0.125 0.465 0.465 4.675 ;
      RECT 0.125 4.675 12.125 5.015 ;
      RECT 0.840 3.750 1.170 3.940 ;
      RECT 0.920 0.810 1.090 3.385 ;
      RECT 2.200 1.355 2.370 4.330 ;
      RECT 3.400 3.750 3.730 3.940 ;
      RECT 3.480 0.810 3.650 3.385 ;
      RECT 4.760 1.355 4.930 4.330 ;
      RECT 5.960 3.750 6.290 3.940 ;
      RECT 6.040 0.810 6.210 3.385 ;
      RECT 7.320 1.355 7.490 4.330 ;
      RECT 8.520 3.750 8.850 3.940 ;
      RECT 8.600 0.810 8.770 3.385 ;
      RECT 9.880 1.355 10.050 4.330 ;
      RECT 11.080 3.750 11.410 3.940 ;
      RECT 11.160 0.810 11.330 3.385 ;
      RECT 11.785 0.465 12.125 4.675 ;
  END
END mos_nfet_01v8_w2_l1_f8
END LIBRARY
