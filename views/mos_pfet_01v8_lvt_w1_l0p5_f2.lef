# mos_pfet_01v8_lvt_w1_l0p5_f2: written by riolay.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mos_pfet_01v8_lvt_w1_l0p5_f2
  CLASS BLOCK ;
  FOREIGN mos_pfet_01v8_lvt_w1_l0p5_f2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.680 BY 4.190 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.915 3.140 2.765 3.370 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.915 2.770 2.765 3.000 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.915 0.820 2.765 1.050 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 3.500 0.520 ;
        RECT 0.180 0.520 0.520 3.670 ;
        RECT 0.180 3.670 3.500 4.010 ;
        RECT 3.160 0.520 3.500 3.670 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 3.500 0.520 ;
      RECT 0.180 0.520 0.520 3.670 ;
      RECT 0.180 3.670 3.500 4.010 ;
      RECT 0.895 2.790 1.225 2.980 ;
      RECT 0.975 0.850 1.145 2.415 ;
      RECT 1.755 1.405 1.925 3.340 ;
      RECT 2.455 2.790 2.785 2.980 ;
      RECT 2.535 0.850 2.705 2.415 ;
      RECT 3.160 0.520 3.500 3.670 ;
  END
END mos_pfet_01v8_lvt_w1_l0p5_f2
END LIBRARY
