# mos_nfet_01v8_w1_l0p5_f2: written by riolay.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mos_nfet_01v8_w1_l0p5_f2
  CLASS BLOCK ;
  FOREIGN mos_nfet_01v8_w1_l0p5_f2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.570 BY 4.080 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.860 3.085 2.710 3.315 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.860 2.715 2.710 2.945 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.860 0.765 2.710 0.995 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 3.445 0.465 ;
        RECT 0.125 0.465 0.465 3.615 ;
        RECT 0.125 3.615 3.445 3.955 ;
        RECT 3.105 0.465 3.445 3.615 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 3.445 0.465 ;
      RECT 0.125 0.465 0.465 3.615 ;
      RECT 0.125 3.615 3.445 3.955 ;
      RECT 0.840 2.735 1.170 2.925 ;
      RECT 0.920 0.795 1.090 2.360 ;
      RECT 1.700 1.350 1.870 3.285 ;
      RECT 2.400 2.735 2.730 2.925 ;
      RECT 2.480 0.795 2.650 2.360 ;
      RECT 3.105 0.465 3.445 3.615 ;
  END
END mos_nfet_01v8_w1_l0p5_f2
END LIBRARY
