# Two Via2 definitions, the smaller pad first
VERSION 5.7 ;

LAYER Via2
  TYPE CUT ;
END Via2

VIA Via2_narrow DEFAULT
  RESISTANCE 20.00 ;
  LAYER Metal2 ;
    RECT -0.145 -0.105 0.145 0.105 ;
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal3 ;
    RECT -0.145 -0.1 0.145 0.1 ;
END Via2_narrow

VIA Via2_square DEFAULT
  LAYER Metal2 ;
    RECT -0.125 -0.125 0.125 0.125 ;
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal3 ;
    RECT -0.125 -0.125 0.125 0.125 ;
END Via2_square

END LIBRARY
