# pair_nfet_01v8_w2_l1_f4_abba: written by riolay.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_nfet_01v8_w2_l1_f4_abba
  CLASS BLOCK ;
  FOREIGN pair_nfet_01v8_w2_l1_f4_abba 0 0 ;
  ORIGIN 0 0 ;
  SIZE 15.910 BY 5.940 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.970 4.515 11.940 4.775 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.530 4.915 9.380 5.175 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.690 4.115 13.220 4.375 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.970 1.165 11.940 1.425 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.690 0.765 13.220 1.025 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 15.785 0.465 ;
        RECT 0.125 0.465 0.465 5.475 ;
        RECT 0.125 5.475 15.785 5.815 ;
        RECT 15.445 0.465 15.785 5.475 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 15.785 0.465 ;
      RECT 0.125 0.465 0.465 4.150 ;
      RECT 0.125 4.150 2.370 4.340 ;
      RECT 0.125 4.340 0.465 5.475 ;
      RECT 0.125 5.475 15.785 5.815 ;
      RECT 0.920 1.755 1.090 4.150 ;
      RECT 2.200 1.755 2.370 4.150 ;
      RECT 2.670 4.150 3.000 4.340 ;
      RECT 2.750 0.810 2.920 3.785 ;
      RECT 3.950 1.200 4.280 1.390 ;
      RECT 4.030 1.755 4.200 4.730 ;
      RECT 5.230 4.150 5.560 4.340 ;
      RECT 5.310 0.810 5.480 3.785 ;
      RECT 6.510 1.200 6.840 1.390 ;
      RECT 6.590 1.755 6.760 5.130 ;
      RECT 7.790 4.150 8.120 4.340 ;
      RECT 7.870 0.810 8.040 3.785 ;
      RECT 9.070 1.200 9.400 1.390 ;
      RECT 9.150 1.755 9.320 5.130 ;
      RECT 10.350 4.150 10.680 4.340 ;
      RECT 10.430 0.810 10.600 3.785 ;
      RECT 11.630 1.200 11.960 1.390 ;
      RECT 11.710 1.755 11.880 4.730 ;
      RECT 12.910 4.150 13.240 4.340 ;
      RECT 12.990 0.810 13.160 3.785 ;
      RECT 13.540 1.755 13.710 4.150 ;
      RECT 13.540 4.150 15.785 4.340 ;
      RECT 14.820 1.755 14.990 4.150 ;
      RECT 15.445 0.465 15.785 4.150 ;
      RECT 15.445 4.340 15.785 5.475 ;
  END
END pair_nfet_01v8_w2_l1_f4_abba
END LIBRARY
