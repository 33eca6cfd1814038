# mos_pfet_01v8_lvt_w1_l0p5_f2: written by riolay.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mos_pfet_01v8_lvt_w1_l0p5_f2
  CLASS BLOCK ;
  FOREIGN mos_pfet_01v8_lvt_w1_l0p5_f2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.680 BY 4.250 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.680 3.170 2.000 3.430 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.915 2.770 2.765 3.030 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.915 0.820 2.765 1.080 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 3.500 0.520 ;
        RECT 0.180 0.520 0.520 3.730 ;
        RECT 0.180 3.730 3.500 4.070 ;
        RECT 3.160 0.520 3.500 3.730 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 3.500 0.520 ;
      RECT 0.180 0.520 0.520 3.730 ;
      RECT 0.180 3.730 3.500 4.070 ;
      RECT 0.895 2.805 1.225 2.995 ;
      RECT 0.975 0.865 1.145 2.430 ;
      RECT 1.755 1.420 1.925 3.385 ;
      RECT 2.455 2.805 2.785 2.995 ;
      RECT 2.535 0.865 2.705 2.430 ;
      RECT 3.160 0.520 3.500 3.730 ;
  END
END mos_pfet_01v8_lvt_w1_l0p5_f2
END LIBRARY
