import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import ROOT
from zebwire.cells import MIRRORS, PAIR as PAIR_SIZES
from zebwire.primitives.mirror import units_for

CASES = ROOT / "tests" / "cases"
SCHEMATICS = ROOT / "schematic"
MIRROR = ROOT / "benches" / "mirror.sp"
PAIR = ROOT / "benches" / "pair.sp"
PAIR_SEED = 1                           # offset -1.84 mV at tt
UNIT_CURRENT = 25e-6                    # A into each input unit of a mirror
TAIL_CURRENT = 200e-6                   # A, the pair's tail
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"no such vector|is not a valid|undefined parameter|unable to open|too (few|many) parameters", re.I)
PRINTED = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)(.*)$")


def kit_folder():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"


def limit(row):
    rows = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())["spec"]
    return next(entry["max"] for entry in rows if entry["name"] == row)


# RUNNING A DECK
@dataclass
class Run:
    log: str
    code: int
    errors: list
    printed: dict

    @property
    def failed(self):
        return self.code != 0 or bool(self.errors)

    def value(self, name):
        values = self.printed.get(name.lower(), [])
        assert len(values) == 1, f"{name} printed {len(values)} times:\n{self.log}"
        return values[0]


def number(text):
    try:
        return float(text)
    except ValueError:
        return math.nan


