VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO blk
  CLASS BLOCK ;
  FOREIGN blk 0 0 ;
  ORIGIN 0 0 ;
  SIZE 20.000 BY 12.000 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.000 0.500 3.000 ;
    END
  END A
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.000 0.000 13.000 0.600 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 4.000 5.000 5.000 7.000 ;
    LAYER Metal2 ;
      RECT 0.500 2.000 7.000 3.000 ;
      RECT 5.000 3.000 7.000 6.000 ;
    LAYER Metal3 ;
      RECT 13.000 0.000 16.000 0.600 ;
      RECT 12.000 0.600 16.000 1.000 ;
      RECT 12.000 1.000 13.000 4.000 ;
    LAYER Metal4 ;
      RECT 2.000 8.000 18.000 9.500 ;
  END
END blk

END LIBRARY
