# written by kadelo/lef.py (make lef) from kadelo/template.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE KadeloSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.46 ;
END KadeloSite

END LIBRARY