def simulate(folder, deck, schematics, section="mos_tt", seed=1, extra="", libraries=None):
    """Run a bench as signoff does: its title, our model header, the schematics, then the deck's body.

    libraries lists (corner file, section) pairs of the kit's models, by default cornerMOShv.lib at section.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=False)
    osdi = sorted((kit_folder() / "osdi").glob("*.osdi"))
    if not osdi:
        pytest.fail(f"no OSDI models in {kit_folder() / 'osdi'}")
    (folder / ".spiceinit").write_text(
        "\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]) + "\n")

    title, *body = deck.split("\n")
    body = [line for line in body if line.strip().lower() != ".end"]
    header = [
        *(f".lib {kit_folder() / 'models' / name} {part}" for name, part in libraries or [("cornerMOShv.lib", section)]),
        f".option seed={seed}",
        ".temp 27",
        *(f'.include "{path}"' for path in schematics),
    ]
    (folder / "run.sp").write_text("\n".join([title, *header, *body, extra, ".end"]) + "\n")

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    printed = {}
    for line in log.split("\n"):
        if match := PRINTED.match(line):
            printed.setdefault(match[1].lower(), []).append(number(match[2]))
    errors = [line for line in log.split("\n") if ERROR.search(line)]
    return Run(log, result.returncode, errors, printed)


def clean(run):
    assert not run.failed, f"ngspice failed:\n{run.log}"
    return run


def edited(source, folder, changes):
    """A copy of a schematic in folder with each old line or text replaced once."""
    text = source.read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"{old!r} is not in {source.name} exactly once"
        text = text.replace(old, new)
    path = Path(folder) / source.name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def units(schematic, drain):
    """Instance names of the units whose drain is on the net drain."""
    names = [line.split()[0].lower() for line in schematic.read_text().split("\n")
             if line[:1].upper() == "X" and line.split()[1] == drain]
    assert names, f"no unit with its drain on {drain} in {schematic.name}"
    return names


# MIRROR
MIRROR_CELLS = [SCHEMATICS / "mirror_n.spice", SCHEMATICS / "mirror_p.spice"]


@dataclass
class Output:
    instance: str
    cell: str
    drain: str       # net in the cell
    node: str        # net in the deck
    source: str      # the input's current source
    ammeter: str
    sign: int        # of the ammeter's current
    ratio: int

    @property
    def model(self):
        return "nsg13_hv_nmos" if self.cell == "mirror_n" else "nsg13_hv_pmos"

    @property
    def input(self):
        return "inn" if self.cell == "mirror_n" else "inp"


OUTPUTS = {
    "n": Output("xn", "mirror_n", "out", "outn", "iinn", "voutn", -1, 4),
    "p1": Output("xp", "mirror_p", "out1", "outp1", "iinp", "voutp1", 1, 1),
    "p2": Output("xp", "mirror_p", "out2", "outp2", "iinp", "voutp2", 1, 2),
}
MIRROR_PRINTS = """
.control
print i(voutn) i(voutp1) i(voutp2) @iinn[dc] @iinp[dc]
.endc
"""


def output_errors(run):
    """Signed error in percent of each output against its ratio, from the printed currents."""
    errors = {}
    for name, output in OUTPUTS.items():
        current = output.sign * run.value(f"i({output.ammeter})")
        errors[name] = 100 * (current / (output.ratio * run.value(f"@{output.source}[dc]")) - 1)
    return errors


def test_mirror_is_exact_without_mismatch(tmp_path):
    run = clean(simulate(tmp_path / "run", MIRROR.read_text(), MIRROR_CELLS, extra=MIRROR_PRINTS))
    assert run.value("ratio_error_pct") < 0.05
    assert max(map(abs, output_errors(run).values())) < 0.05


def test_mirror_drain_offset_against_output_conductance(tmp_path):
    prints = [f"v({node})" for node in ("inn", "inp", *(output.node for output in OUTPUTS.values()))]
    for output in OUTPUTS.values():
        for drain in (output.drain, "in"):
            for unit in units(SCHEMATICS / f"{output.cell}.spice", drain):
                prints += [f"@n.{output.instance}.{unit}.{output.model}[{name}]" for name in ("gds", "ids")]
    extra = ".param drain_offset=0.3\n" + MIRROR_PRINTS + ".control\nprint " + " ".join(dict.fromkeys(prints)) + "\n.endc"
    run = clean(simulate(tmp_path / "run", MIRROR.read_text(), MIRROR_CELLS, extra=extra))

    def conductance_per_current(output, drain):
        names = units(SCHEMATICS / f"{output.cell}.spice", drain)
        devices = [f"@n.{output.instance}.{unit}.{output.model}" for unit in names]
        gds = sum(run.value(f"{device}[gds]") for device in devices)
        return gds / sum(abs(run.value(f"{device}[ids]")) for device in devices)

    # gds/id at the output's drain voltage and at the input's, which the output would have
    # without the step, averaged over the step
    errors, hands = output_errors(run), {}
    for name, output in OUTPUTS.items():
        mean = (conductance_per_current(output, output.drain) + conductance_per_current(output, "in")) / 2
        step = run.value(f"v({output.node})") - run.value(f"v({output.input})")
        assert step == pytest.approx(0.3, abs=1e-6)
        # the nmos drain moves away from its source and the pmos drain towards it
        hands[name] = 100 * mean * (step if output.cell == "mirror_n" else -step)

    for name, hand in hands.items():
        message = f"{name}: bench {errors[name]:+.4f} %, hand {hand:+.4f} %"
        assert math.copysign(1, errors[name]) == math.copysign(1, hand), message
        assert errors[name] == pytest.approx(hand, rel=0.1), message
    assert run.value("ratio_error_pct") == pytest.approx(max(map(abs, errors.values())), rel=1e-6)
    assert run.value("ratio_error_pct") == pytest.approx(max(map(abs, hands.values())), rel=0.1)


def planted(folder, n=0.0, p1=0.0, p2=0.0):
    """Copies of both mirrors with ideal currents that add exactly these percentages to the outputs."""
    mirror_n = edited(SCHEMATICS / "mirror_n.spice", folder, [
        (".ends mirror_n", f"Iplant out vss {{{n / 100}*4*unit_current}}\n.ends mirror_n")])
    mirror_p = edited(SCHEMATICS / "mirror_p.spice", folder, [
        (".ends mirror_p", f"Iplant1 vdd out1 {{{p1 / 100}*2*unit_current}}\n"
                           f"Iplant2 vdd out2 {{{p2 / 100}*4*unit_current}}\n.ends mirror_p")])
    return [mirror_n, mirror_p]


@pytest.mark.parametrize("plants, worst", [
    ((2.0, -1.5, 1.0), "n"),
    ((-2.0, 1.5, 1.0), "n"),
    ((-1.0, 2.0, -1.5), "p1"),
    ((1.0, -1.5, -2.0), "p2"),
])
def test_mirror_takes_the_worst_output(tmp_path, plants, worst):
    cells = planted(tmp_path / "cells", *plants)
    run = clean(simulate(tmp_path / "run", MIRROR.read_text(), cells, extra=MIRROR_PRINTS))
    errors = output_errors(run)
    for output, plant in zip(OUTPUTS, plants):
        assert errors[output] == pytest.approx(plant, abs=1e-4)
    assert max(errors, key=lambda output: abs(errors[output])) == worst
    assert run.value("ratio_error_pct") == pytest.approx(abs(errors[worst]), abs=1e-6)


@pytest.mark.parametrize("output", ["n", "p1", "p2"])
@pytest.mark.parametrize("share, over", [(0.99, False), (1.01, True)])
def test_mirror_either_side_of_the_row(tmp_path, output, share, over):
    bar = limit("mirror_ratio_mc")
    plants = {name: 0.0 for name in OUTPUTS} | {output: share * bar}
    run = clean(simulate(tmp_path / "run", MIRROR.read_text(), planted(tmp_path / "cells", **plants)))
    assert run.value("ratio_error_pct") == pytest.approx(share * bar, abs=1e-4)
    assert (run.value("ratio_error_pct") > bar) is over


# PAIR
PAIR_CELL = [SCHEMATICS / "diffpair.spice"]
PAIR_PRINTS = """
.control
print v(ga)-v(gb) i(vda)-i(vdb)
.endc
"""
SWEEP = """.control
dc vsweep -10m 10m 20u
let difference = i(vda) - i(vdb)
wrdata sweep.txt difference
.endc"""


def pair_units():
    return [line.split()[0].lower() for line in PAIR_CELL[0].read_text().split("\n") if line[:1].upper() == "X"]


def drawn(run):
    """The mismatch that the sample drew for every unit of the pair."""
    return [(run.value(f"@n.xdut.{unit}.nsg13_hv_nmos[delvto]"), run.value(f"@n.xdut.{unit}.nsg13_hv_nmos[w]"))
            for unit in pair_units()]


def draw_prints():
    return ".control\nprint " + " ".join(f"@n.xdut.{unit}.nsg13_hv_nmos[delvto] @n.xdut.{unit}.nsg13_hv_nmos[w]"
                                          for unit in pair_units()) + "\n.endc\n"


def sweep_deck():
    """pair.sp with its loop opened: the differential input is a swept source instead."""
    text = PAIR.read_text()
    loop = [line for line in text.split("\n") if line.lower().startswith("bloop ")]
    assert len(loop) == 1, "pair.sp has no single Bloop line"
    text = text.replace(loop[0], "Vsweep diff 0 0")
    text, count = re.subn(r"(?ims)^\.control\b.*?^\.endc\b", lambda match: SWEEP, text)
    assert count == 1
    return text


def zero_crossing(path):
    points = [tuple(map(float, line.split()[:2])) for line in Path(path).read_text().split("\n") if line.strip()]
    assert len(points) > 100, f"{path}: {len(points)} points"
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 == 0:
            return x0, (y1 - y0) / (x1 - x0)
        if y0 * y1 < 0:
            return x0 - y0 * (x1 - x0) / (y1 - y0), (y1 - y0) / (x1 - x0)
    pytest.fail(f"the differential current does not cross zero from {points[0][0]} to {points[-1][0]} V")


def test_pair_offset_against_a_dc_sweep(tmp_path):
    loop = clean(simulate(tmp_path / "loop", PAIR.read_text(), PAIR_CELL, "mos_tt_mismatch", PAIR_SEED,
                          PAIR_PRINTS + draw_prints()))
    sweep = clean(simulate(tmp_path / "sweep", sweep_deck(), PAIR_CELL, "mos_tt_mismatch", PAIR_SEED, draw_prints()))
    assert drawn(loop) == drawn(sweep)

    signed = loop.value("v(ga)-v(gb)") * 1e3
    crossing, slope = zero_crossing(tmp_path / "sweep" / "sweep.txt")
    message = f"loop {signed:+.5f} mV, sweep {crossing * 1e3:+.5f} mV"
    assert abs(signed) > 0.5, message
    assert math.copysign(1, signed) == math.copysign(1, crossing), message
    assert abs(signed - crossing * 1e3) <= max(0.02 * abs(crossing * 1e3), 0.05), message
    assert loop.value("offset_mv") == pytest.approx(abs(signed), rel=1e-6)

    # what the loop leaves of the offset, through the pair's own transconductance
    residual = loop.value("i(vda)-i(vdb)") / slope
    assert abs(residual) < 1e-6, f"residual {residual:.3g} V"


def plant_offset(folder, side, millivolts):
    """A copy of the pair whose side a or b sees its gate through an ideal source of that many mV."""
    gate = f"g{side}"
    lines = [line for line in PAIR_CELL[0].read_text().split("\n")
             if line[:1].upper() == "X" and line.split()[2] == gate]
    changes = [(line, line.replace(f" {gate} ", f" {gate}_inner ")) for line in lines]
    changes.append((".ends diffpair", f"Vplant {gate} {gate}_inner {millivolts}m\n.ends diffpair"))
    return [edited(PAIR_CELL[0], folder, changes)]


@pytest.mark.parametrize("side, sign", [("a", 1), ("b", -1)])
@pytest.mark.parametrize("share, over", [(0.98, False), (1.02, True)])
def test_pair_planted_offset_either_side_of_the_row(tmp_path, side, sign, share, over):
    bar = limit("pair_offset_mc")
    run = clean(simulate(tmp_path / "run", PAIR.read_text(), plant_offset(tmp_path / "cells", side, share * bar),
                         extra=PAIR_PRINTS))
    assert run.value("v(ga)-v(gb)") * 1e3 == pytest.approx(sign * share * bar, abs=1e-4)
    assert run.value("offset_mv") == pytest.approx(share * bar, abs=1e-4)
    assert (run.value("offset_mv") > bar) is over


def test_pair_is_exact_without_mismatch(tmp_path):
    run = clean(simulate(tmp_path / "run", PAIR.read_text(), PAIR_CELL))
    assert run.value("offset_mv") < 1e-3


# WHAT THE BENCHES FEED THE CELLS
def test_mirror_bench_feeds_each_input_unit_25_ua_within_the_cells_rating(tmp_path):
    run = clean(simulate(tmp_path / "run", MIRROR.read_text(), MIRROR_CELLS, extra=MIRROR_PRINTS))
    for name, source, outputs in (("mirror_n", "iinn", ["n"]), ("mirror_p", "iinp", ["p1", "p2"])):
        counts, _ = units_for(MIRRORS[name]["ratio"])
        assert len(units(SCHEMATICS / f"{name}.spice", "in")) == counts[0], name
        fed = run.value(f"@{source}[dc]")
        assert fed / counts[0] == pytest.approx(UNIT_CURRENT, rel=1e-9), name

        # every unit runs the same current, and the cell is rated for all of them
        total = fed + sum(abs(run.value(f"i({OUTPUTS[output].ammeter})")) for output in outputs)
        assert total == pytest.approx(sum(counts) * UNIT_CURRENT, rel=1e-3), name
        assert total <= MIRRORS[name]["current_ma"] * 1e-3, name


def test_pair_bench_runs_a_200_ua_tail_within_the_cells_rating(tmp_path):
    prints = ".control\nprint @itail[dc] i(vda)+i(vdb)\n.endc\n"
    run = clean(simulate(tmp_path / "run", PAIR.read_text(), PAIR_CELL, extra=prints))
    assert run.value("@itail[dc]") == pytest.approx(TAIL_CURRENT, rel=1e-9)
    # about 0.27 uA more enters the drains and leaves through the units' bodies to vss
    assert run.value("i(vda)+i(vdb)") == pytest.approx(TAIL_CURRENT, rel=0.01)
    assert TAIL_CURRENT <= PAIR_SIZES["current_ma"] * 1e-3


# WHAT THE DECKS PRINT
@pytest.mark.parametrize("deck, cells, figure", [
    (MIRROR, MIRROR_CELLS, "ratio_error_pct"),
    (PAIR, PAIR_CELL, "offset_mv"),
])
@pytest.mark.parametrize("section", ["mos_tt", "mos_tt_mismatch"])
def test_deck_prints_its_figure_once(tmp_path, deck, cells, figure, section):
    run = clean(simulate(tmp_path / "run", deck.read_text(), cells, section, seed=7))
    named = {name for name in run.printed if re.fullmatch(r"[a-z_]\w*", name)}
    assert named == {figure}, run.log
    assert len(run.printed[figure]) == 1 and math.isfinite(run.printed[figure][0])


@pytest.mark.parametrize("corner", ["mos_ss", "mos_ff"])
@pytest.mark.parametrize("deck, cells", [(MIRROR, MIRROR_CELLS), (PAIR, PAIR_CELL)])
def test_decks_run_at_the_extreme_corners(tmp_path, deck, cells, corner):
    run = clean(simulate(tmp_path / "run", deck.read_text(), cells, corner))
    assert len(run.printed) == 1


BROKEN = [
    (MIRROR, "bench_garbled_mirror_n.spice", [SCHEMATICS / "mirror_p.spice"], "ratio_error_pct"),
    (PAIR, "bench_garbled_diffpair.spice", [], "offset_mv"),
]


@pytest.mark.parametrize("deck, case, others, figure", BROKEN)
def test_garbled_schematic_fails_without_a_figure(tmp_path, deck, case, others, figure):
    run = simulate(tmp_path / "run", deck.read_text(), [CASES / case, *others])
    assert run.failed, run.log
    assert figure not in run.printed, run.log


@pytest.mark.parametrize("deck, case, others, figure", BROKEN)
def test_missing_schematic_fails_without_a_figure(tmp_path, deck, case, others, figure):
    missing = tmp_path / "cells" / case
    assert not missing.exists()
    run = simulate(tmp_path / "run", deck.read_text(), [missing, *others])
    assert run.failed, run.log
    assert figure not in run.printed, run.log
