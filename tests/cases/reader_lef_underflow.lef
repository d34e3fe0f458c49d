# A DCCURRENTDENSITY that underflows to zero, which would refuse every strap for the wrong reason.
LAYER Metal2
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 0.5e-400 ;
END Metal2
