# mirror_pfet_01v8_lvt_w2_l2_r1x2_bab: written by riolay.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_pfet_01v8_lvt_w2_l2_r1x2_bab
  CLASS BLOCK ;
  FOREIGN mirror_pfet_01v8_lvt_w2_l2_r1x2_bab 0 0 ;
  ORIGIN 0 0 ;
  SIZE 20.360 BY 5.705 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.195 4.225 17.165 4.485 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.475 4.625 14.885 4.885 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.915 1.275 19.445 1.535 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 20.180 0.520 ;
        RECT 0.180 0.520 0.520 5.185 ;
        RECT 0.180 5.185 20.180 5.525 ;
        RECT 19.840 0.520 20.180 5.185 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 20.180 0.520 ;
      RECT 0.180 0.520 0.520 0.910 ;
      RECT 0.180 0.910 2.365 1.100 ;
      RECT 0.180 1.100 0.520 5.185 ;
      RECT 0.180 5.185 20.180 5.525 ;
      RECT 0.975 1.320 1.145 3.895 ;
      RECT 3.175 4.260 3.505 4.450 ;
      RECT 3.255 1.320 3.425 3.895 ;
      RECT 5.535 1.865 5.705 4.840 ;
      RECT 7.735 4.260 8.065 4.450 ;
      RECT 7.815 1.320 7.985 3.895 ;
      RECT 10.095 1.865 10.265 4.440 ;
      RECT 12.295 4.260 12.625 4.450 ;
      RECT 12.375 1.320 12.545 3.895 ;
      RECT 14.655 1.865 14.825 4.840 ;
      RECT 16.855 4.260 17.185 4.450 ;
      RECT 16.935 1.320 17.105 3.895 ;
      RECT 17.995 0.910 20.180 1.100 ;
      RECT 19.215 1.320 19.385 3.895 ;
      RECT 19.840 0.520 20.180 0.910 ;
      RECT 19.840 1.100 20.180 5.185 ;
  END
END mirror_pfet_01v8_lvt_w2_l2_r1x2_bab
END LIBRARY
