# written for gusset-slice: the slice site, 0.48 um (Metal2 pitch) by 5.04 um (12 Metal1 pitches)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE gs_slice
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 5.04 ;
END gs_slice

END LIBRARY
