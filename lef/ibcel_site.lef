# ibcel_site, written by ibcel::site_lef from tcl/ibcel/template.tcl
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ibcel_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.360 ;
END ibcel_site

END LIBRARY
