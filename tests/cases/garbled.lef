VERSION 5.7 ;
MACRO salquad
  CLASS BLOCK ;
  SIZE 10.000 BY 10.000 ;
  PIN inp
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 1.000 0.000 1.500 1.000 ;
    END
  PIN out
    DIRECTION OUTPUT ;
  END inp
END salquad
END LIBRARY
