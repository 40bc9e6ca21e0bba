VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmim_array_u16_spiral
  CLASS BLOCK ;
  ORIGIN 15.450 3.320 ;
  SIZE 70.300 BY 88.320 ;
  SYMMETRY X Y ;
  PIN TOP0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -13.990 81.900 53.390 83.540 ;
    END
  END TOP0
  PIN TOP1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -11.990 78.620 51.390 80.260 ;
    END
  END TOP1
  PIN TOP2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -9.990 75.340 49.390 76.980 ;
    END
  END TOP2
  PIN TOP3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -7.990 72.060 47.390 73.700 ;
    END
  END TOP3
  PIN BOT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT -1.860 -1.860 41.260 -0.860 ;
    END
  END BOT
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -15.420 -3.290 54.820 -2.890 ;
    END
  END SUB
  OBS
    LAYER Metal1 ;
      RECT -15.420 -3.290 54.820 84.970 ;
    LAYER Metal5 ;
      RECT -13.860 -1.860 53.260 83.540 ;
    LAYER TopMetal1 ;
      RECT -13.990 -1.860 53.390 83.540 ;
  END
END cmim_array_u16_spiral

END LIBRARY
