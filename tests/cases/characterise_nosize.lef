VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO characterise_or2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN characterise_or2 0 0 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END characterise_or2

END LIBRARY
