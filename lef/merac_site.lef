# ------------------------------------------------------------------------------
# merac_site.lef : MERAC placement site
# ------------------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE merac_site
  CLASS    CORE ;
  SYMMETRY Y ;
  SIZE     0.48 BY 5.88 ;
END merac_site

END LIBRARY
