VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_rppd_1_1_s8_d1
  CLASS BLOCK ;
  ORIGIN 1.160 6.190 ;
  SIZE 10.020 BY 54.780 ;
  SYMMETRY X Y ;
  PIN R0A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.820 -2.830 6.880 -2.430 ;
    END
  END R0A
  PIN R0B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.820 -3.630 6.880 -3.230 ;
    END
  END R0B
  PIN R1A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.820 -4.430 6.880 -4.030 ;
    END
  END R1A
  PIN R1B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.820 -5.230 6.880 -4.830 ;
    END
  END R1B
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -1.130 -6.160 8.830 -5.760 ;
    END
  END SUB
  OBS
    LAYER Metal1 ;
      RECT -1.130 -6.160 8.830 48.560 ;
    LAYER Metal2 ;
      RECT 0.820 -5.230 6.880 47.630 ;
  END
END resistor_rppd_1_1_s8_d1

END LIBRARY
