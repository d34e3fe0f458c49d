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
