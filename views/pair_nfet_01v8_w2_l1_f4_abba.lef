# pair_nfet_01v8_w2_l1_f4_abba: written by riolay.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_nfet_01v8_w2_l1_f4_abba
  CLASS BLOCK ;
  FOREIGN pair_nfet_01v8_w2_l1_f4_abba 0 0 ;
  ORIGIN 0 0 ;
  SIZE 15.910 BY 5.820 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.690 4.455 13.220 4.685 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.690 4.825 13.220 5.055 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.690 4.085 13.220 4.315 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.690 1.135 13.220 1.365 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.690 0.765 13.220 0.995 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 15.785 0.465 ;
        RECT 0.125 0.465 0.465 5.355 ;
        RECT 0.125 5.355 15.785 5.695 ;
        RECT 15.445 0.465 15.785 5.355 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 15.785 0.465 ;
      RECT 0.125 0.465 0.465 4.105 ;
      RECT 0.125 4.105 2.370 4.295 ;
      RECT 0.125 4.295 0.465 5.355 ;
      RECT 0.125 5.355 15.785 5.695 ;
      RECT 0.920 1.710 1.090 4.105 ;
      RECT 2.200 1.710 2.370 4.105 ;
      RECT 2.670 4.105 3.000 4.295 ;
      RECT 2.750 0.795 2.920 3.740 ;
      RECT 3.950 1.155 4.280 1.345 ;
      RECT 4.030 1.710 4.200 4.655 ;
      RECT 5.230 4.105 5.560 4.295 ;
      RECT 5.310 0.795 5.480 3.740 ;
      RECT 6.510 1.155 6.840 1.345 ;
      RECT 6.590 1.710 6.760 5.025 ;
      RECT 7.790 4.105 8.120 4.295 ;
      RECT 7.870 0.795 8.040 3.740 ;
      RECT 9.070 1.155 9.400 1.345 ;
      RECT 9.150 1.710 9.320 5.025 ;
      RECT 10.350 4.105 10.680 4.295 ;
      RECT 10.430 0.795 10.600 3.740 ;
      RECT 11.630 1.155 11.960 1.345 ;
      RECT 11.710 1.710 11.880 4.655 ;
      RECT 12.910 4.105 13.240 4.295 ;
      RECT 12.990 0.795 13.160 3.740 ;
      RECT 13.540 1.710 13.710 4.105 ;
      RECT 13.540 4.105 15.785 4.295 ;
      RECT 14.820 1.710 14.990 4.105 ;
      RECT 15.445 0.465 15.785 4.105 ;
      RECT 15.445 4.295 15.785 5.355 ;
  END
END pair_nfet_01v8_w2_l1_f4_abba
END LIBRARY
