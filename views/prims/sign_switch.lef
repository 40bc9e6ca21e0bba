VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sign_switch
  CLASS BLOCK ;
  ORIGIN 0.970 1.220 ;
  SIZE 8.880 BY 4.440 ;
  SYMMETRY X Y ;
  PIN CA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.005 0.605 6.935 0.895 ;
    END
  END CA
  PIN CB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.005 1.105 6.935 1.395 ;
    END
  END CB
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.005 0.105 6.935 0.395 ;
    END
  END SP
  PIN SN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.005 1.605 6.935 1.895 ;
    END
  END SN
  PIN SG
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.005 -0.440 6.935 -0.180 ;
    END
  END SG
  PIN SGB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.005 2.180 6.935 2.440 ;
    END
  END SGB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.940 -1.190 7.880 -0.790 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.940 -1.190 7.880 3.190 ;
    LAYER Metal2 ;
      RECT 0.005 0.105 6.935 1.895 ;
  END
END sign_switch

END LIBRARY
