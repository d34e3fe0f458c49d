import json
import math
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


@pytest.mark.parametrize("units, rows, counts", [(8, 8, [1, 2, 4]), (6, 2, [1, 3]), (12, 4, [1, 2, 3, 6]), (3, 1, [])])
def test_pair_row_refusal_lists_the_row_counts_that_work(units, rows, counts):
    with pytest.raises(ArrayError) as refused:
        pair_module.pattern(units, rows)
    works = f"{units} units fill {', '.join(map(str, counts))} rows" if counts else "an odd count fills no row"
    assert str(refused.value) == (f"{units} units of each side in {rows} rows: each row must hold an even number of "
                                  f"each side for ABBA groups; {works}")

    def fits(count):
        try:
            pair_module.pattern(units, count)
        except ArrayError:
            return False
        return True
    assert [count for count in range(1, units + 1) if fits(count)] == counts


# DRAWN ARRAYS
SCRIPT = r"""
import json
import math
from pathlib import Path
from zebwire import pcell
from zebwire.checks.common import flat
from zebwire.geometry import Box, Drawing
from zebwire.primitives.diffpair import diffpair
from zebwire.primitives.mirror import mirror
from zebwire.primitives.unitarray import ArrayError, unit_array
from zebwire.primitives.rfnmos import StrapError
from zebwire.tech import Tech

db = pcell.db
tech = Tech()
folder = Path(FOLDER)
out = {"written": [], "nets": {}, "refused": {}, "crashed": {}, "drawn": [], "tracks": {}, "pair_tracks": {},
       "rows": {}, "channels": {}, "rails": {}, "terminals": {}}


def write(layout, cell, built, source, body):
    # each port is pinned at its top end, as the test cells are
    drawing = Drawing(layout, cell, tech)
    for net, (layer, box) in built["ports"].items():
        drawing.pin(layer, Box(box.left, box.top - 1.0, box.right, box.top), net)
    record = {"cell": cell.name, "rings": [], "devices": built["devices"], "arrays": [built["array"]]}
    layout.write(str(folder / f"{cell.name}.gds"))
    (folder / f"{cell.name}.json").write_text(json.dumps(record))
    out["written"].append(cell.name)
    out["nets"][cell.name] = {"source": source, "body": body}
    return record


def column(layout, built, net):
    return db.Region(built["ports"][net][1].dbox().to_itype(layout.dbu))


def terminals(layout, cell, built, source):
    # whether each unit's gate and each of its two diffusions reach the source column on Metal1
    shapes = {name: flat(layout, cell, tech, name) for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1")}
    source_metal = shapes["Metal1"].interacting(shapes["Via1"] & column(layout, built, source))

    def reaches(piece):
        cuts = shapes["Cont"] & piece
        return not (shapes["Metal1"].interacting(cuts) & source_metal).is_empty()

    found = []
    for device in built["devices"]:
        for unit in device["instances"]:
            x, y = (round(value / layout.dbu) for value in unit["centre"])
            point = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
            diffusions = shapes["Activ"].interacting(point) - shapes["GatPoly"]
            found.append({"device": device["name"], "row": unit["row"], "column": unit["column"],
                          "gate": reaches(shapes["GatPoly"].interacting(point)),
                          "diffusions": sorted(reaches(db.Region(piece)) for piece in diffusions.each())})
    return found


# EVERY RATIO
for ratio in RATIOS:
    layout = pcell.new_layout()
    outputs = [f"out{index}" for index in range(1, len(ratio))]
    name = "mirror_" + "_".join(map(str, ratio))
    cell, built = mirror(layout, name, "nmosHV", 2.0, 1.0, ratio,
                         {"in": "in", "out": outputs, "source": "vss", "body": "vss"}, 0.1)
    write(layout, cell, built, "vss", "vss")
    if ratio == (1, 1, 2):
        out["one_one_two"] = built["array"]

layout = pcell.new_layout()
cell, built = mirror(layout, "mirror_p_4", "pmosHV", 4.0, 2.0, (1, 4),
                     {"in": "in", "out": ["out"], "source": "vdd", "body": "vdd"}, 0.2, rows=5)
write(layout, cell, built, "vdd", "vdd")

# SOURCE APART FROM THE BODY
layout = pcell.new_layout()
cell, built = mirror(layout, "mirror_s", "nmosHV", 2.0, 1.0, (1, 4),
                     {"in": "in", "out": ["out"], "source": "s", "body": "vss"}, 0.1)
write(layout, cell, built, "s", "vss")
out["terminals"]["mirror_s"] = terminals(layout, cell, built, "s")

# ROWS THAT THE MIRROR CHOOSES, at the test cells' sizes
for key, kind, ratio, supply in (("mirror_n", "nmosHV", (1, 4), "vss"), ("mirror_p", "pmosHV", (1, 1, 2), "vdd")):
    outputs = [f"out{index}" for index in range(1, len(ratio))]
    cell, built = mirror(pcell.new_layout(), key, kind, 4.0, 2.0, ratio,
                         {"in": "in", "out": outputs, "source": supply, "body": supply}, 0.1)
    out["rows"][key] = built["array"]["rows"]

# PAIR, drain and gate tracks of both sides
layout = pcell.new_layout()
cell, built = diffpair(layout, "pair", 4.0, 1.0, 8, {"ga": "ga", "gb": "gb", "da": "da", "db": "db", "source": "s",
                       "body": "vss"}, 0.4, rows=2)
write(layout, cell, built, "s", "vss")
out["terminals"]["pair"] = terminals(layout, cell, built, "s")
metal1 = flat(layout, cell, tech, "Metal1")
metal2 = flat(layout, cell, tech, "Metal2")
metal3 = flat(layout, cell, tech, "Metal3")
via1 = flat(layout, cell, tech, "Via1")
via2 = flat(layout, cell, tech, "Via2")
for net in ("ga", "gb", "da", "db"):
    tracks = metal2.interacting(via2 & column(layout, built, net))
    out["tracks"][net] = {
        "length": sum(polygon.bbox().width() for polygon in tracks.each()) * layout.dbu,
        "count": tracks.count(),
        "metal1": sum(metal1.interacting(db.Region(polygon)).count() for polygon in tracks.each()),
        "metal3": sum(metal3.interacting(db.Region(polygon)).count() for polygon in tracks.each()),
    }
    out["pair_tracks"][net] = sorted(
        ({"y": polygon.bbox().center().y * layout.dbu,
          "cuts": sorted(cut.bbox().center().x * layout.dbu for cut in (via1 & db.Region(polygon)).each())}
         for polygon in tracks.each()), key=lambda track: track["y"])


# REFUSALS
def refused(key, make):
    try:
        made = make()
    except (ArrayError, StrapError) as error:
        out["refused"][key] = str(error)
    except Exception as error:
        out["crashed"][key] = f"{type(error).__name__}: {error}"
    else:
        out["drawn"].append(key)
        return made


def array(layout=None, **change):
    asked = dict(kind="nmosHV", w=2.0, l=1.0, grid=[["A"]], devices={"A": {"G": "g", "D": "d"}},
                 source="s", body="s", gate_nets=["g"], drain_nets=["d"], exits={"g": "east", "d": "east"},
                 current_ma=0.1)
    asked.update(change)
    return lambda: unit_array(pcell.new_layout() if layout is None else layout, "refused", **asked)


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
refused("output_source", lambda: mirror(pcell.new_layout(), "m", "nmosHV", 2.0, 1.0, (1, 2),
                                        {"in": "in", "out": ["s"], "source": "s", "body": "vss"}, 0.1))
refused("unscaled", lambda: mirror(pcell.new_layout(), "m", "nmosHV", 2.0, 1.0, (1, 1),
                                   {"in": "in", "out": ["o"], "source": "s", "body": "s"}, 0.1, scale=False))
refused("pair_net", lambda: diffpair(pcell.new_layout(), "p", 4.0, 1.0, 8,
                                     {"ga": "g", "gb": "g", "da": "da", "db": "db", "source": "s", "body": "b"}, 0.1))
refused("pair_drain_source", lambda: diffpair(pcell.new_layout(), "p", 4.0, 1.0, 8,
                                              {"ga": "ga", "gb": "gb", "da": "s", "db": "db", "source": "s",
                                               "body": "vss"}, 0.1))
refused("pmos_body", array(kind="pmosHV", source="vdd", body="well"))

# MIRROR CURRENT, three units of one stripe each
for key, current in (("mirror_stripe", 0.483), ("mirror_stripe_inside", 0.48)):
    refused(key, lambda: mirror(pcell.new_layout(), "m", "nmosHV", 2.0, 1.0, (1, 2),
                                {"in": "in", "out": ["out"], "source": "s", "body": "s"}, current))

# CURRENT GIVEN
for key, current in (("current_text", "0.1"), ("current_nan", math.nan), ("current_bool", True),
                     ("current_negative", -0.001), ("current_zero", 0.0)):
    refused(key, array(current_ma=current))

# UNIT SIZES AT THE KIT'S LIMITS, and just past each
for kind in ("nmosHV", "pmosHV"):
    least_w, most_w, least_l, most_l = (tech.rule(f"{kind}_{key}") for key in ("minW", "maxW", "minL", "maxL"))
    for key, w, l in (("widest_shortest", most_w, least_l), ("narrowest_longest", least_w, most_l)):
        layout = pcell.new_layout()
        made = refused(f"{kind}_{key}", array(layout=layout, kind=kind, w=w, l=l))
        if made is not None:
            channels = flat(layout, made[0], tech, "Activ") & flat(layout, made[0], tech, "GatPoly")
            out["channels"][f"{kind}_{key}"] = sorted({(round(polygon.bbox().width() * layout.dbu, 6),
                                                        round(polygon.bbox().height() * layout.dbu, 6))
                                                       for polygon in channels.each()})
    for key, w, l in (("w_over", most_w + 0.005, least_l), ("w_under", least_w - 0.005, least_l),
                      ("l_under", most_w, least_l - 0.005), ("l_over", most_w, most_l + 0.005)):
        refused(f"{kind}_{key}", array(kind=kind, w=w, l=l))

# RAILS, at a low current, at the current that the least rail carries and just past it
for kind, supply in (("nmosHV", "vss"), ("pmosHV", "vdd")):
    carried = (1.0 if kind == "pmosHV" else 0.6) * tech.current_density("Metal1")
    for key, current in (("low", 0.1), ("under", carried), ("past", carried + 0.001)):
        layout = pcell.new_layout()
        made = refused(f"rail_{kind}_{key}", lambda: mirror(
            layout, "rail", kind, 2.0, 1.0, (1, 2, 2, 2),
            {"in": "in", "out": ["o1", "o2", "o3"], "source": supply, "body": supply}, current, rows=1))
        if made is not None:
            side = column(layout, made[1], supply)
            out["rails"][f"{kind}_{key}"] = {
                "current": current,
                "metal1": [polygon.bbox().height() * layout.dbu
                           for polygon in (flat(layout, made[0], tech, "Metal1") & side).each()],
                "tie": [polygon.bbox().height() * layout.dbu
                        for polygon in (flat(layout, made[0], tech, "Activ") & side).each()],
            }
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
    assert len(out["written"]) == len(RATIOS) + 3
    pairs = []
    for name in out["written"]:
        pairs += [str(folder / f"{name}.gds"), str(folder / f"{name}.json")]
    result = subprocess.run([sys.executable, "-m", "zebwire.checks.centroid", *pairs], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count(": pass") == len(out["written"])


def test_nothing_asked_crashes(drawn):
    _, out = drawn
    assert out["crashed"] == {}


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
            if name.startswith("mirror") and not device["dummy"]:
                assert device["nets"]["G"] == "in", name


def test_every_unit_is_recorded_on_the_nets_it_is_drawn_on(drawn):
    folder, out = drawn
    for name, asked in out["nets"].items():
        source, body = asked["source"], asked["body"]
        record = json.loads((folder / f"{name}.json").read_text())
        for device in record["devices"]:
            nets = device["nets"]
            if device["dummy"]:
                assert nets == {"G": source, "D": source, "S": source, "B": body}, name
            else:
                assert nets["S"] == source and nets["B"] == body, name
                assert source not in (nets["G"], nets["D"]), name

    # from the drawing: which of each unit's gate and diffusions reach the source column on Metal1
    assert set(out["terminals"]) == {"pair", "mirror_s"}
    for name, units in out["terminals"].items():
        source = out["nets"][name]["source"]
        record = json.loads((folder / f"{name}.json").read_text())
        nets = {device["name"]: device["nets"] for device in record["devices"]}
        assert len(units) == sum(device["units"] for device in record["devices"])
        for unit in units:
            where = f"{name} row {unit['row']} column {unit['column']}"
            assert unit["gate"] == (nets[unit["device"]]["G"] == source), where
            assert unit["diffusions"] == sorted(nets[unit["device"]][key] == source for key in "DS"), where


def test_one_one_two_says_it_is_doubled(drawn):
    _, out = drawn
    assert out["one_one_two"]["units"] == [2, 2, 4]
    assert out["one_one_two"]["factor"] == 2


def test_mirror_chooses_its_own_rows(drawn):
    # units of 4 by 2 um are taken as 3.3 um wide and 7 um tall: 1:4 is closest to square in one row
    # and 2:2:4 in two, where a pitch taken the other way round gives five rows and eight
    _, out = drawn
    assert out["rows"] == {"mirror_n": 1, "mirror_p": 2}


def test_pair_sides_run_the_same_length_and_cross_the_same_wires(drawn):
    _, out = drawn
    tracks = out["tracks"]
    for a, b in (("da", "db"), ("ga", "gb")):
        assert tracks[a]["count"] == tracks[b]["count"] == 2
        assert tracks[a]["length"] == pytest.approx(tracks[b]["length"], abs=1e-6)
        assert tracks[a]["metal1"] == tracks[b]["metal1"]
        assert tracks[a]["metal3"] == tracks[b]["metal3"]


def test_pair_track_order_turns_over_on_the_second_row(drawn):
    folder, out = drawn
    record = json.loads((folder / "pair.json").read_text())
    units = {device["name"]: device["instances"] for device in record["devices"]}
    channel_y = [min(unit["centre"][1] for unit in units["DUMMY"] if unit["row"] == row) for row in (0, 1)]
    owner = {"ga": "MA", "da": "MA", "gb": "MB", "db": "MB"}
    distance = {}
    for net, tracks in out["pair_tracks"].items():
        assert len(tracks) == 2, net
        for row, track in enumerate(tracks):
            # gate tracks lie above their row's channels, drain tracks below
            if net.startswith("g"):
                assert channel_y[row] < track["y"] < (channel_y[1] if row == 0 else math.inf), net
            else:
                assert (channel_y[0] if row == 1 else -math.inf) < track["y"] < channel_y[row], net
            distance[net, row] = abs(track["y"] - channel_y[row])

            # each cut on the track is on a unit of the net's own device in that row
            row_units = [(unit["centre"][0], name) for name, placed in units.items() for unit in placed
                         if unit["row"] == row]
            own = sorted(x for x, name in row_units if name == owner[net])
            if net.startswith("g"):
                assert track["cuts"] == pytest.approx(own, abs=0.003), net
            else:
                nearest = [min(row_units, key=lambda unit: abs(unit[0] - x))[1] for x in track["cuts"]]
                assert nearest == [owner[net]] * len(own), net
    assert distance["ga", 0] < distance["gb", 0] and distance["gb", 1] < distance["ga", 1]
    assert distance["da", 0] < distance["db", 0] and distance["db", 1] < distance["da", 1]


@pytest.mark.parametrize("key, words", [
    ("short", "unit l 0.44 um outside 0.45 to 10 um"),
    ("narrow", "unit w 0.29 um outside 0.3 to 10 um"),
    ("wide", "unit w 10.01 um outside 0.3 to 10 um"),
    ("kind", "unit kind rfnmosHV is neither nmosHV nor pmosHV"),
    ("uneven", "rows of equal, non-zero length"),
    ("stranger", "names device B, which is not given"),
    ("no_exit", "net d has no exit side"),
    ("no_track", "device A's gate or drain net has no track"),
    ("dummy_name", "the device name DUMMY is kept for the end units"),
    ("via", "net d: 0.41 mA through one Via2 cut, which carries 0.4 mA"),
    ("stripe", "net s: 0.161 mA on 0.16 um of Metal1, which carries 0.16 mA, one unit's share of 0.161 mA over 1 unit"),
    ("mirror_stripe", "net s: 0.161 mA on 0.16 um of Metal1, which carries 0.16 mA, one unit's share of 0.483 mA "
                      "over 3 units"),
    ("outputs", "ratio 1:2 has 1 outputs but 2 output nets"),
    ("same_net", "m: the input, output and source nets must differ"),
    ("output_source", "m: the input, output and source nets must differ"),
    ("unscaled", "ratio 1:1 cannot be placed on a common centroid"),
    ("pair_net", "p: the gate, drain and source nets must all differ"),
    ("pair_drain_source", "p: the gate, drain and source nets must all differ"),
    ("pmos_body", "body well is not the source vdd, which the ntap1 rails tie the NWell to"),
    ("current_text", "current '0.1' mA is not a number"),
    ("current_nan", "current nan mA is not a number"),
    ("current_bool", "current True mA is not a number"),
    ("current_negative", "current -0.001 mA is negative"),
])
def test_refusals_name_what_is_wrong(drawn, key, words):
    _, out = drawn
    assert key in out["refused"], f"{key} was drawn" if key in out["drawn"] else out["crashed"].get(key)
    assert words in out["refused"][key]


@pytest.mark.parametrize("key", ["via_inside", "stripe_inside", "mirror_stripe_inside", "current_zero"])
def test_current_just_inside_the_limits_is_drawn(drawn, key):
    _, out = drawn
    assert key in out["drawn"], out["refused"].get(key) or out["crashed"].get(key)


@pytest.mark.parametrize("kind", ["nmosHV", "pmosHV"])
def test_unit_sizes_at_the_kit_limits_are_drawn_and_just_past_them_refused(drawn, kind):
    _, out = drawn
    tech = Tech()
    least_w, most_w, least_l, most_l = (tech.rule(f"{kind}_{key}") for key in ("minW", "maxW", "minL", "maxL"))

    # every channel, dummies included, is l along x by w along y
    assert out["channels"][f"{kind}_widest_shortest"] == [[least_l, most_w]]
    assert out["channels"][f"{kind}_narrowest_longest"] == [[most_l, least_w]]

    for key, value, size in (("w_over", most_w + 0.005, "w"), ("w_under", least_w - 0.005, "w"),
                             ("l_under", least_l - 0.005, "l"), ("l_over", most_l + 0.005, "l")):
        bounds = (least_w, most_w) if size == "w" else (least_l, most_l)
        message = out["refused"].get(f"{kind}_{key}")
        assert message == f"refused: unit {size} {value:g} um outside {bounds[0]:g} to {bounds[1]:g} um", key


@pytest.mark.parametrize("kind, least", [("nmosHV", 0.6), ("pmosHV", 1.0)])
def test_rails_grow_with_the_current_past_their_least_height(drawn, kind, least):
    _, out = drawn
    density = Tech().current_density("Metal1")
    low, under, past = (out["rails"][f"{kind}_{key}"] for key in ("low", "under", "past"))
    assert low["metal1"] == [pytest.approx(least, abs=1e-6)]
    assert under["metal1"] == [pytest.approx(least, abs=1e-6)]
    assert past["metal1"] == [pytest.approx(least + 0.005, abs=1e-6)]
    for rail in (low, under, past):
        assert rail["metal1"][0] * density >= rail["current"] - 1e-9

        # a pmosHV rail is also the well tie, and its ntap1 grows with it
        assert rail["tie"] == (rail["metal1"] if kind == "pmosHV" else [])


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
