# A Via2 cut without its Metal2 pad
VIA Via2_XX DEFAULT
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal3 ;
    RECT -0.145 -0.1 0.145 0.1 ;
END Via2_XX
