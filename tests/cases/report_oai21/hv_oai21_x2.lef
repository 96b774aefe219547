VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_oai21_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_oai21_x2 0 0 ;
  SIZE 6.720 BY 5.040 ;
END hv_oai21_x2

END LIBRARY
