* Stand-in for the LNA: 50 ohm at rfin, 17.5 V/V from rfin to outp minus outn through a tanh limiter of
* 0.5 V, and 8.75 V/V of linear common-mode swing on both outputs
.subckt lna rfin outp outn vdd vss iref_test
Rin rfin vss 50
Bp outp vss V = 1.5 + 8.75 * v(rfin) + 0.5 * tanh(35 * v(rfin))
Bn outn vss V = 1.5 + 8.75 * v(rfin)
.ends lna
