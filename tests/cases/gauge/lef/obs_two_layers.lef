VERSION 5.7 ;
MACRO case_obs
  CLASS CORE ;
  FOREIGN case_obs ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ag12t_site ;
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.175 0.260 0.345 1.000 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
      LAYER li1 ;
        RECT 0.700 2.000 0.500 1.500 ;
  END
END case_obs
END LIBRARY
