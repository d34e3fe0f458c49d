# A DCCURRENTDENSITY line without its number.
LAYER Metal3
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE ;
END Metal3
