import json
import shutil
import subprocess
import sys
from fractions import Fraction

import pytest

from conftest import ROOT, klayout_environment, private_tmpdir, run_klayout
from zebwire.checks.common import flat
from zebwire.checks.guardring import best_hole, db
from zebwire.primitives import diffpair as pair_module
from zebwire.primitives.mirror import choose_rows, pattern, units_for
from zebwire.primitives.unitarray import ArrayError
from zebwire.tech import Tech

ONE_OUTPUT = [(1, k) for k in range(1, 9)]
TWO_OUTPUTS = [(1, a, b) for a in range(1, 9) for b in range(1, 9)]


def centroids(grid, devices):
    """Each device's centroid on the grid, in slots, against the grid's centre."""
    rows, columns = len(grid), len(grid[0])
    centre = (Fraction(rows - 1, 2), Fraction(columns - 1, 2))
    found = {}
    for device in devices:
        slots = [(r, c) for r, row in enumerate(grid) for c, unit in enumerate(row) if unit == device]
        found[device] = (Fraction(sum(r for r, _ in slots), len(slots)) - centre[0],
                         Fraction(sum(c for _, c in slots), len(slots)) - centre[1])
    return found


# UNITS AND ROWS
def test_units_keep_a_ratio_with_one_odd_count():
    assert units_for((1, 4)) == ([1, 4], 1)
    assert units_for((3, 2, 2)) == ([3, 2, 2], 1)


@pytest.mark.parametrize("ratio, doubled", [((1, 1), [2, 2]), ((1, 1, 2), [2, 2, 4]), ((1, 3), [2, 6])])
def test_two_odd_counts_are_doubled(ratio, doubled):
    assert units_for(ratio) == (doubled, 2)


def test_two_odd_counts_without_scaling_are_refused_by_name():
    with pytest.raises(ArrayError, match=r"ratio 1:3 cannot be placed on a common centroid.*give 2:6"):
        units_for((1, 3), scale=False)


@pytest.mark.parametrize("ratio", [(4,), (1, 0), (1, -2), (1, 2.0), (1, True)])
def test_bad_ratios_are_refused(ratio):
    with pytest.raises(ArrayError, match="ratio"):
        units_for(ratio)


def test_rows_that_do_not_divide_the_units_are_refused():
    with pytest.raises(ArrayError, match="5 units do not fill 2 rows evenly; they fill 1, 5 rows"):
        choose_rows(5, 2, (3.0, 7.0))
    for rows in (0, True, 1.0):
        with pytest.raises(ArrayError, match="rows"):
            choose_rows(4, rows, (3.0, 7.0))


def test_rows_chosen_for_a_square_array():
    # units 3 um wide and 7 um tall: 16 units in 4 rows of 4 and two dummies are 18 by 28 um,
    # closer to square than 2 rows (30 by 14 um) or 8 rows (12 by 56 um)
    assert choose_rows(16, None, (3.0, 7.0)) == 4
    assert choose_rows(5, None, (3.0, 7.0)) == 1


# PATTERNS
@pytest.mark.parametrize("ratio", ONE_OUTPUT + TWO_OUTPUTS, ids=lambda ratio: ":".join(map(str, ratio)))
def test_every_ratio_places_on_a_common_centroid_in_every_row_count(ratio):
    counts, _ = units_for(ratio)
    total = sum(counts)
    for rows in [count for count in range(1, total + 1) if total % count == 0]:
        grid = pattern(counts, rows)
        assert [sum(row.count(device) for row in grid) for device in range(len(counts))] == counts
        for device, offset in centroids(grid, range(len(counts))).items():
            assert offset == (0, 0), f"ratio {ratio} in {rows} rows: device {device} is off by {offset}"


def test_units_are_spread_over_the_array():
    assert pattern([2, 2, 4], 2) == [[2, 0, 1, 2], [2, 1, 0, 2]]
    assert pattern([1, 4], 1) == [[1, 1, 0, 1, 1]]
    assert pattern([8, 8], 4) == [[0, 1, 0, 1], [0, 1, 0, 1], [1, 0, 1, 0], [1, 0, 1, 0]]


