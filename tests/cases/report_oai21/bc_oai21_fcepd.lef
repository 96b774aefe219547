VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bc_oai21_fcepd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bc_oai21_fcepd 0 0 ;
  SIZE 27.840 BY 13.860 ;
END bc_oai21_fcepd

END LIBRARY
