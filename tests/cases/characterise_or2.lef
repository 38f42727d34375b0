VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO characterise_or2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN characterise_or2 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END characterise_or2

END LIBRARY
