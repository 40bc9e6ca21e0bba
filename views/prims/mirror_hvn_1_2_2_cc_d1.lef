VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_hvn_1_2_2_cc_d1
  CLASS BLOCK ;
  ORIGIN 1.230 2.400 ;
  SIZE 26.020 BY 9.060 ;
  SYMMETRY X Y ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 3.400 23.560 3.900 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.300 23.560 4.800 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 5.200 23.560 5.700 ;
    END
  END D2
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 -1.440 23.560 -0.940 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.500 23.560 3.000 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -1.200 -2.370 24.760 -1.970 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT -1.200 -2.370 24.760 6.630 ;
    LAYER Metal2 ;
      RECT 0.000 -1.440 23.560 5.700 ;
  END
END mirror_hvn_1_2_2_cc_d1

END LIBRARY
