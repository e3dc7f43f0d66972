VERSION 5.7 ;
MACRO case_polygon
  CLASS CORE ;
  FOREIGN case_polygon ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ag12t_site ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.100 0.500 0.400 0.500 0.400 1.000 0.250 1.000 0.250 2.000 0.100 2.000 ;
        RECT 0.500 0.500 0.700 0.800 ;
    END
  END Y
  OBS
      LAYER met1 ;
        POLYGON ( 0.100 3.000 ) ( 0.800 3.000 ) ( 0.800 3.500 ) ;
  END
END case_polygon
END LIBRARY
