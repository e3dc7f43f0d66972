# ---------------------------------------------------------------------------
# ag12t_site.lef  core site of the ag12t library
# ---------------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ag12t_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END ag12t_site

END LIBRARY
