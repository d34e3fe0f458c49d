# Metal2 given a second DCCURRENTDENSITY of another value.
LAYER Metal2
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2 ;
  DCCURRENTDENSITY AVERAGE 3 ;
END Metal2
