# mirror_pfet_01v8_lvt_w2_l2_r1x2_bab: written by riolay.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_pfet_01v8_lvt_w2_l2_r1x2_bab
  CLASS BLOCK ;
  FOREIGN mirror_pfet_01v8_lvt_w2_l2_r1x2_bab 0 0 ;
  ORIGIN 0 0 ;
  SIZE 21.460 BY 5.190 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.745 3.770 17.715 4.000 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.745 4.140 17.715 4.370 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.745 0.820 17.715 1.050 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 21.280 0.520 ;
        RECT 0.180 0.520 0.520 4.670 ;
        RECT 0.180 4.670 21.280 5.010 ;
        RECT 20.940 0.520 21.280 4.670 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 21.280 0.520 ;
      RECT 0.180 0.520 0.520 3.790 ;
      RECT 0.180 3.790 3.425 3.980 ;
      RECT 0.180 3.980 0.520 4.670 ;
      RECT 0.180 4.670 21.280 5.010 ;
      RECT 0.975 1.395 1.145 3.790 ;
      RECT 3.255 1.395 3.425 3.790 ;
      RECT 3.725 3.790 4.055 3.980 ;
      RECT 3.805 0.850 3.975 3.425 ;
      RECT 6.085 1.395 6.255 4.340 ;
      RECT 8.285 3.790 8.615 3.980 ;
      RECT 8.365 0.850 8.535 3.425 ;
      RECT 10.645 1.395 10.815 3.970 ;
      RECT 12.845 3.790 13.175 3.980 ;
      RECT 12.925 0.850 13.095 3.425 ;
      RECT 15.205 1.395 15.375 4.340 ;
      RECT 17.405 3.790 17.735 3.980 ;
      RECT 17.485 0.850 17.655 3.425 ;
      RECT 18.035 1.395 18.205 3.790 ;
      RECT 18.035 3.790 21.280 3.980 ;
      RECT 20.315 1.395 20.485 3.790 ;
      RECT 20.940 0.520 21.280 3.790 ;
      RECT 20.940 3.980 21.280 4.670 ;
  END
END mirror_pfet_01v8_lvt_w2_l2_r1x2_bab
END LIBRARY
