LAYER Via1
  TYPE CUT ;
  SPACING 0.22 ;
END Via1
