# Zebwire

Zebwire is a Python library on klayout.db that draws our SG13G2 RF layout primitives and the blocks built from them. Every transistor, resistor, capacitor and spiral is an SG13_dev PCell of the IHP kit placed by Zebwire, and the generators add the straps, rings, pins and device records that verification needs. The first block is an inductively degenerated cascode LNA for 880 to 915 MHz in the 3.3 V devices. A stepped attenuator, a VGA and a PA driver follow.

## Use

    make          # draws every layout and its device record into build/gds/, and writes the LNA schematic and spiral model
    make check    # runs the unit tests, our own layout checks, our start-up bench and sign-off, then prints signoff/pending

`make check` needs the IHP kit under `$PDK_ROOT` (default `/opt/pdk`), KLayout, Magic, Netgen, ngspice and pdftotext on PATH, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off tool that the project needs. `.ci/run` installs make, patch, git and pdftotext (poppler-utils) with apt where they are missing, then the Python packages, and runs `make check`.

Layout code that places kit PCells runs inside KLayout with `klayout -zz -r SCRIPT`, and KLAYOUT_PATH must be `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`, because only there does KLayout find the kit's SG13_dev PCell library. The Makefile sets it. The kit's PCell library writes files of fixed names into TMPDIR, so KLayout runs that start together need a TMPDIR each. The example below draws a 1:3 nmosHV mirror inside its ptap1 ring and writes mirror_in_ring.gds and its device record mirror_in_ring.json into the folder given as out:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r examples/mirror_in_ring.py -rd out=build/example

```python
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from zebwire import pcell  # noqa: E402
from zebwire.primitives.mirror import mirror  # noqa: E402
from zebwire.primitives.ringed import ringed, write  # noqa: E402

folder = globals().get("out", "build/example")    # -rd out=FOLDER

layout = pcell.new_layout()
array, built = mirror(layout, "mirror_in_ring_array", kind="nmosHV", w=4.0, l=2.0, ratio=(1, 3), rows=2,
                      current_ma=0.2, nets={"in": "ref", "out": ["out"], "source": "vss", "body": "vss"})
cell, record = ringed(layout, "mirror_in_ring", array, built, net="vss")
gds, json_path = write(layout, cell, record, folder)
print(f"mirror_in_ring: {gds} and {json_path}")
```

Lengths are floats in um everywhere in the library, and only `zebwire.pcell.place` takes the kit's strings such as `'2u'`. The signatures with their units are in the primitives' notes in doc/.

Sign-off is `signoff run signoff/primitives.toml` and `signoff run signoff/lna.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and such a design is not signed off.

## What is built

| cell | what it is | sign-off |
|---|---|---|
| rfnmos_unit | rfnmosHV, 8 fingers of 5 um at 0.45 um, strapped into one device | signoff/primitives.toml |
| rfnmos_wide | rfnmosHV at the PCell's 40-finger limit, fingers of 10 um | signoff/primitives.toml |
| rfnmos_split | 41 fingers of 2 um at 0.5 um over two unequal instances, gate bus on top | signoff/primitives.toml |
| input_pair | the LNA's input device M1 (96 fingers of 5 um) with its cascode M2 on top, inside a ptap1 guard ring | signoff/primitives.toml |
| spiral_ls | inductor2 of 3 turns, about 3.1 nH (Ls), in a ptap1 substrate ring | signoff/primitives.toml |
| spiral_ld | inductor2 of 9 turns, about 24 nH (Ld), in a ptap1 substrate ring | signoff/primitives.toml |
| mirror_n | 1:4 common-centroid mirror of nmosHV units, 4 by 2 um, with end dummies, in a ptap1 ring | signoff/primitives.toml |
| mirror_p | 1:1:2 common-centroid mirror of pmosHV units placed as 2:2:4, in an ntap1 well ring inside a ptap1 ring | signoff/primitives.toml |
| diffpair | nmosHV pair of 8 units a side in ABBA order, two rows, with end dummies, in a ptap1 ring | signoff/primitives.toml |
| rppd_array | two rppd resistors of 3:1 in interleaved units of 1 by 5 um, with end dummies, in a ptap1 ring | signoff/primitives.toml |
| cmim_array | two cmim capacitors of 1:2 in interleaved units of 10 by 10 um inside a ring of dummies | signoff/primitives.toml |
| lna | schematic only, not drawn yet: the whole block from kit devices and the inductor2 model | signoff/lna.toml |

The schematics of the test cells in schematic/ are SPICE typed by hand, with kit device names only. schematic/lna.spice is written by the sizing code from the design point in schematic/lna.point.json, which the sizing search chose; `make` writes it again into build/schematic/ and sign-off holds the two equal. The kit has no ngspice model for its inductor2 spiral, so `make` writes one from the kit's ITF and process specification into build/models/, and models/inductor2.spice is the committed copy that sign-off includes. Everything that is not built or not met yet is a row of signoff/pending.

## Layout

- `zebwire/tech.py` reads layers, rules, sheet resistances and current densities from the kit's own files.
- `zebwire/pcell.py` places SG13_dev PCells inside `klayout -zz -r` and refuses undeclared parameters and the inputs for which the kit's PCells draw broken devices.
- `zebwire/primitives/` holds the primitives, each a function that returns a cell and a record of its devices.
- `zebwire/primitives/ringed.py` finishes an array of the mirror, pair or passives in one call. `ringed` puts it in its guard rings with the source rails and ties joined to them, pins its columns and returns the top cell with its record, and `write` puts the GDS and the record side by side.
- `zebwire/primitives/spiral.py` also writes the spiral's lumped model, and `benches/spiral_formulas.py` prints the gap between its two inductance formulas.
- `zebwire/checks/guardring.py` is our own check that a primitive that asks for a guard ring has a closed one, with contacts all along it.
- `zebwire/checks/centroid.py` is our own check of a common-centroid array. It traces every unit's terminals through the drawing to the labelled pins, matches each unit to a device of the record by them, and fails where two devices' centroids lie more than one database unit apart.
- `zebwire/checks/latchup.py` and `zebwire/checks/widemetal.py` measure LU.b and the wide-metal space rules of the kit's layout rules as written, on every cell that we build, because the kit's DRC deck is weaker than both.
- benches/passives.sp prints the resistance and capacitance of the passive arrays.
- benches/mirror.sp and benches/pair.sp print the mirrors' ratio error and the pair's offset for the mismatch rows of the primitives' table.
- `zebwire/cells.py` draws the test cells, and `zebwire/build.py` writes them with their records into build/gds/.

## Sizing

- `zebwire/sizing/models.py` reads the PSP model cards and corner factors of the kit's ngspice models, and gives the gate-oxide capacitance from the model's own toxo.
- `zebwire/sizing/netlist.py` writes the LNA subcircuit from a design point, M1 and M2 finger by finger.
- `python3 -m zebwire.sizing.search WIDE LOCAL SEED` is the bounded sizing search. It runs each point in its own folder under build/sizing/search, one ngspice thread a run, and prints the front of hot NF against compression and supply current. It takes about an hour on seven cores and is not part of `make check`.
- `python3 -m zebwire.sizing.lna choose RESULTS.json` writes the chosen point and the schematic, and `python3 -m zebwire.sizing.lna table` prints the sizing table, each quantity by hand and by simulation.
- `python3 -m zebwire.sizing.crossings` runs the op bench at the crossings outside the lock's corners.
- benches/op.sp, benches/tempco.sp and benches/spiral_formulas.py are the LNA's sign-off benches so far, and `make startup` runs our own start-up bench (benches/startup.py) at the nine points.

Design notes are in doc/, the LNA's in the LNA design notes.
