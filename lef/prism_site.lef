VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE prism_dbl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END prism_dbl

END LIBRARY
