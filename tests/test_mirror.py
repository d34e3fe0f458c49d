import json
import subprocess
import sys
from fractions import Fraction

import pytest

from conftest import ROOT, run_klayout
from zebwire.primitives import diffpair as pair_module
from zebwire.primitives.mirror import choose_rows, pattern, units_for
from zebwire.primitives.unitarray import ArrayError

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
    record = {"cell": cell.name, "ring": False, "devices": built["devices"], "arrays": [built["array"]]}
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
