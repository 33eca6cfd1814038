# mos_nfet_01v8_lvt_w1_l0p5_f2: written by riolay.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mos_nfet_01v8_lvt_w1_l0p5_f2
  CLASS BLOCK ;
  FOREIGN mos_nfet_01v8_lvt_w1_l0p5_f2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.570 BY 4.140 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.625 3.115 1.945 3.375 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.860 2.715 2.710 2.975 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.860 0.765 2.710 1.025 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 3.445 0.465 ;
        RECT 0.125 0.465 0.465 3.675 ;
        RECT 0.125 3.675 3.445 4.015 ;
        RECT 3.105 0.465 3.445 3.675 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 3.445 0.465 ;
      RECT 0.125 0.465 0.465 3.675 ;
      RECT 0.125 3.675 3.445 4.015 ;
      RECT 0.840 2.750 1.170 2.940 ;
      RECT 0.920 0.810 1.090 2.375 ;
      RECT 1.700 1.365 1.870 3.330 ;
      RECT 2.400 2.750 2.730 2.940 ;
      RECT 2.480 0.810 2.650 2.375 ;
      RECT 3.105 0.465 3.445 3.675 ;
  END
END mos_nfet_01v8_lvt_w1_l0p5_f2
END LIBRARY
