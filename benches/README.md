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

`signoff run signoff/lna.toml` on the schematic at the chosen design point (2026-12-24, build/signoff/lna/spec/op), idd_ma / iref_ua:

| corner | -40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt, typ | 5.347 / 18.573 | 5.232 / 18.482 | 5.189 / 18.579 |
| ss, wcs | 5.022 / 17.481 | 4.896 / 17.331 | 4.813 / 17.286 |
| ff, bcs | 5.739 / 19.905 | 5.640 / 19.897 | 5.659 / 20.190 |

The supply row's 6 mA leaves 0.26 mA at ff -40 °C.

## tempco.sp

The same circuit. A `.control` loop sets `option temp` to -40, 27 and 125 °C and runs op at each, keeping i(Vtest) in a plot of its own, then prints `bias_change_pct`, the greatest minus the least of the three over the value at 27 °C, in percent. ngspice reports each op at its own temperature, and the loop agrees with three separate op runs at `.temp` -40, 27 and 125 at tt: 18.5734, 18.4825 and 18.5792 uA give 0.5236 %, and the loop prints 0.52356 %.

`signoff run signoff/lna.toml` (build/signoff/lna/spec/tempco) gives 0.524 % at tt, 1.126 % at ss and 1.473 % at ff, against the 5 % of the stretch row bias_tempco.

## startup.sp and startup.py

Our own bench, run by `make startup` and not by signoff. vdd is a pwl ramp from 0 V with a dc value of `{vdd}`: op uses the dc value, and ngspice says so, while tran starts from the ramp's 0 V, where every node is at 0. The deck runs op, a 1 us ramp to 11 us, then `alterparam ramp=1m` and `reset` and a 1 ms ramp to 1.01 ms. The last point of each tran, 10 us after the ramp, gives three ratios against the op: the PTAT current as v(xdut.s4) across Rs, the CTAT current as v(xdut.x) across Rc, and their sum at iref_test. It prints `startup_1us_pct` and `startup_1ms_pct`, the worst absolute departure of the three in percent, and each ratio (`ptat_1us_ratio` and so on). A tran whose last point falls short of its end gives no figures.

benches/startup.py writes signoff's header (the kit's corner libraries, `.temp`, `.param vdd` and the corner's parameters from signoff/lna.limits.toml, models/inductor2.spice, then the schematic) and runs tt with typ, ss with wcs and ff with bcs passives, each at -40, 27 and 125 °C, in build/startup/, one ngspice thread each and at most nine at a time. It prints a line per point and ramp, checks that each printed worst is the worst of its printed ratios, and exits 1 when a current departs more than 5 % (DR19), or when a run fails, times out, prints an ngspice error or lacks a figure. It takes another schematic as its argument.

The runner drops `rfmode=1` from a copy of the schematic, so M1, M2 and the replica run on the kit's quasi-static PSP model. With rfmode=1 they take the NQS model (pspnqs103va, swnqs 5), and ramps stopped with a timestep too small at one to four of the nine points, on the clean schematic or on a fault, under every setting tried: the trapezoidal rule, Gear, Gear with reltol 1e-4, backward Euler, a cshunt of 1 fF, and a 50 ohm port with DC block and Lg on rfin. The failing points moved from one setting to the next. One point took 119 s with the NQS model and 18 s without it. Both give the same op: idd_ma 5.2315984433 with rfmode=1 and 5.2315984432 without at tt 27 °C, on the chosen design point (2026-12-24).

`make startup` on the schematic at the chosen design point (2026-12-24), worst departure of the three currents:

| corner | ramp | -40 °C | 27 °C | 125 °C |
|---|---|---|---|---|
| tt | 1 us | 3.8e-05 % | 2.1e-05 % | 1.9e-05 % |
| tt | 1 ms | 0.00042 % | 0.00015 % | 3e-05 % |
| ss | 1 us | 0.00012 % | 3.5e-05 % | 6.6e-05 % |
| ss | 1 ms | 6.9e-05 % | 0.00025 % | 3.1e-05 % |
| ff | 1 us | 2.3e-05 % | 1.9e-05 % | 1.6e-05 % |
| ff | 1 ms | 7.7e-05 % | 3.4e-05 % | 2.9e-05 % |

It took about 30 s with eight workers.

Two planted faults in signoff/lna.toml rebuild the schematic from a patched generator. Both failed `make startup` in the sign-off run of 2026-12-24 at the chosen design point. The figures below were measured on an earlier design point, with the same reference:

- tests/faults/lna_startup_removed.patch removes XS1. The PTAT loop stays at zero, under 0.2 % of its op current, in 15 of the 18 ramps. Only the 1 ms ramp at 125 °C starts it, at tt, ss and ff.
- tests/faults/lna_ctat_self_biased.patch puts XPc1's gate on pc, so the CTAT branch biases itself and has a zero state of its own (DR19). The op still finds it running: at tt -40 °C iref_ua is 18.32 against 18.57 without the fault, so op and tempco pass. The 1 us ramp at tt -40 °C and both ramps at ss -40 °C leave the CTAT current at 0.026 %, 0.008 % and 0.005 % of its op value and the sum at 22.6 to 24.2 %. Every other point starts the branch, and the fault is caught by those three ramps alone.

## LNA tests

tests/test_lna_benches.py runs op.sp at tt -40, 27 and 125 °C and tempco.sp at tt as signoff does. Each op figure is printed once and is finite, and tempco's figure is within 0.5 % of the one from the three op runs. The runner's judge is held to worst departures 0.2 % either side of 5 % in each current, both ramps, both signs and every order of the three, and must fail a garbled, missing, repeated or not-a-number figure and a printed worst that is not the worst of its ratios. startup.sp runs in a second on a stand-in for the LNA whose sources plant the ratios, and must print the planted ratios and the worst of them. The runner must fail on a missing schematic, drop only `rfmode=1` and pair each corner with signoff's passives.
