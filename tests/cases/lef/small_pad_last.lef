# Two Via2 definitions, the smaller pad last
VERSION 5.7 ;

Via Via2_square DEFAULT
  LAYER Metal2 ;
    RECT -0.125 -0.125 0.125 0.125 ;
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal3 ;
    RECT -0.125 -0.125 0.125 0.125 ;
END Via2_square

Via Via2_narrow DEFAULT
  LAYER Metal3 ;
    RECT -0.145 -0.1 0.145 0.1 ;
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal2 ;
    RECT -0.145 -0.105 0.145 0.105 ;
END Via2_narrow

END LIBRARY
