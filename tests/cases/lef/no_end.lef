# A Via2 definition that never ends
VIA Via2_XX DEFAULT
  LAYER Metal2 ;
    RECT -0.145 -0.105 0.145 0.105 ;
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
