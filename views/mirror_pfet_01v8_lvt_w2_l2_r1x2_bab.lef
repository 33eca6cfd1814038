# mirror_pfet_01v8_lvt_w2_l2_r1x2_bab: written by riolay.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_pfet_01v8_lvt_w2_l2_r1x2_bab
  CLASS BLOCK ;
  FOREIGN mirror_pfet_01v8_lvt_w2_l2_r1x2_bab 0 0 ;
  ORIGIN 0 0 ;
  SIZE 21.460 BY 5.250 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.745 3.770 17.715 4.030 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.025 4.170 15.435 4.430 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.745 0.820 17.715 1.080 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 21.280 0.520 ;
        RECT 0.180 0.520 0.520 4.730 ;
        RECT 0.180 4.730 21.280 5.070 ;
        RECT 20.940 0.520 21.280 4.730 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 21.280 0.520 ;
      RECT 0.180 0.520 0.520 3.805 ;
      RECT 0.180 3.805 3.425 3.995 ;
      RECT 0.180 3.995 0.520 4.730 ;
      RECT 0.180 4.730 21.280 5.070 ;
      RECT 0.975 1.410 1.145 3.805 ;
      RECT 3.255 1.410 3.425 3.805 ;
      RECT 3.725 3.805 4.055 3.995 ;
      RECT 3.805 0.865 3.975 3.440 ;
      RECT 6.085 1.410 6.255 4.385 ;
      RECT 8.285 3.805 8.615 3.995 ;
      RECT 8.365 0.865 8.535 3.440 ;
      RECT 10.645 1.410 10.815 3.985 ;
      RECT 12.845 3.805 13.175 3.995 ;
      RECT 12.925 0.865 13.095 3.440 ;
      RECT 15.205 1.410 15.375 4.385 ;
      RECT 17.405 3.805 17.735 3.995 ;
      RECT 17.485 0.865 17.655 3.440 ;
      RECT 18.035 1.410 18.205 3.805 ;
      RECT 18.035 3.805 21.280 3.995 ;
      RECT 20.315 1.410 20.485 3.805 ;
      RECT 20.940 0.520 21.280 3.805 ;
      RECT 20.940 3.995 21.280 4.730 ;
  END
END mirror_pfet_01v8_lvt_w2_l2_r1x2_bab
END LIBRARY
