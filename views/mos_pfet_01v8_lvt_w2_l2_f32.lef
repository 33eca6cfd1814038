# mos_pfet_01v8_lvt_w2_l2_f32: written by riolay.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mos_pfet_01v8_lvt_w2_l2_f32
  CLASS BLOCK ;
  FOREIGN mos_pfet_01v8_lvt_w2_l2_f32 0 0 ;
  ORIGIN 0 0 ;
  SIZE 75.080 BY 5.250 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.195 4.170 71.885 4.430 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.915 3.770 74.165 4.030 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.915 0.820 74.165 1.080 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 74.900 0.520 ;
        RECT 0.180 0.520 0.520 4.730 ;
        RECT 0.180 4.730 74.900 5.070 ;
        RECT 74.560 0.520 74.900 4.730 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 74.900 0.520 ;
      RECT 0.180 0.520 0.520 4.730 ;
      RECT 0.180 4.730 74.900 5.070 ;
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
      RECT 16.935 1.410 17.105 4.385 ;
      RECT 19.135 3.805 19.465 3.995 ;
      RECT 19.215 0.865 19.385 3.440 ;
      RECT 21.495 1.410 21.665 4.385 ;
      RECT 23.695 3.805 24.025 3.995 ;
      RECT 23.775 0.865 23.945 3.440 ;
      RECT 26.055 1.410 26.225 4.385 ;
      RECT 28.255 3.805 28.585 3.995 ;
      RECT 28.335 0.865 28.505 3.440 ;
      RECT 30.615 1.410 30.785 4.385 ;
      RECT 32.815 3.805 33.145 3.995 ;
      RECT 32.895 0.865 33.065 3.440 ;
      RECT 35.175 1.410 35.345 4.385 ;
      RECT 37.375 3.805 37.705 3.995 ;
      RECT 37.455 0.865 37.625 3.440 ;
      RECT 39.735 1.410 39.905 4.385 ;
      RECT 41.935 3.805 42.265 3.995 ;
      RECT 42.015 0.865 42.185 3.440 ;
      RECT 44.295 1.410 44.465 4.385 ;
      RECT 46.495 3.805 46.825 3.995 ;
      RECT 46.575 0.865 46.745 3.440 ;
      RECT 48.855 1.410 49.025 4.385 ;
      RECT 51.055 3.805 51.385 3.995 ;
      RECT 51.135 0.865 51.305 3.440 ;
      RECT 53.415 1.410 53.585 4.385 ;
      RECT 55.615 3.805 55.945 3.995 ;
      RECT 55.695 0.865 55.865 3.440 ;
      RECT 57.975 1.410 58.145 4.385 ;
      RECT 60.175 3.805 60.505 3.995 ;
      RECT 60.255 0.865 60.425 3.440 ;
      RECT 62.535 1.410 62.705 4.385 ;
      RECT 64.735 3.805 65.065 3.995 ;
      RECT 64.815 0.865 64.985 3.440 ;
      RECT 67.095 1.410 67.265 4.385 ;
      RECT 69.295 3.805 69.625 3.995 ;
      RECT 69.375 0.865 69.545 3.440 ;
      RECT 71.655 1.410 71.825 4.385 ;
      RECT 73.855 3.805 74.185 3.995 ;
      RECT 73.935 0.865 74.105 3.440 ;
      RECT 74.560 0.520 74.900 4.730 ;
  END
END mos_pfet_01v8_lvt_w2_l2_f32
END LIBRARY