def test_pair_pattern_is_abba_and_symmetric_in_each_row():
    assert pair_module.pattern(8, 2) == [list("ABBAABBA"), list("BAABBAAB")]
    for units, rows in ((2, 1), (4, 2), (8, 1), (8, 4), (12, 2)):
        grid = pair_module.pattern(units, rows)
        for row in grid:
            assert row == row[::-1]
        assert all(offset == (0, 0) for offset in centroids(grid, "AB").values())


@pytest.mark.parametrize("units, rows", [(3, 1), (8, 8), (6, 2), (0, 1), (8, 0), (8.0, 1)])
def test_pair_without_abba_groups_is_refused(units, rows):
    with pytest.raises(ArrayError):
        pair_module.pattern(units, rows)


# DRAWN ARRAYS
SCRIPT = r"""
import json
from pathlib import Path
from zebwire import pcell
from zebwire.geometry import region
from zebwire.primitives.diffpair import diffpair
from zebwire.primitives.mirror import mirror
from zebwire.primitives.unitarray import ArrayError, unit_array
from zebwire.primitives.rfnmos import StrapError
from zebwire.tech import Tech

db = pcell.db
tech = Tech()
folder = Path(FOLDER)
out = {"written": [], "refused": {}, "tracks": {}}


def write(layout, cell, built):
    record = {"cell": cell.name, "rings": [], "devices": built["devices"], "arrays": [built["array"]]}
    layout.write(str(folder / f"{cell.name}.gds"))
    (folder / f"{cell.name}.json").write_text(json.dumps(record))
    out["written"].append(cell.name)
    return record


# EVERY RATIO
for ratio in RATIOS:
    layout = pcell.new_layout()
    outputs = [f"out{index}" for index in range(1, len(ratio))]
    name = "mirror_" + "_".join(map(str, ratio))
    cell, built = mirror(layout, name, "nmosHV", 2.0, 1.0, ratio,
                         {"in": "in", "out": outputs, "source": "vss", "body": "vss"}, 0.1)
    write(layout, cell, built)
    if ratio == (1, 1, 2):
        out["one_one_two"] = built["array"]

layout = pcell.new_layout()
cell, built = mirror(layout, "mirror_p_4", "pmosHV", 4.0, 2.0, (1, 4),
                     {"in": "in", "out": ["out"], "source": "vdd", "body": "vdd"}, 0.2, rows=5)
write(layout, cell, built)

# PAIR, drain and gate tracks of both sides
layout = pcell.new_layout()
cell, built = diffpair(layout, "pair", 4.0, 1.0, 8, {"ga": "ga", "gb": "gb", "da": "da", "db": "db", "source": "s",
                       "body": "vss"}, 0.4, rows=2)
write(layout, cell, built)
metal1 = region(layout, cell, tech, "Metal1")
metal2 = region(layout, cell, tech, "Metal2")
metal3 = region(layout, cell, tech, "Metal3")
via2 = region(layout, cell, tech, "Via2")
for net in ("ga", "gb", "da", "db"):
    column = db.Region(built["ports"][net][1].dbox().to_itype(layout.dbu))
    tracks = metal2.merged().interacting(via2 & column)
    out["tracks"][net] = {
        "length": sum(polygon.bbox().width() for polygon in tracks.each()) * layout.dbu,
        "count": tracks.count(),
        "metal1": sum(metal1.merged().interacting(db.Region(polygon)).count() for polygon in tracks.each()),
        "metal3": sum(metal3.merged().interacting(db.Region(polygon)).count() for polygon in tracks.each()),
    }


# REFUSALS
def refused(key, make):
    try:
        make()
    except (ArrayError, StrapError) as error:
        out["refused"][key] = str(error)


def array(**change):
    asked = dict(kind="nmosHV", w=2.0, l=1.0, grid=[["A"]], devices={"A": {"G": "g", "D": "d"}},
                 source="s", body="s", gate_nets=["g"], drain_nets=["d"], exits={"g": "east", "d": "east"},
                 current_ma=0.1)
    asked.update(change)
    return lambda: unit_array(pcell.new_layout(), "refused", **asked)


refused("short", array(l=0.44))
refused("narrow", array(w=0.29))
refused("wide", array(w=10.01))
refused("kind", array(kind="rfnmosHV"))
refused("uneven", array(grid=[["A"], ["A", "A"]]))
refused("stranger", array(grid=[["B"]]))
refused("no_exit", array(exits={"g": "east"}))
refused("no_track", array(drain_nets=[]))
refused("dummy_name", array(grid=[["DUMMY"]], devices={"DUMMY": {"G": "g", "D": "d"}}))
three = [["A", "A", "A"]]
refused("via", array(grid=three, current_ma=0.41))
refused("via_inside", array(grid=three, current_ma=0.4))
refused("stripe", array(current_ma=0.161))
refused("stripe_inside", array(current_ma=0.16))
refused("outputs", lambda: mirror(pcell.new_layout(), "m", "nmosHV", 2.0, 1.0, (1, 2),
                                  {"in": "in", "out": ["a", "b"], "source": "s", "body": "s"}, 0.1))
refused("same_net", lambda: mirror(pcell.new_layout(), "m", "nmosHV", 2.0, 1.0, (1, 2),
                                   {"in": "in", "out": ["in"], "source": "s", "body": "s"}, 0.1))
refused("unscaled", lambda: mirror(pcell.new_layout(), "m", "nmosHV", 2.0, 1.0, (1, 1),
                                   {"in": "in", "out": ["o"], "source": "s", "body": "s"}, 0.1, scale=False))
refused("pair_net", lambda: diffpair(pcell.new_layout(), "p", 4.0, 1.0, 8,
                                     {"ga": "g", "gb": "g", "da": "da", "db": "db", "source": "s", "body": "b"}, 0.1))
print(json.dumps(out))
"""

