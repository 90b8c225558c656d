# ag_site.lef : written by tech/site_lef.tcl from tech/template.tcl
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ag_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.360 ;
END ag_site

END LIBRARY
