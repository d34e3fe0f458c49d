ngspice testbenches and their post scripts, each a plain deck with a title line. The LNA's benches come with its schematic and are listed in signoff/pending until then.

signoff supplies the models, temperature, seed and cells of a deck, so a deck's own `.param` lines are only defaults for running it by hand. tests/test_mirror_pair_benches.py runs mirror.sp and pair.sp under plain ngspice in the same order: the title, cornerMOShv.lib (mos_tt or mos_tt_mismatch) with a fixed seed, the schematics, then the rest of the deck. The decks read no device inside a cell, so they run unchanged on the extracted netlists.

## mirror.sp

The bench measures mirror_n (1:4) and mirror_p (1:1:2) in one run and prints `ratio_error_pct`, the largest absolute error of any output current against its ratio times the input current, in percent. Each input is fed by an ideal current source of 25 uA per unit, which is 25 uA into the single M0 of mirror_n and 50 uA out of the two M0 units of mirror_p. We run 25 uA per unit, within the 10 to 50 uA per unit that the LNA's reference branches will carry. A voltage-controlled source copies each input drain's voltage, and a source in series with every output drain holds that drain at the copy plus `drain_offset` (default 0 V) and measures the output current.

The operating point at tt and 27 °C, with vth from the PSP model:

| units | current per unit (uA) | \|vgs\| (V) | \|vth\| (V) | overdrive (V) | \|vds\| (V) | \|vdsat\| (V) | gm/id (1/V) |
|---|---|---|---|---|---|---|---|
| mirror_n, M0 and M1 | 25 | 1.106 | 0.589 | 0.517 | 1.106 | 0.388 | 4.06 |
| mirror_p, M0, M1 and M2 | 25 | 1.597 | 0.693 | 0.903 | 1.597 | 0.594 | 2.05 |

Without mismatch the figure is about 1e-10 % at tt, ss and ff. With every output drain 0.3 V above its input drain, the nmos output reads +0.7205 % and each pmos output -0.1602 %. The hand value is 0.3 V times gds/id averaged over the output's drain voltage and the input's, and gives +0.7263 % and -0.1656 %. The average matters for the pmos, whose gds/id falls from 0.66 %/V at the output's 1.30 V to 0.44 %/V at the input's 1.60 V, so either end alone would be 18 to 24 % off.

## pair.sp

The bench holds diffpair at a 200 uA tail from an ideal current source on s, with vss at 0 and both drains at vdd through 0 V sources that measure their currents. The gates sit at vdd/2 plus and minus half the differential input. A behavioural source sets that input to -1e9 V/A times the difference of the drain currents, so the operating point itself is the input that zeroes the differential current. The bench prints `offset_mv`, its absolute value in mV.

At tt the pair's transconductance, d(ia - ib)/d(vga - vgb), is 0.78 mS, so the loop gain is 7.8e5 and a 5 mV offset leaves a residual of 6 nV. Every unit runs 12.5 uA at an overdrive of 0.241 V (vgs 1.004 V, vth 0.763 V with s at 0.646 V), with vds 2.65 V against a vdsat of 0.224 V and gm/id of 7.77 /V.

## Mismatch

The kit gives every unit its own delvto and factuo, each spread as the kit's constant over sqrt(W L) in um^2:

| device | delvto_mm | factuo_mm |
|---|---|---|
| sg13_hv_nmos | 7 mV | 0.005 |
| sg13_hv_pmos | 4.5 mV | 0.004 |

It also spreads w and l of every unit by 3 nm, which is not scaled by area and adds about 0.17 % of current spread to each mirror unit. The hand estimates below use delvto and factuo only, with one unit's current spread taken as the root sum of squares of gm/id times its vth spread and its factuo spread.

