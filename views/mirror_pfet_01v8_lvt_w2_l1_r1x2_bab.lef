# mirror_pfet_01v8_lvt_w2_l1_r1x2_bab: written by riolay.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_pfet_01v8_lvt_w2_l1_r1x2_bab
  CLASS BLOCK ;
  FOREIGN mirror_pfet_01v8_lvt_w2_l1_r1x2_bab 0 0 ;
  ORIGIN 0 0 ;
  SIZE 13.460 BY 5.190 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.745 3.770 10.715 4.000 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.745 4.140 10.715 4.370 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.745 0.820 10.715 1.050 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 13.280 0.520 ;
        RECT 0.180 0.520 0.520 4.670 ;
        RECT 0.180 4.670 13.280 5.010 ;
        RECT 12.940 0.520 13.280 4.670 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 13.280 0.520 ;
      RECT 0.180 0.520 0.520 3.790 ;
      RECT 0.180 3.790 2.425 3.980 ;
      RECT 0.180 3.980 0.520 4.670 ;
      RECT 0.180 4.670 13.280 5.010 ;
      RECT 0.975 1.395 1.145 3.790 ;
      RECT 2.255 1.395 2.425 3.790 ;
      RECT 2.725 3.790 3.055 3.980 ;
      RECT 2.805 0.850 2.975 3.425 ;
      RECT 4.085 1.395 4.255 4.340 ;
      RECT 5.285 3.790 5.615 3.980 ;
      RECT 5.365 0.850 5.535 3.425 ;
      RECT 6.645 1.395 6.815 3.970 ;
      RECT 7.845 3.790 8.175 3.980 ;
      RECT 7.925 0.850 8.095 3.425 ;
      RECT 9.205 1.395 9.375 4.340 ;
      RECT 10.405 3.790 10.735 3.980 ;
      RECT 10.485 0.850 10.655 3.425 ;
      RECT 11.035 1.395 11.205 3.790 ;
      RECT 11.035 3.790 13.280 3.980 ;
      RECT 12.315 1.395 12.485 3.790 ;
      RECT 12.940 0.520 13.280 3.790 ;
      RECT 12.940 3.980 13.280 4.670 ;
  END
END mirror_pfet_01v8_lvt_w2_l1_r1x2_bab
END LIBRARY
