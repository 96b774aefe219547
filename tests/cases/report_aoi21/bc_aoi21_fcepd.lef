VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bc_aoi21_fcepd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bc_aoi21_fcepd 0 0 ;
  SIZE 24.000 BY 13.860 ;
END bc_aoi21_fcepd

END LIBRARY