RATIOS = ONE_OUTPUT + TWO_OUTPUTS


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("arrays")
    code = f"FOLDER = {str(folder)!r}\nRATIOS = {RATIOS!r}\n" + SCRIPT
    return folder, run_klayout(code, folder)


def test_centroid_check_passes_on_every_drawn_ratio(drawn):
    folder, out = drawn
    assert len(out["written"]) == len(RATIOS) + 2
    pairs = []
    for name in out["written"]:
        pairs += [str(folder / f"{name}.gds"), str(folder / f"{name}.json")]
    result = subprocess.run([sys.executable, "-m", "zebwire.checks.centroid", *pairs], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count(": pass") == len(out["written"])


def test_every_row_ends_in_a_dummy_and_every_unit_is_recorded(drawn):
    folder, out = drawn
    for name in out["written"]:
        record = json.loads((folder / f"{name}.json").read_text())
        array = record["arrays"][0]
        slots = {}
        for device in record["devices"]:
            for unit in device["instances"]:
                slots[(unit["row"], unit["column"])] = device
        assert len(slots) == array["rows"] * array["columns"], name
        for row in range(array["rows"]):
            assert slots[(row, 0)]["dummy"] and slots[(row, array["columns"] - 1)]["dummy"], name
            for column in range(1, array["columns"] - 1):
                assert not slots[(row, column)]["dummy"], name
        for device in record["devices"]:
            if device["dummy"]:
                assert set(device["nets"].values()) <= {"vss", "vdd", "s"}, name
            elif name.startswith("mirror"):
                assert device["nets"]["G"] == "in", name


def test_one_one_two_says_it_is_doubled(drawn):
    _, out = drawn
    assert out["one_one_two"]["units"] == [2, 2, 4]
    assert out["one_one_two"]["factor"] == 2


def test_pair_sides_run_the_same_length_and_cross_the_same_wires(drawn):
    _, out = drawn
    tracks = out["tracks"]
    for a, b in (("da", "db"), ("ga", "gb")):
        assert tracks[a]["count"] == tracks[b]["count"] == 2
        assert tracks[a]["length"] == pytest.approx(tracks[b]["length"], abs=1e-6)
        assert tracks[a]["metal1"] == tracks[b]["metal1"]
        assert tracks[a]["metal3"] == tracks[b]["metal3"]


@pytest.mark.parametrize("key, words", [
    ("short", "l 0.44 um is under the nmosHV minimum of 0.45 um"),
    ("narrow", "unit w 0.29 um outside 0.3 to 10 um"),
    ("wide", "unit w 10.01 um outside 0.3 to 10 um"),
    ("kind", "unit kind rfnmosHV is neither nmosHV nor pmosHV"),
    ("uneven", "rows of equal, non-zero length"),
    ("stranger", "names device B, which is not given"),
    ("no_exit", "net d has no exit side"),
    ("no_track", "device A's gate or drain net has no track"),
    ("dummy_name", "the device name DUMMY is kept for the end units"),
    ("via", "net d: 0.41 mA through one Via2 cut, which carries 0.4 mA"),
    ("stripe", "net s: 0.161 mA on 0.16 um of Metal1, which carries 0.16 mA"),
    ("outputs", "ratio 1:2 has 1 outputs but 2 output nets"),
    ("same_net", "must differ"),
    ("unscaled", "ratio 1:1 cannot be placed on a common centroid"),
    ("pair_net", "must all differ"),
])
def test_refusals_name_what_is_wrong(drawn, key, words):
    _, out = drawn
    assert key in out["refused"], f"{key} was drawn"
    assert words in out["refused"][key]


def test_current_just_inside_the_via_and_the_stripe_is_drawn(drawn):
    _, out = drawn
    assert "via_inside" not in out["refused"]
    assert "stripe_inside" not in out["refused"]


# MIRROR_P IN ITS WELL RING
FAULTS = ROOT / "tests" / "faults"
WELL_GAP = ("guardring: mirror_p: ntap1 ring not closed around all 12 pmos channels: no n+ tap (Activ in NWell, "
            "without pSD) polygon has a hole that holds a device channel")


def build_and_check(folder, cells, patch=None):
    """Draw cells from a copy of the library, with a planted fault if given, and run the guard-ring check."""
    shutil.copytree(ROOT / "zebwire", folder / "zebwire", ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        applied = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(patch)], capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    environment = private_tmpdir(klayout_environment(), folder)
    environment["PYTHONPATH"] = str(folder)
    built = subprocess.run(
        ["klayout", "-zz", "-r", str(folder / "zebwire" / "build.py"), "-rd", f"cells={','.join(cells)}",
         "-rd", f"out={folder / 'gds'}"],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=600,
    )
    assert built.returncode == 0, built.stdout + built.stderr
    pairs = [str(folder / "gds" / f"{cell}.{suffix}") for cell in cells for suffix in ("gds", "json")]
    checked = subprocess.run([sys.executable, "-m", "zebwire.checks.guardring", *pairs], cwd=folder, env=environment,
                             capture_output=True, text=True, timeout=600)
    records = {cell: json.loads((folder / "gds" / f"{cell}.json").read_text()) for cell in cells}
    return checked, records


@pytest.fixture(scope="module")
def mirrors(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirrors")
    checked, records = build_and_check(folder, ["mirror_p", "mirror_n"])
    return folder, checked, records


def test_mirrors_ask_for_their_rings_and_pass(mirrors):
    _, checked, records = mirrors
    assert records["mirror_p"]["rings"] == ["ntap1", "ptap1"]
    assert records["mirror_n"]["rings"] == ["ptap1"]
    assert checked.returncode == 0, checked.stdout + checked.stderr
    assert checked.stdout.splitlines() == ["guardring: mirror_p: pass", "guardring: mirror_n: pass"]


def test_mirror_p_well_ring_is_one_well_with_the_array_and_strapped_to_its_rails(mirrors):
    folder, _, _ = mirrors
    tech = Tech()
    layout = db.Layout()
    layout.read(str(folder / "gds" / "mirror_p.gds"))
    cell = layout.cell("mirror_p")
    shapes = {name: flat(layout, cell, tech, name) for name in ("Activ", "GatPoly", "pSD", "NWell", "Metal1")}
    nwell = shapes["NWell"]
    n_taps = ((shapes["Activ"] - shapes["pSD"] - shapes["GatPoly"]) & nwell).merged()
    pmos = (shapes["Activ"] & shapes["GatPoly"] & shapes["pSD"]).merged()
    ring, held = best_hole(n_taps, pmos)
    assert ring is not None and held == 12
    assert nwell.count() == 1
    assert (db.Region(ring) - nwell).is_empty() and (pmos - nwell).is_empty()

    # the kit's deck does not flag the same-net space of the nBuLay under the ring and the rails
    nbulay = flat(layout, cell, tech, "nBuLay")
    assert nbulay.count() == 3
    assert nbulay.space_check(round(tech.drc_rule("NBL_b") / layout.dbu)).is_empty()

    # the rails are the n+ taps inside the ring, and the ring's own Metal1 runs on to each of them
    rails = n_taps.not_interacting(db.Region(ring))
    assert rails.count() == 2
    strap = shapes["Metal1"].merged().interacting(db.Region(ring))
    assert strap.count() == 1
    assert rails.interacting(strap).count() == 2
    labels = layout.layer(*tech.layer("Metal1", "pin"))
    on_strap = [shape.text.string for shape in cell.shapes(labels).each()
                if shape.is_text() and strap.interacting(db.Region(db.Box(shape.text.x - 1, shape.text.y - 1,
                                                                             shape.text.x + 1, shape.text.y + 1))).count()]
    assert on_strap == ["vdd"]


def test_planted_well_ring_gap_fails(tmp_path):
    patch = FAULTS / "mirror_p_well_ring_gap.patch"
    assert patch.read_text().startswith("# deliberate test bug")
    checked, _ = build_and_check(tmp_path, ["mirror_p"], patch)
    assert checked.returncode == 1, checked.stdout + checked.stderr
    assert checked.stdout.splitlines() == [WELL_GAP]


RING_WIDTHS = r"""
import json
from zebwire import pcell
from zebwire.primitives.guardring import guardring
from zebwire.geometry import Box
from zebwire.tech import Tech

out = {}
for key, kind, width in (("ntap1_under", "ntap1", 0.995), ("ntap1_least", "ntap1", 1.0),
                         ("ptap1_under", "ptap1", 0.775), ("ptap1_least", "ptap1", 0.78),
                         ("unknown", "ntap", None)):
    layout = pcell.new_layout()
    cell = layout.create_cell("ring")
    try:
        net = "vdd" if kind == "ntap1" else "vss"
        outer = guardring(layout, cell, Box(0.0, 0.0, 10.0, 10.0), width=width, kind=kind, net=net)
        out[key] = {"outer": [outer.left, outer.bottom, outer.right, outer.top]}
    except ValueError as error:
        out[key] = {"refused": str(error)}
    if "outer" in out[key]:
        pins = layout.layer(*Tech().layer("Metal1", "pin"))
        out[key]["labels"] = [[shape.text.string, shape.text.x * layout.dbu, shape.text.y * layout.dbu]
                              for shape in cell.shapes(pins).each() if shape.is_text()]
print(json.dumps(out))
"""


def test_ring_width_limits_and_kinds(klayout):
    out = klayout(RING_WIDTHS)
    assert out["ntap1_under"] == {"refused": "guard ring width 0.995 um is under the ntap1 minimum of 1 um"}
    assert out["ntap1_least"] == {"outer": [-1.0, -1.0, 11.0, 11.0], "labels": [["vdd", 5.0, -0.5]]}
    assert out["ptap1_under"] == {"refused": "guard ring width 0.775 um is under the ptap1 minimum of 0.78 um"}
    assert out["ptap1_least"] == {"outer": [-0.78, -0.78, 10.78, 10.78], "labels": [["vss", 5.0, -0.39]]}
    assert out["unknown"] == {"refused": "guard ring kind 'ntap' is neither ptap1 nor ntap1"}
