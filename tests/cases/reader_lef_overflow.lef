# A DCCURRENTDENSITY that overflows to infinity, which would let any strap pass.
LAYER Metal2
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 1e400 ;
END Metal2
