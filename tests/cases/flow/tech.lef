LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  RESISTANCE RPERSQ 0.135 ;
END Metal1

LAYER Via1
  TYPE CUT ;
  SPACING 0.22 ;
  RESISTANCE 20 ;
END Via1

LAYER Via3
  TYPE CUT ;
  #RESISTANCE 0.68 ;
  RESISTANCE 20 ;
END Via3

LAYER TopVia2
  TYPE CUT ;
  RESISTANCE 2.2 ;
END TopVia2