| output | hand sigma | signed sigma, 40 samples |
|---|---|---|
| mirror_n out, one unit against four | 1.14 % | 1.16 % |
| mirror_p out1, two units against two | 0.36 % | 0.42 % |
| mirror_p out2, two units against four | 0.31 % | 0.36 % |
| diffpair offset, eight units against eight | 1.76 mV | 1.54 mV |

signoff's 40 samples at tt on the schematics (`signoff sim signoff/primitives.toml mirror --schematic --corner tt --samples 40`, and pair alike) give:

| row | limit | greatest | mean | sigma | samples over |
|---|---|---|---|---|---|
| mirror_ratio_mc | 1 % | 2.74 % | 1.00 % | 0.65 % | 17 of 40 |
| pair_offset_mc | 5 mV | 4.52 mV | 1.11 mV | 1.05 mV | 0 of 40 |

Mean and sigma are of the printed absolute figure. The mirror row cannot be met at these sizes. The mirror_n output sets the figure in 28 of the 40 samples, and holding it to 1 % over 40 samples needs a spread near 0.4 %, which takes about eight times the gate area per unit at the same overdrive. The pair row is met, but not with much room. A spread of 1.76 mV puts 0.44 % of samples over 5 mV, so about one set of 40 seeds in six would miss.

## Tests

tests/test_mirror_pair_benches.py holds both decks to a second method:

- The pair at seed 1 (offset -1.84 mV) against a DC sweep of the differential input on the same sample, whose zero crossing of the differential current is interpolated. The two agree within 2 % or 0.05 mV with the same sign, the units drew the same delvto and w in both runs, and the loop's residual is under 1 uV.
- The mirror without mismatch under 0.05 %, and with the output drains 0.3 V up against the hand value above from the same run, within 10 % and with the same sign.
- Ideal currents and voltages planted in copies of the schematics, which set each mirror output in turn as the worst, and put each figure 1 to 2 % either side of its row's limit.
- Each deck prints its figure once, runs at ss and ff, and fails without a figure on a garbled or missing schematic.

## op.sp

The bench holds the LNA at vdd from `{vdd}` with vss at 0, iref_test at 0 V through Vtest, which measures its current, and 1 pF (`{cload}`) from each output to ground. rfin has no source and sits at the replica's bias through Rb. One op prints `idd_ma`, the current drawn from vdd by the whole block, and `iref_ua`, the current out of iref_test.

`signoff run signoff/lna.toml` on the schematic at the chosen design point (signoff 1.6c, 2026-12-24, build/signoff/lna/spec/op), idd_ma / iref_ua:

| corner | -40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt, typ | 5.278 / 18.573 | 5.192 / 18.482 | 5.170 / 18.579 |
| ss, wcs | 4.946 / 17.481 | 4.849 / 17.331 | 4.787 / 17.286 |
| ff, bcs | 5.678 / 19.905 | 5.609 / 19.897 | 5.643 / 20.190 |

The supply row's 6 mA leaves 0.32 mA at ff -40 °C.

## tempco.sp

The same circuit. A `.control` loop sets `option temp` to -40, 27 and 125 °C and runs op at each, keeping i(Vtest) in a plot of its own, then prints `bias_change_pct`, the greatest minus the least of the three over the value at 27 °C, in percent. ngspice reports each op at its own temperature, and the loop agrees with three separate op runs at `.temp` -40, 27 and 125 at tt: 18.5734, 18.4825 and 18.5792 uA give 0.5236 %, and the loop prints 0.52356 %.

`signoff run signoff/lna.toml` (build/signoff/lna/spec/tempco) gives 0.524 % at tt, 1.126 % at ss and 1.473 % at ff, against the 5 % of the stretch row bias_tempco.

## rf.sp

The LNA sits behind the board as the specification draws it: a 50 ohm source (`Rs`, noiseless) into the port node rfport, then the off-chip DC block `Cb` of 10 pF and `Lg`, each with the series resistance of its stated Q at 897.5 MHz (`q_cb` 100 and `q_lg` 30), into rfin. Lg is the value that the sizing search tuned for the best S11 at tt 27 °C (22.265 nH at the chosen point), and each deck carries it as `.param lg`. Each output has 1 pF to ground. One `.ac` sweep of 15 linear points over 880 to 915 MHz, with the band centre as the eighth point, gives:

