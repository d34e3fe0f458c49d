* inductor2, lumped model of the SG13_dev octagonal spiral (LA, LB and the substrate under it).
* Written by `python3 -m zebwire.primitives.spiral model` from the kit's ITF and process
* specification; edit the generator, not this file.

* spiral_dc = 1 holds every spiral's series R at its DC value at all frequencies, with the same
* L at 897.5 MHz. A later .param spiral_dc = 1 in the deck sets it.
.param spiral_dc = 0

.subckt inductor2 la lb sub w=2u s=2.1u d=15.48u nr_r=1

* geometry, um
.param wu = {w*1e6} su = {s*1e6} du = {d*1e6} turns = {nr_r}
.param outer = {du + 2*turns*wu + 2*(turns - 1)*su}
.param fill = {(outer - du)/(outer + du)}
.param mean = {(outer + du)/2*1e-6}
.param offset = {wu/sqrt(2) + su/2 + 0.4143*su + 0.02}
.param upper = {3.313708499*turns*(du + wu + (turns - 1)*(wu + su)) + (turns == 1 ? 2*31 - su : -2*(turns - 1)*offset)}
.param lower = {turns == 1 ? 0 : 2*(31 + (turns - 1)*(wu + su) + wu) + (turns - 1)*(2*(offset + wu) + (wu + su)*0.4142135624)}
.param cuts = {floor((wu + 0.06)/1.96)**2}

* inductance, the mean of modified Wheeler and current sheet
.param wheeler = {2.25*1.256637061e-06*turns**2*mean/(1 + 3.55*fill)}
.param sheet = {1.256637061e-06*turns**2*mean*1.07/2*(ln(2.29/fill) + 0*fill + 0.19*fill**2)}

* series resistance at 27 C, at DC and at 897.5 MHz
.param rupper = {0.01100627*upper/wu}
.param rlower = {0.01800999*lower/wu}
.param rvias = {turns == 1 ? 0 : 2*turns*1.100627/cuts}
.param rdc = {rupper + rlower + rvias}
.param rband = {rupper*1.570768115 + rlower*1.34631666 + rvias}
.param coefficient = {(rupper*1.570768115*0.0038 + rlower*1.34631666*0.0037 + rvias*0.0038)/rband}

* ladder, rdc then rsection beside lsection, whose corner lies ratio times below 897.5 MHz
.param inductance = {(wheeler + sheet)/2}
.param excess = {rband - rdc}
.param ratio = {max(1, 2*excess/(5639158813*inductance))}
.param rsection = {excess*(1 + ratio**2)/ratio**2}
.param lsection = {ratio*rsection/5639158813}
.param lband = {excess/(ratio*5639158813)}

* oxide, crossings and substrate
.param cox = {(3.180012636e-18*upper + 5.487249703e-18*lower)*wu}
.param cs = {turns == 1 ? 0 : turns*wu*wu*1.296506073e-17}
.param radius = {sqrt(0.8284271247*outer**2/3.141592654)*1e-6}
.param rsub = {0.5/(4*radius)}
.param csub = {4*1.05364835e-10*radius}

L1 la ma {inductance - lband} tc1={-coefficient*lband/(inductance - lband)}
R1 ma mb {rdc} tc1={coefficient}
R4 mb lb {spiral_dc == 0 ? rsection : 1000000*excess/ratio} tc1={coefficient}
L2 mb lb {spiral_dc == 0 ? lsection : lband} tc1={coefficient}
C1 la lb {cs}
C2 la xa {cox/2}
C3 lb xb {cox/2}
R2 xa sub {2*rsub}
C4 xa sub {csub/2}
R3 xb sub {2*rsub}
C5 xb sub {csub/2}
.ends inductor2
