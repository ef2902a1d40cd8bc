VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO keastep
  CLASS BLOCK ;
  FOREIGN keastep ;
  ORIGIN 0.000 0.000 ;
  SIZE 40.000 BY 30.000 ;
  PIN vin
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 30.000 10.000 40.000 10.400 ;
    END
  END vin
  PIN en
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.600 25.000 4.000 30.000 ;
    END
  END en
  PIN out
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 20.000 0.000 20.400 2.000 ;
    END
  END out
  PIN vdda
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met5 ;
        RECT 0.000 24.000 40.000 28.000 ;
    END
  END vdda
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met5 ;
        RECT 0.000 17.000 40.000 21.000 ;
    END
  END vss
  OBS
      LAYER met1 ;
        RECT 1.000 1.000 39.000 29.000 ;
      LAYER met4 ;
        RECT 1.000 1.000 29.000 20.000 ;
  END
END keastep
END LIBRARY
