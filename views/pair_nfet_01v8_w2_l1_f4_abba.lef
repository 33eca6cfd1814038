# pair_nfet_01v8_w2_l1_f4_abba: written by riolay.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_nfet_01v8_w2_l1_f4_abba
  CLASS BLOCK ;
  FOREIGN pair_nfet_01v8_w2_l1_f4_abba 0 0 ;
  ORIGIN 0 0 ;
  SIZE 14.810 BY 6.395 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.420 4.970 11.390 5.230 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.980 5.370 8.830 5.630 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.140 4.570 12.670 4.830 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.420 1.620 11.390 1.880 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.860 1.220 13.950 1.480 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 14.685 0.465 ;
        RECT 0.125 0.465 0.465 5.930 ;
        RECT 0.125 5.930 14.685 6.270 ;
        RECT 14.345 0.465 14.685 5.930 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 14.685 0.465 ;
      RECT 0.125 0.465 0.465 0.855 ;
      RECT 0.125 0.855 1.810 1.045 ;
      RECT 0.125 1.045 0.465 5.930 ;
      RECT 0.125 5.930 14.685 6.270 ;
      RECT 0.920 1.265 1.090 4.240 ;
      RECT 2.120 4.605 2.450 4.795 ;
      RECT 2.200 1.265 2.370 4.240 ;
      RECT 3.400 1.655 3.730 1.845 ;
      RECT 3.480 2.210 3.650 5.185 ;
      RECT 4.680 4.605 5.010 4.795 ;
      RECT 4.760 1.265 4.930 4.240 ;
      RECT 5.960 1.655 6.290 1.845 ;
      RECT 6.040 2.210 6.210 5.585 ;
      RECT 7.240 4.605 7.570 4.795 ;
      RECT 7.320 1.265 7.490 4.240 ;
      RECT 8.520 1.655 8.850 1.845 ;
      RECT 8.600 2.210 8.770 5.585 ;
      RECT 9.800 4.605 10.130 4.795 ;
      RECT 9.880 1.265 10.050 4.240 ;
      RECT 11.080 1.655 11.410 1.845 ;
      RECT 11.160 2.210 11.330 5.185 ;
      RECT 12.360 4.605 12.690 4.795 ;
      RECT 12.440 1.265 12.610 4.240 ;
      RECT 13.000 0.855 14.685 1.045 ;
      RECT 13.720 1.265 13.890 4.240 ;
      RECT 14.345 0.465 14.685 0.855 ;
      RECT 14.345 1.045 14.685 5.930 ;
  END
END pair_nfet_01v8_w2_l1_f4_abba
END LIBRARY
