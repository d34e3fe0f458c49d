# Metal2 given a second DCCURRENTDENSITY of the same value.
LAYER Metal2
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2 ;
  DCCURRENTDENSITY AVERAGE 2 ;
END Metal2
