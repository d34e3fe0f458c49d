# A DCCURRENTDENSITY line whose number is 'inf', which float() alone reads as a number.
LAYER Via2
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE inf ;
END Via2
