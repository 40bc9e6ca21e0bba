VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ring_nwell_10x10
  CLASS BLOCK ;
  ORIGIN 1.020 1.020 ;
  SIZE 12.040 BY 12.040 ;
  SYMMETRY X Y ;
  PIN RING
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.710 -0.710 10.710 -0.310 ;
    END
  END RING
  OBS
    LAYER Metal1 ;
      RECT -0.710 -0.710 10.710 10.710 ;
  END
END ring_nwell_10x10

END LIBRARY
