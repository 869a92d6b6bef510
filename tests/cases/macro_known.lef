VERSION 5.7 ;
  BUSBITCHARS "[]" ;
MACRO other
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.000 BY 1.000 ;
  PIN Z
    DIRECTION OUTPUT ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.500 0.500 ;
    END
  END Z
END other
MACRO known
  CLASS BLOCK ;
  FOREIGN known ;
  ORIGIN 1.000 -2.000 ;
  SIZE 40.000 BY 20.000 ;
  PIN B
    DIRECTION OUTPUT ;
    USE ANALOG ;
    ANTENNADIFFAREA 0.290000 ;
    PORT
      LAYER met3 ;
        RECT 37.000 10.000 39.000 11.000 ;
    END
  END B
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -1.000 4.000 0.000 4.400 ;
      LAYER met2 ;
        RECT -1.000 5.000
          0.000 5.600 ;
    END
  END A
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 10.000 2.000 14.000 3.000 ;
    END
  END VSS
  OBS
      LAYER met1 ;
        RECT 0.000 3.000 38.000 21.000 ;
  END
END known
END LIBRARY
