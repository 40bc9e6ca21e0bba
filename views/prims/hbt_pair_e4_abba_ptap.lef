VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hbt_pair_e4_abba_ptap
  CLASS BLOCK ;
  ORIGIN 4.210 7.190 ;
  SIZE 28.520 BY 14.830 ;
  SYMMETRY X Y ;
  PIN CA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -3.350 4.180 23.450 4.780 ;
    END
  END CA
  PIN CB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -3.350 5.180 23.450 5.780 ;
    END
  END CB
  PIN BA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -3.350 -4.330 23.450 -3.730 ;
    END
  END BA
  PIN BB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -3.350 -5.330 23.450 -4.730 ;
    END
  END BB
  PIN EA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -3.350 6.180 23.450 6.780 ;
    END
  END EA
  PIN EB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -3.350 -6.330 23.450 -5.730 ;
    END
  END EB
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -4.180 7.210 24.280 7.610 ;
    END
  END SUB
  OBS
    LAYER Metal1 ;
      RECT -4.180 -7.160 24.280 7.610 ;
    LAYER Metal2 ;
      RECT -3.350 -5.330 23.450 5.780 ;
    LAYER Metal3 ;
      RECT -3.350 -6.330 23.450 6.780 ;
  END
END hbt_pair_e4_abba_ptap

END LIBRARY
