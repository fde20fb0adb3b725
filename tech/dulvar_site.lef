VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE dulvar_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.33 ;
END dulvar_site

END LIBRARY
