# A Metal2 RECT off the nanometre
VIA Via2_XX DEFAULT
  LAYER Metal2 ;
    RECT -0.1455 -0.105 0.145 0.105 ;
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
END Via2_XX
