# ibcel_site: one site of the ibcel row (doc/template.rst)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ibcel_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.36 ;
END ibcel_site

END LIBRARY
