# A Via2 definition with a statement the reader does not know
VIA Via2_XX DEFAULT
  LAYER Metal2 ;
    POLYGON -0.145 -0.105 0.145 -0.105 0.145 0.105 -0.145 0.105 ;
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
END Via2_XX
