VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO small
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN small 0 0 ;
  SIZE 20.000 BY 12.000 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.000 0.000 4.400 1.000 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.000 1.000 6.400 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.000 11.000 12.400 12.000 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.000 2.000 12.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 18.000 0.000 20.000 12.000 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.000 3.000 17.000 9.000 ;
  END
END small

END LIBRARY
