VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bc_nor4_fcepd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bc_nor4_fcepd 0 0 ;
  SIZE 53.280 BY 13.860 ;
END bc_nor4_fcepd

END LIBRARY
