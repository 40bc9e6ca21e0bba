VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ring_ptap_10x10
  CLASS BLOCK ;
  ORIGIN 0.460 0.460 ;
  SIZE 10.920 BY 10.920 ;
  SYMMETRY X Y ;
  PIN RING
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.430 -0.430 10.430 -0.030 ;
    END
  END RING
  OBS
    LAYER Metal1 ;
      RECT -0.430 -0.430 10.430 10.430 ;
  END
END ring_ptap_10x10

END LIBRARY
