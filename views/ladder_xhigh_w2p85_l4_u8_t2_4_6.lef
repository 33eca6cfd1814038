# ladder_xhigh_w2p85_l4_u8_t2_4_6: written by riolay.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ladder_xhigh_w2p85_l4_u8_t2_4_6
  CLASS BLOCK ;
  FOREIGN ladder_xhigh_w2p85_l4_u8_t2_4_6 0 0 ;
  ORIGIN 0 0 ;
  SIZE 34.980 BY 10.320 ;
  PIN LOW
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.430 1.115 7.240 3.205 ;
    END
  END LOW
  PIN T2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.760 1.115 13.900 3.205 ;
    END
  END T2
  PIN T4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 14.420 1.115 20.560 3.205 ;
    END
  END T4
  PIN T6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 21.080 1.115 27.220 3.205 ;
    END
  END T6
  PIN HIGH
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 27.740 1.115 30.550 3.205 ;
    END
  END HIGH
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 34.855 0.465 ;
        RECT 0.125 0.465 0.465 1.115 ;
        RECT 0.125 1.115 3.910 3.205 ;
        RECT 0.125 3.205 0.465 7.115 ;
        RECT 0.125 7.115 3.910 9.205 ;
        RECT 0.125 9.205 0.465 9.855 ;
        RECT 0.125 9.855 34.855 10.195 ;
        RECT 31.070 1.115 34.855 3.205 ;
        RECT 31.070 7.115 34.855 9.205 ;
        RECT 34.515 0.465 34.855 1.115 ;
        RECT 34.515 3.205 34.855 7.115 ;
        RECT 34.515 9.205 34.855 9.855 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 34.855 0.465 ;
      RECT 0.125 0.465 0.465 9.855 ;
      RECT 0.125 9.855 34.855 10.195 ;
      RECT 1.080 1.080 3.930 3.240 ;
      RECT 1.080 7.080 3.930 9.240 ;
      RECT 4.410 1.080 7.260 3.240 ;
      RECT 4.410 7.080 7.260 9.240 ;
      RECT 7.740 1.080 10.590 3.240 ;
      RECT 7.740 7.080 10.590 9.240 ;
      RECT 11.070 1.080 13.920 3.240 ;
      RECT 11.070 7.080 13.920 9.240 ;
      RECT 14.400 1.080 17.250 3.240 ;
      RECT 14.400 7.080 17.250 9.240 ;
      RECT 17.730 1.080 20.580 3.240 ;
      RECT 17.730 7.080 20.580 9.240 ;
      RECT 21.060 1.080 23.910 3.240 ;
      RECT 21.060 7.080 23.910 9.240 ;
      RECT 24.390 1.080 27.240 3.240 ;
      RECT 24.390 7.080 27.240 9.240 ;
      RECT 27.720 1.080 30.570 3.240 ;
      RECT 27.720 7.080 30.570 9.240 ;
      RECT 31.050 1.080 33.900 3.240 ;
      RECT 31.050 7.080 33.900 9.240 ;
      RECT 34.515 0.465 34.855 9.855 ;
    LAYER met1 ;
      RECT 4.430 7.115 10.570 9.205 ;
      RECT 11.090 7.115 17.230 9.205 ;
      RECT 17.750 7.115 23.890 9.205 ;
      RECT 24.410 7.115 30.550 9.205 ;
  END
END ladder_xhigh_w2p85_l4_u8_t2_4_6
END LIBRARY