| figure | meaning |
|---|---|
| gain_min_db | least of 20 log\|(v(outp) - v(outn))/v(rfport)\| over the band |
| ripple_db | greatest minus least of that gain |
| s11_max_db | greatest of 20 log\|2 v(rfport)/v(src) - 1\| |
| s12_max_db | greatest reverse gain into 50 ohm at rfport from a 100 ohm differential port across the outputs |
| imbalance_db | \|20 log\|v(outp)/v(outn)\|\| at 897.5 MHz |
| phase_error_deg | 180 minus the phase of v(outp)/v(outn) at 897.5 MHz, in degrees |
| vin_ratio | \|v(rfin)/v(rfport)\| at 897.5 MHz |
| centre_mhz | frequency of the eighth point, 897.5 |
| spiral_r_dc | the run's spiral_dc: 0 with the spirals at their band R, the model's own, and 1 with their R held at its DC value |

The reverse run follows `alterparam forward=0` and `reset`. The source is then silent and the output port, 1 V behind 100 ohm and a 1 F DC block across outp and outn, drives the block, so S12 is 2 sqrt(2) v(rfport)/v(port2, outn). In the forward run that port is open (1e15 ohm), so the gain sees the 1 pF loads alone, and neither run moves the operating point.

`signoff run signoff/lna.toml` on the schematic (signoff 1.6c, 2026-12-24, with the spiral model's DC ladder, build/signoff/lna/spec/rf), gain_min_db / ripple_db / s11_max_db:

| corner | -40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt, typ | 23.22 / 0.67 / -19.81 | 21.74 / 0.55 / -21.35 | 19.33 / 0.38 / -17.88 |
| ss, wcs | 22.64 / 0.81 / -16.55 | 21.15 / 0.73 / -17.28 | 18.72 / 0.60 / -16.99 |
| ff, bcs | 23.67 / 0.54 / -24.07 | 22.21 / 0.39 / -20.47 | 19.78 / 0.21 / -16.57 |

S12 lies between -62.49 and -60.43 dB, under the -40 dB stretch row. The gain falls by about 3.9 dB from -40 to 125 °C at every process corner, through M1's mobility and the spirals' series resistance, and moves by about 1 dB from ss to ff. vin_ratio reads 2.31 to 2.80 over the nine points and 2.526 at tt 27 °C. With the spirals at their DC R (`--at spiral_dc=1`) the gain is 0.6 to 1.2 dB higher, and the LNA design notes give those runs. imbalance_db reads 4.62 to 5.41 dB and phase_error_deg 4.23 to 6.32°.

**Output balance.** The imbalance comes from the tail. XMt is 495 um wide and 1 um long so that it holds 2.64 mA at a tail node of 0.54 V (tt 27 °C), and its capacitance gives the common source a low impedance at 897.5 MHz. With XMt replaced by an ideal current source of the same 2.64 mA, in a scratch copy of the schematic, the rf bench at tt 27 °C reads 0.23 dB against 4.91 dB, with the gain 0.04 dB higher (run of 2026-12-24). The stretch row imbalance_mc (1 dB) is missed and listed in signoff/pending.

## noise.sp and noise.py

The same source port and board, with `.noise v(outp,outn) vs lin 15 880e6 915e6 1`, written as an ascii raw file. Rs is noiseless (`noisy=0`), so the input-referred noise holds every generator but the source. noise.py reads the raw file from `$SIGNOFF_DIR` and takes the source's 4 k T0 Rs by hand from `SIGNOFF_T0` (290 K) and `SIGNOFF_RS`, so F = 1 + inoise^2 / (4 k T0 Rs) at each point. A hot corner therefore heats the block and the board's Cb and Lg losses, and never the source. It prints `nf_max_db`, `nf_min_db`, `nf_worst_mhz`, and `share_<instance>` for every instance of the block and the bench, each the instance's part of F - 1 at the worst frequency, with the fingers of M1 and M2 taken together. The generators must add up to the output noise within 1 %, or the script fails.

`signoff run signoff/lna.toml` (2026-12-24, build/signoff/lna/spec/noise), nf_max_db:

| corner | -40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt, typ | 1.463 | 2.178 | 3.542 |
| ss, wcs | 1.545 | 2.294 | 3.703 |
| ff, bcs | 1.407 | 2.105 | 3.456 |

The nf row (3.5 dB) is missed at tt and ss at 125 °C. The shares of F - 1 at 125 °C, at the worst frequency (915 MHz at tt and ss, 880 MHz at ff):

| instance | tt | ss | ff |
|---|---|---|---|
| XM1, 48 fingers | 0.372 | 0.414 | 0.350 |
| XLs | 0.152 | 0.148 | 0.170 |
| XM2 | 0.135 | 0.145 | 0.116 |
| Rlg, the board's Lg loss | 0.115 | 0.115 | 0.115 |
| XRsa and XRsb, the pair's degeneration | 0.156 | 0.173 | 0.149 |
| XLd | 0.072 | 0.081 | 0.066 |
| XMa and XMb, the pair | 0.107 | 0.114 | 0.103 |
| XRsh, the tank's shunt | 0.053 | 0.054 | 0.052 |
| XRLa and XRLb, the loads | 0.074 | 0.080 | 0.072 |
| XRb, the bias resistor | 0.014 | 0.013 | 0.014 |
| the rest | 0.010 | 0.010 | 0.010 |
| F - 1 | 1.260 | 1.346 | 1.216 |

The converter (pair, degeneration and loads) takes 0.32 to 0.37 of F - 1, nearly as much as M1. The sizing table prints the same split at 897.5 MHz with a hand column beside it.

## p1db.sp and p1db.py

A sine at 897.5 MHz from the source port, its EMF sqrt(8 Rs P) so that P is the available power, into the same board. For each power the deck runs a transient with a fixed step of T/32 and saves T/32 points from 2 periods to 18 periods, a window of exactly 16 periods, and writes v(outp) - v(outn) and the source's own voltage with `wrdata`. `linearize` puts both on the same grid, and the sweep file lists each power with the time that its transient reached. p1db.py takes the FFT of the 16 periods without a window, so the tone sits on bin 16, and the gain of each power is the output's bin over the source's bin on the same grid. The compression at each power is the gain at -40 dBm over its gain, in dB, and `ip1db_dbm` is interpolated in dB between the two powers that bracket 1 dB.

The script fails on a window that is not a whole number of periods within 1e-3 of a period or does not start on one, on fewer than 16 points a period, on a grid that is not uniform within 1e-3 of a step, on a transient that stopped short of its window, and on a source that does not follow the power list within 0.25 dB. A sweep that never reaches 1 dB, or already passes it at the first power above -40 dBm, prints its end power as ip1db_dbm with the reason and fails.

The short form that signoff runs has -40 dBm as its reference and then -24, -22, -21, -20, -19, -18, -16 and -14 dBm, which bracket the compression point at every one of the nine points. One amplitude takes about 4 s of ngspice at tt 27 °C, and the nine powers 36 s with the operating point (CI run times). `python3 benches/p1db.py --long CORNER TEMP` runs the long form, every dBm from -40 to -10, and `--powers`, `--settle`, `--window` and `--steps` change the deck in a copy.

`signoff run signoff/lna.toml` (2026-12-24, with the spiral model's DC ladder, build/signoff/lna/spec/p1db), ip1db_dbm and the compression at -20 dBm:

| corner | -40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt, typ | -19.70 dBm, 0.88 dB | -18.10 dBm, 0.49 dB | -15.96 dBm, 0.32 dB |
| ss, wcs | -19.72 dBm, 0.88 dB | -18.11 dBm, 0.48 dB | -15.89 dBm, 0.30 dB |
| ff, bcs | -19.62 dBm, 0.84 dB | -18.04 dBm, 0.49 dB | -16.15 dBm, 0.36 dB |

The p1db row (-20 dBm) is met at every point, by 0.28 dB at worst (ss -40 °C). With the spirals at their DC R it is missed at -40 °C (LNA design notes, Spirals at their DC resistance). At every process corner the compression is greatest at -40 °C, where the gain is highest.

**Settling and step.** On the spiral model before its DC ladder, at ff -40 °C and ss 125 °C, we ran -40, -21, -20 and -19 dBm with 200 periods of settling at T/128 (2026-12-24, build/p1db_study/). Against it the short form reads:

| corner | -21 dBm | -20 dBm | -19 dBm | ip1db_dbm |
|---|---|---|---|---|
| ff -40 °C, short form | 0.557 dB | 0.852 dB | 1.275 dB | -19.650 |
| ff -40 °C, 200 periods at T/128 | 0.553 dB | 0.845 dB | 1.264 dB | -19.630 |
| ss 125 °C, short form | 0.232 dB | 0.300 dB | 0.390 dB | -15.893 |
| ss 125 °C, 200 periods at T/128 | 0.202 dB | 0.269 dB | 0.354 dB | not bracketed |

The short form reads up to 0.036 dB more compression, under the 0.05 dB that we allow it, and its ip1db_dbm 0.02 dB lower at ff -40 °C, on the safe side of the row. Most of the gap is the step: at ss 125 °C, 200 periods at T/32 give 0.294 dB at -20 dBm, 0.006 dB from the short form. At T/8 the compression at -20 dBm reads 0.615 dB at ff -40 °C, 0.24 dB low, and the script refuses fewer than 16 points a period.

The long form (`--long`, 2026-12-24, 140 s of ngspice each) gives -19.650 dBm at ff -40 °C, where the same two powers bracket 1 dB, and -15.877 dBm at ss 125 °C against the short form's -15.893 dBm, which interpolates over 2 dB from -16 to -14 dBm.

The sizing search's own coherent transients, a second deck at 24 periods of settling and T/64, gave 0.849 dB at -20 dBm at ff -40 °C for the chosen point, against 0.852 dB from the short form.

## stability.sp and stability.py

Our own bench, run by `make stability` and not by signoff. The deck drives 1 A of AC current into each port in turn, with the other port open, and takes the open-circuit Z matrix from 10 MHz to 10 GHz at 50 points a decade. Port 1 is rfport behind Cb and Lg with their losses, and port 2 floats across outp and outn, so the common mode stays open as it is behind a 100 ohm differential termination. The 1 pF loads stay on. The deck turns Z into S with 50 ohm at port 1 and 100 ohm at port 2 and writes them with `wrdata`. stability.py computes Edwards-Sinsky mu, Rollett's K and \|Delta\| at every frequency, checks that mu > 1 agrees with K > 1 and \|Delta\| < 1, and fails a point whose least mu is 1 or less, or whose data is missing, garbled, short of the sweep or out of order. It runs the nine points, three at a time, and writes each point's table as stability.csv.

`make stability` on the chosen schematic (2026-12-24):

| corner | -40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt, typ | 1.0170 | 1.0166 | 1.0159 |
| ss, wcs | 1.0159 | 1.0155 | 1.0149 |
| ff, bcs | 1.0183 | 1.0179 | 1.0172 |

Every least mu lies at 10 GHz, the end of the sweep, where both ports are nearly pure reactance (\|Delta\| 0.98). The least K is 34 to 68, at 955 MHz. A run once outside CI, with the deck's sweep changed to 1 to 100 GHz at 20 points a decade in a scratch copy (2026-12-24), shows mu falling steadily towards 1 from above at tt 27 °C, ss 125 °C and ff -40 °C, to 1.0015 at 100 GHz, with no dip under 1. The nine points take about 10 s.

tests/test_stability_bench.py holds the deck to a nodal solution of stand-ins (a 50 to 100 ohm pad, a resistive pi and an active stage with planted feedback) and to a second deck that takes S from terminated ports, on the LNA itself at tt 27 °C within 1e-6.

## LNA mismatch

signoff draws 40 fixed-seed mismatch samples at tt 27 °C for the op and rf benches (2026-12-24):

| figure | least | greatest | row |
|---|---|---|---|
| idd_ma | 5.041 | 5.333 | 6 mA (supply_current_mc) |
| iref_ua | 18.031 | 18.817 | sigma/mean 0.0093 against 0.03 (bias_spread_mc, stretch) |
| imbalance_db | 4.824 | 5.031 | 1 dB (imbalance_mc, stretch), missed |
| phase_error_deg | 4.741 | 5.443 | 10° (phase_error_mc, stretch) |
| gain_min_db | 21.627 | 21.860 | |
| s11_max_db | -21.611 | -20.837 | |

The spread of the imbalance is small beside its mean, because the tail's capacitance sets it and not the pair's matching.

## startup.sp and startup.py

Our own bench, run by `make startup` and not by signoff. vdd is a pwl ramp from 0 V with a dc value of `{vdd}`: op uses the dc value, and ngspice says so, while tran starts from the ramp's 0 V, where every node is at 0. The deck runs op, a 1 us ramp to 11 us, then `alterparam ramp=1m` and `reset` and a 1 ms ramp to 1.01 ms. The last point of each tran, 10 us after the ramp, gives three ratios against the op: the PTAT current as v(xdut.s4) across Rs, the CTAT current as v(xdut.x) across Rc, and their sum at iref_test. It prints `startup_1us_pct` and `startup_1ms_pct`, the worst absolute departure of the three in percent, and each ratio (`ptat_1us_ratio` and so on). A tran whose last point falls short of its end gives no figures.

benches/startup.py writes signoff's header (the kit's corner libraries, `.temp`, `.param vdd` and the corner's parameters from signoff/lna.limits.toml, models/inductor2.spice, then the schematic) and runs tt with typ, ss with wcs and ff with bcs passives, each at -40, 27 and 125 °C, in build/startup/, one ngspice thread each and at most nine at a time. It prints a line per point and ramp, checks that each printed worst is the worst of its printed ratios, and exits 1 when a current departs more than 5 % (DR19), or when a run fails, times out, prints an ngspice error or lacks a figure. It takes another schematic as its argument.

The runner drops `rfmode=1` from a copy of the schematic, so M1, M2 and the replica run on the kit's quasi-static PSP model. With rfmode=1 they take the NQS model (pspnqs103va, swnqs 5), and ramps stopped with a timestep too small at one to four of the nine points, on the clean schematic or on a fault, under every setting tried: the trapezoidal rule, Gear, Gear with reltol 1e-4, backward Euler, a cshunt of 1 fF, and a 50 ohm port with DC block and Lg on rfin. The failing points moved from one setting to the next. One point took 119 s with the NQS model and 18 s without it. Both give the same op: idd_ma 5.192280154 with and without rfmode=1 at tt 27 °C, and 5.6775366039 against 5.6775366038 at ff -40 °C, on the chosen design point (2026-12-24).

`make startup` on the schematic at the chosen design point (2026-12-24), worst departure of the three currents:

| corner | ramp | -40 °C | 27 °C | 125 °C |
|---|---|---|---|---|
| tt | 1 us | 2.7e-06 % | 1.8e-05 % | 4.2e-05 % |
| tt | 1 ms | 0.00017 % | 0.00032 % | 3.1e-05 % |
| ss | 1 us | 6.9e-05 % | 1.2e-05 % | 2.7e-05 % |
| ss | 1 ms | 0.00018 % | 0.00018 % | 3.2e-05 % |
| ff | 1 us | 1.3e-05 % | 1.6e-05 % | 1.7e-05 % |
| ff | 1 ms | 7.9e-05 % | 3.5e-05 % | 3.0e-05 % |

It took about 8 s with nine workers.

Two planted faults in signoff/lna.toml rebuild the schematic from a patched generator. Both failed `make startup` in the sign-off run of 2026-12-24 at the chosen design point. The figures below were measured on an earlier design point, with the same reference:

- tests/faults/lna_startup_removed.patch removes XS1. The PTAT loop stays at zero, under 0.2 % of its op current, in 15 of the 18 ramps. Only the 1 ms ramp at 125 °C starts it, at tt, ss and ff.
- tests/faults/lna_ctat_self_biased.patch puts XPc1's gate on pc, so the CTAT branch biases itself and has a zero state of its own (DR19). The op still finds it running: at tt -40 °C iref_ua is 18.32 against 18.57 without the fault, so op and tempco pass. The 1 us ramp at tt -40 °C and both ramps at ss -40 °C leave the CTAT current at 0.026 %, 0.008 % and 0.005 % of its op value and the sum at 22.6 to 24.2 %. Every other point starts the branch, and the fault is caught by those three ramps alone.

## LNA tests

tests/test_lna_benches.py runs op.sp at tt -40, 27 and 125 °C and tempco.sp at tt as signoff does. Each op figure is printed once and is finite, and tempco's figure is within 0.5 % of the one from the three op runs. The runner's judge is held to worst departures 0.2 % either side of 5 % in each current, both ramps, both signs and every order of the three, and must fail a garbled, missing, repeated or not-a-number figure and a printed worst that is not the worst of its ratios. startup.sp runs in a second on a stand-in for the LNA whose sources plant the ratios, and must print the planted ratios and the worst of them. The runner must fail on a missing schematic, drop only `rfmode=1` and pair each corner with signoff's passives.

tests/test_lna_benches.py also runs rf.sp at tt 27 °C on the schematic and holds vin_ratio to (Zin - Zboard)/Zin over every Zin that the printed S11 allows (DR4).

tests/test_rf_noise_benches.py runs rf.sp and noise.sp on stand-ins for the LNA and holds them to a second method. Every rf figure must agree with nodal analysis of the same circuit within 1e-5, on two stand-ins tuned under and over the band, so that the least gain and the worst match fall at either end and the imbalance and phase error change sides. NF must agree with the hand sum of each resistor's noise at the circuit's temperature against the source at T0, on a case whose NF rises over the band and one whose NF falls. The post script must take the worst frequency in either order, fail generators that add up to 1.01 % more or less than the output noise and pass 0.99 %, and fail a missing vector, a raw file that is missing, garbled, short or long, miscounted or holds a nan, and unset or garbled settings. The rf, noise and p1db decks must end Rs at rfport with the DC block starting there (DR16), and carry the chosen point's Lg.

tests/test_p1db_bench.py holds p1db.py to planted waveforms: the FFT's amplitude and phase against the planted tone with DC and harmonics, the compression and interpolation against hand values, the crossing just either side of the row and of 1 dB, the first crossing in a sweep that rises, falls and rises again, and every tolerance of the window, grid, source and end time just either side of its limit (0.0009 and 0.0011 of a period or a step, 0.24 and 0.26 dB). A missing or garbled sweep file, waveform, header, sample, power, tone or end time must fail. The deck runs on a stand-in whose output is tanh of its input, and its compression at every power must lie within 1 % of a quadrature of tanh over one period, and its ip1db_dbm within 0.1 dB. The deck's T/32 steps read about 0.4 % low there.
