# mos_pfet_01v8_lvt_w2_l2_f6: written by riolay.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mos_pfet_01v8_lvt_w2_l2_f6
  CLASS BLOCK ;
  FOREIGN mos_pfet_01v8_lvt_w2_l2_f6 0 0 ;
  ORIGIN 0 0 ;
  SIZE 15.800 BY 5.250 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.195 4.170 12.605 4.430 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.915 3.770 14.885 4.030 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.915 0.820 14.885 1.080 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 15.620 0.520 ;
        RECT 0.180 0.520 0.520 4.730 ;
        RECT 0.180 4.730 15.620 5.070 ;
        RECT 15.280 0.520 15.620 4.730 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 15.620 0.520 ;
      RECT 0.180 0.520 0.520 4.730 ;
      RECT 0.180 4.730 15.620 5.070 ;
      RECT 0.895 3.805 1.225 3.995 ;
      RECT 0.975 0.865 1.145 3.440 ;
      RECT 3.255 1.410 3.425 4.385 ;
      RECT 5.455 3.805 5.785 3.995 ;
      RECT 5.535 0.865 5.705 3.440 ;
      RECT 7.815 1.410 7.985 4.385 ;
      RECT 10.015 3.805 10.345 3.995 ;
      RECT 10.095 0.865 10.265 3.440 ;
      RECT 12.375 1.410 12.545 4.385 ;
      RECT 14.575 3.805 14.905 3.995 ;
      RECT 14.655 0.865 14.825 3.440 ;
      RECT 15.280 0.520 15.620 4.730 ;
  END
END mos_pfet_01v8_lvt_w2_l2_f6
END LIBRARY
