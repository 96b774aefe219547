VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_nor4_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_nor4_x2 0 0 ;
  SIZE 8.640 BY 5.040 ;
END hv_nor4_x2

END LIBRARY
