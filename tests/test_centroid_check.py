import json
import math
from itertools import permutations
from pathlib import Path

import pytest

import klayout.db as db

from conftest import built, copy_kit, run_check
from zebwire.checks import centroid
from zebwire.checks.common import CANNOT_RUN
from zebwire.tech import Tech

CASES = Path(__file__).resolve().parent / "cases"

CELL = "mirror_n"
PITCH = 2.0            # column pitch, um
ROW_PITCH = 5.0
ORIGIN = 1.0           # x and y of the centre of row 0, column 0
LENGTH = 0.5           # channel along x
WIDTH = 1.0            # channel along y
SOURCE_DRAIN = 0.3     # Activ past the gate, in x
ENDCAP = 0.2           # GatPoly past Activ, in y
MARGIN = 0.5           # array box past the outer channels
UPPER = 1.4            # first gate track above a row's centre, um
LOWER = -1.0           # first drain and source track below it
TRACK_PITCH = 0.5

# Letters of a plan, each a device and the nets that its units reach
MIRROR = {"A": ("M0", {"G": "in", "D": "in", "S": "vss"}), "B": ("M1", {"G": "in", "D": "out", "S": "vss"}),
          "C": ("M2", {"G": "in", "D": "out2", "S": "vss"}), "D": ("DUMMY", {"G": "vss", "D": "vss", "S": "vss"})}
PAIR = {"A": ("MA", {"G": "ga", "D": "da", "S": "s"}), "B": ("MB", {"G": "gb", "D": "db", "S": "s"}),
        "D": ("DUMMY", {"G": "s", "D": "s", "S": "s"})}

# Unit plans, row 0 first
ROW = ["DBBABBD"]
SQUARE = ["DABBAD", "DBAABD", "DBAABD", "DABBAD"]
SQUARE_SWAPPED = ["DBABAD", "DBAABD", "DBAABD", "DABBAD"]
INNER = ["DBBBBBBBD", "DBAAAAABD", "DBBBBBBBD"]
THREE = ["DABCCBAD"]
COLUMN = ["D", "B", "A", "B", "D"]
DIFFPAIR = ["DABBAABBAD", "DBAABBAABD"]

ARRAY = f"centroid: {CELL}: mirror:"


@pytest.fixture(scope="module")
def tech():
    return Tech()


def case(name):
    return json.loads((CASES / name).read_text())


def centre(row, column):
    return ORIGIN + column * PITCH, ORIGIN + row * ROW_PITCH


def units(plan, letter=None):
    return [(row, column) for row, text in enumerate(plan) for column, found in enumerate(text)
            if found != "." and (letter is None or found == letter)]


def shifted(plan, letter, dx, dy):
    return {place: (dx, dy) for place in units(plan, letter)}


class Drawing:
    """Test layouts in database units: units with their contacts, Metal1 stubs and Via1 cuts on
    Metal2 tracks that carry the net labels."""

    def __init__(self, tech, name=CELL, dbu=0.001):
        self.tech = tech
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.top = self.layout.create_cell(name)

    def at(self, um):
        return round(um / self.layout.dbu)

    def put(self, name, box, cell=None, purpose="drawing"):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*self.tech.layer(name, purpose))).insert(box)

    def square(self, name, x, y, half, cell=None):
        self.put(name, db.Box(x - half, y - half, x + half, y + half), cell)

    def label(self, name, text, x, y, purpose="text", cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*self.tech.layer(name, purpose))).insert(db.Text(text, db.Trans(db.Vector(x, y))))

    def channel(self, x, y, dx=0, dy=0, length=LENGTH, width=WIDTH, cell=None):
        """A channel centred on (x, y) um and moved by (dx, dy) database units: a gate across Activ."""
        cx, cy = self.at(x) + dx, self.at(y) + dy
        half_length, half_width = self.at(length / 2), self.at(width / 2)
        past, endcap = self.at(SOURCE_DRAIN), self.at(ENDCAP)
        left, right = cx - half_length, cx + half_length
        bottom, top = cy - half_width, cy + half_width
        self.put("Activ", db.Box(left - past, bottom, right + past, top), cell)
        self.put("GatPoly", db.Box(left, bottom - endcap, right, top + endcap), cell)
        return cx, cy

    def mos(self, x, y, nets, tracks, dx=0, dy=0, cell=None):
        """A wired unit: gate up to its track, source (west) and drain (east) down to theirs.
        tracks maps 'upper' and 'lower' to {net: y in dbu}."""
        cx, cy = self.channel(x, y, dx, dy, cell=cell)
        at, cut = self.at, self.at(0.05)
        upper, lower = tracks["upper"], tracks["lower"]
        self.put("GatPoly", db.Box(cx - at(LENGTH / 2), cy, cx + at(LENGTH / 2), cy + at(1.0)), cell)
        self.square("Cont", cx, cy + at(0.9), cut, cell)
        self.put("Metal1", db.Box(cx - at(0.1), cy + at(0.8), cx + at(0.1), max(upper.values()) + at(0.15)), cell)
        for net in reached(nets["G"]):
            self.square("Via1", cx, upper[net], cut, cell)
        for key, offset in (("S", -0.4), ("D", 0.4)):
            stub = cx + at(offset)
            self.square("Cont", stub, cy, cut, cell)
            low = min(lower.values()) - at(0.15)
            self.put("Metal1", db.Box(stub - at(0.1), low, stub + at(0.1), cy + at(0.1)), cell)
            for net in reached(nets[key]):
                self.square("Via1", stub, lower[net], cut, cell)
        return cx, cy

    def tracks(self, y, upper, lower, left, right, labels="text", unlabelled=(), cell=None):
        """Metal2 tracks of a row centred on y um, gate nets above and the others below, each
        labelled at its west end on the labels purpose."""
        found = {"upper": {}, "lower": {}}
        for side, nets, first, step in (("upper", upper, UPPER, TRACK_PITCH), ("lower", lower, LOWER, -TRACK_PITCH)):
            for index, net in enumerate(nets):
                track = self.at(y + first + index * step)
                found[side][net] = track
                half = self.at(0.1)
                self.put("Metal2", db.Box(self.at(left), track - half, self.at(right), track + half), cell)
                if net not in unlabelled:
                    self.label("Metal2", net, self.at(left + 0.1), track, labels, cell)
        return found

    def write(self, path):
        self.layout.write(str(path))
        return path


def row_nets(plan, devices, wiring, row):
    """The gate nets and the drain and source nets of one row, in a fixed order."""
    gates, others = [], []
    for column, letter in enumerate(plan[row]):
        if letter == ".":
            continue
        nets = {**devices[letter][1], **wiring.get((row, column), {})}
        gates += reached(nets["G"])
        others += reached(nets["D"]) + reached(nets["S"])
    return list(dict.fromkeys(gates)), list(dict.fromkeys(others))


def reached(net):
    """The tracks that a terminal has a cut on: none, one net, or a tuple of them for a short."""
    if net is None:
        return []
    return list(net) if isinstance(net, tuple) else [net]


def draw(tech, plan, moved=None, missing=(), dbu=0.001, devices=MIRROR, wiring=None, labels="text", unlabelled=()):
    """plan drawn and wired; wiring changes the nets that some units reach, {place: {key: net}}."""
    drawing = Drawing(tech, dbu=dbu)
    wiring = wiring or {}
    width = max(len(text) for text in plan)
    for row, text in enumerate(plan):
        y = centre(row, 0)[1]
        upper, lower = row_nets(plan, devices, wiring, row)
        tracks = drawing.tracks(y, upper, lower, ORIGIN - PITCH, ORIGIN + width * PITCH, labels, unlabelled)
        for column, letter in enumerate(text):
            if letter == "." or (row, column) in missing:
                continue
            nets = {**devices[letter][1], **wiring.get((row, column), {})}
            drawing.mos(*centre(row, column), nets, tracks, *(moved or {}).get((row, column), (0, 0)))
    return drawing


def record_of(plan, order=("M0", "M1"), devices=MIRROR, cell=CELL, name="mirror"):
    letters = {devices[letter][0]: letter for letter in devices}
    instances = {device: [] for device in letters}
    for row, column in units(plan):
        x, y = centre(row, column)
        instances[devices[plan[row][column]][0]].append({"row": row, "column": column, "centre": [x, y]})
    right, top = centre(len(plan) - 1, max(len(text) for text in plan) - 1)
    box = [ORIGIN - LENGTH / 2 - MARGIN, ORIGIN - WIDTH / 2 - MARGIN,
           right + LENGTH / 2 + MARGIN, top + WIDTH / 2 + MARGIN]
    listed = [*order, "DUMMY"]
    return {
        "cell": cell,
        "devices": [{"name": device, "units": len(instances[device]), "dummy": device == "DUMMY",
                     "nets": {**devices[letters[device]][1], "B": "vss"}, "instances": instances[device]}
                    for device in listed],
        "arrays": [{"name": name, "box": box, "devices": list(order), "dummies": ["DUMMY"]}],
    }


def placed(record):
    return [(device["name"], device["nets"],
             [(unit["row"], unit["column"], unit["centre"]) for unit in device["instances"]])
            for device in record["devices"]] + [array["box"] for array in record["arrays"]]


def check(drawing, record):
    return centroid.check(drawing.layout, drawing.top, record, drawing.tech)


def summary(verdict, first, second, nanometres, array=ARRAY):
    return f"{array} {verdict}, worst pair {first} and {second} at {nanometres:.1f} nm apart"


def apart(first, second, nanometres, tolerance="1 dbu (1 nm)", array=ARRAY):
    return f"{array} devices {first} and {second} have centroids {nanometres:.1f} nm apart, more than {tolerance}"


def holds(device, drawn, recorded, array=ARRAY):
    return f"{array} device {device}: the drawing holds {drawn} of its units, the record {recorded}"


def unit_at(x, y, why, array=ARRAY):
    return f"{array} unit at ({x}, {y}) um: {why}"


PASSED = summary("pass", "M0", "M1", 0.0)
FAILED = summary("fail", "M0", "M1", 0.0)


# CLEAN ARRAYS
def test_clean_row_passes(tech):
    assert placed(case("centroid_row.json")) == placed(record_of(ROW))
    assert check(draw(tech, ROW), case("centroid_row.json")) == ([], [PASSED])


def test_clean_square_passes(tech):
    assert check(draw(tech, SQUARE), record_of(SQUARE)) == ([], [PASSED])


def test_clean_pair_passes(tech):
    pair = summary("pass", "MA", "MB", 0.0, "centroid: mirror_n: pair:")
    record = record_of(DIFFPAIR, ("MA", "MB"), PAIR, name="pair")
    assert check(draw(tech, DIFFPAIR, devices=PAIR), record) == ([], [pair])


def test_units_in_subcells_are_read_flat(tech):
    drawing = Drawing(tech)
    upper, lower = row_nets(ROW, MIRROR, {}, 0)
    tracks = drawing.tracks(0.0, upper, lower, -PITCH, len(ROW[0]) * PITCH)
    cells = {}
    for letter in "ABD":
        cells[letter] = drawing.layout.create_cell(f"unit_{letter}")
        drawing.mos(0.0, 0.0, MIRROR[letter][1], tracks, cell=cells[letter])
    for row, column in units(ROW):
        x, y = centre(row, column)
        instance = db.DCellInstArray(cells[ROW[row][column]].cell_index(), db.DTrans(db.DVector(x, y - ORIGIN)))
        drawing.top.insert(instance)
    record = case("centroid_row.json")
    record["arrays"][0]["box"] = [0.25, -1.0, 13.75, 1.0]
    assert check(drawing, record) == ([], [PASSED])


def test_labels_on_the_pin_purpose_are_read(tech):
    assert check(draw(tech, ROW, labels="pin"), case("centroid_row.json")) == ([], [PASSED])


def test_label_reached_through_via2_and_metal3(tech):
    # out is labelled only on a Metal3 column east of the row, joined to its track by a Via2
    drawing = draw(tech, ROW, unlabelled=("out",))
    track = drawing.at(ORIGIN + LOWER - TRACK_PITCH)
    east = drawing.at(ORIGIN + 7 * PITCH - 0.5)
    drawing.put("Metal3", db.Box(east - 200, track - 2000, east + 200, track + 200))
    drawing.label("Metal3", "out", east, track - 1800)
    failures, _ = check(drawing, case("centroid_row.json"))
    assert [line for line in failures if "east side" in line] == [
        unit_at(f"{x}.000", "1.000", "its east side reaches no label") for x in (3, 5, 9, 11)]
    drawing.square("Via2", east, track, 50)
    assert check(drawing, case("centroid_row.json")) == ([], [PASSED])


def test_unit_swapped_with_its_neighbour_fails(tech):
    # row 0 is drawn B A B A instead of A B B A, so each device has moved one of its 8 units by a pitch
    failures, summaries = check(draw(tech, SQUARE_SWAPPED), record_of(SQUARE))
    quarter = PITCH / 4 * 1000
    assert failures == [apart("M0", "M1", quarter)]
    assert summaries == [summary("fail", "M0", "M1", quarter)]


# THE ONE-UNIT LIMIT
@pytest.mark.parametrize("plan, dx, dy", [
    (ROW, 1, 0), (ROW, -1, 0), (INNER, 1, 0), (INNER, 0, 1), (INNER, 0, -1),
])
def test_device_one_unit_off_passes(tech, plan, dx, dy):
    drawing = draw(tech, plan, shifted(plan, "A", dx, dy))
    assert check(drawing, record_of(plan)) == ([], [summary("pass", "M0", "M1", 1.0)])


@pytest.mark.parametrize("plan, dx, dy", [(ROW, 2, 0), (ROW, -2, 0), (INNER, 0, 2)])
def test_device_two_units_off_fails(tech, plan, dx, dy):
    drawing = draw(tech, plan, shifted(plan, "A", dx, dy))
    assert check(drawing, record_of(plan)) == ([apart("M0", "M1", 2.0)], [summary("fail", "M0", "M1", 2.0)])


def test_both_devices_moved_together_pass(tech):
    drawing = draw(tech, ROW, shifted(ROW, "A", 7, 3) | shifted(ROW, "B", 7, 3))
    assert check(drawing, case("centroid_row.json")) == ([], [PASSED])


def test_device_one_unit_off_in_x_and_in_y_fails(tech):
    drawing = draw(tech, INNER, shifted(INNER, "A", 1, 1))
    root_two = math.sqrt(2)
    assert check(drawing, record_of(INNER)) == ([apart("M0", "M1", root_two)], [summary("fail", "M0", "M1", root_two)])


def test_limit_is_exact(tech):
    # One of M0's five units moved by (3, 4) dbu moves the centroid by (0.6, 0.8) dbu, which is
    # exactly 1 dbu. Worked in floating-point microns it comes out a hair over 1 nm.
    drawing = draw(tech, INNER, {(1, 4): (3, 4)})
    assert check(drawing, record_of(INNER)) == ([], [summary("pass", "M0", "M1", 1.0)])
    drawing = draw(tech, INNER, {(1, 4): (4, 4)})
    past = math.sqrt(32) / 5
    assert check(drawing, record_of(INNER)) == ([apart("M0", "M1", past)], [summary("fail", "M0", "M1", past)])


def test_limit_is_one_unit_of_the_layout(tech):
    drawing = draw(tech, ROW, shifted(ROW, "A", 1, 0), dbu=0.005)
    assert check(drawing, record_of(ROW)) == ([], [summary("pass", "M0", "M1", 5.0)])
    drawing = draw(tech, ROW, shifted(ROW, "A", 2, 0), dbu=0.005)
    assert check(drawing, record_of(ROW))[0] == [apart("M0", "M1", 10.0, "1 dbu (5 nm)")]


# THE FOUR CASES OF THE ISSUE (DR21)
def test_one_output_unit_moved_three_units_up_passes(tech):
    # M1's centroid moves 0.75 dbu, and M0's not at all
    drawing = draw(tech, ROW, {(0, 1): (0, 3)})
    assert check(drawing, case("centroid_row.json")) == ([], [summary("pass", "M0", "M1", 0.75)])


def test_end_dummy_moved_three_units_passes(tech):
    drawing = draw(tech, ROW, {(0, 6): (0, 3)})
    assert check(drawing, case("centroid_row.json")) == ([], [PASSED])


def test_lone_input_unit_moved_two_units_up_fails(tech):
    drawing = draw(tech, ROW, {(0, 3): (0, 2)})
    assert check(drawing, case("centroid_row.json")) == ([apart("M0", "M1", 2.0)], [summary("fail", "M0", "M1", 2.0)])


def test_two_pair_units_moved_apart_with_their_centroid_kept_pass(tech):
    # MB's units at row 0, columns 2 and 3, drawn 0.501 um west and east of their slots
    drawing = draw(tech, DIFFPAIR, {(0, 2): (-501, 0), (0, 3): (501, 0)}, devices=PAIR)
    record = record_of(DIFFPAIR, ("MA", "MB"), PAIR, name="pair")
    assert check(drawing, record) == ([], [summary("pass", "MA", "MB", 0.0, "centroid: mirror_n: pair:")])


# WIRING (DR20, DR28)
def test_output_unit_with_its_drain_on_the_input_track_fails(tech):
    # M1's unit at column 1 reaches in on its gate and its drain, so it is a second M0
    drawing = draw(tech, ROW, wiring={(0, 1): {"D": "in"}})
    distance = (25 / 3 - 5) * 1000
    assert check(drawing, case("centroid_row.json")) == (
        [holds("M0", 2, 1), holds("M1", 3, 4), apart("M0", "M1", distance)],
        [summary("fail", "M0", "M1", distance)],
    )


def test_pair_unit_with_the_other_gate_fails(tech):
    # the gate decides as well as the drain: MA's drain with MB's gate is neither device
    drawing = draw(tech, DIFFPAIR, wiring={(0, 1): {"G": "gb"}}, devices=PAIR)
    failures, summaries = check(drawing, record_of(DIFFPAIR, ("MA", "MB"), PAIR, name="pair"))
    assert failures[:2] == [
        "centroid: mirror_n: pair: unit at (3.000, 1.000) um: gate gb, sides da and s matches no expected device",
        "centroid: mirror_n: pair: device MA: the drawing holds 7 of its units, the record 8",
    ]
    assert summaries[0].startswith("centroid: mirror_n: pair: fail, worst pair MA and MB at ")


def test_unit_whose_drain_reaches_no_expected_device_fails(tech):
    drawing = draw(tech, ROW, wiring={(0, 1): {"D": "out2"}})
    distance = (25 / 3 - 7) * 1000
    assert check(drawing, case("centroid_row.json")) == (
        [unit_at("3.000", "1.000", "gate in, sides out2 and vss matches no expected device"),
         holds("M1", 3, 4), apart("M0", "M1", distance)],
        [summary("fail", "M0", "M1", distance)],
    )


def test_unit_whose_source_reaches_its_drain_net_fails(tech):
    drawing = draw(tech, ROW, wiring={(0, 4): {"S": "out"}})
    failures, _ = check(drawing, case("centroid_row.json"))
    assert failures[:2] == [unit_at("9.000", "1.000", "gate in, sides out and out matches no expected device"),
                            holds("M1", 3, 4)]


def test_unit_whose_drain_reaches_no_label_fails(tech):
    drawing = draw(tech, ROW, wiring={(0, 4): {"D": None}})
    failures, _ = check(drawing, case("centroid_row.json"))
    assert failures[:2] == [unit_at("9.000", "1.000", "its east side reaches no label"), holds("M1", 3, 4)]


def test_unit_whose_gate_reaches_no_label_fails(tech):
    drawing = draw(tech, ROW, wiring={(0, 3): {"G": None}})
    failures, summaries = check(drawing, case("centroid_row.json"))
    assert failures == [unit_at("7.000", "1.000", "its gate reaches no label"),
                        f"{ARRAY} device M0: no drawn unit matches it (gate in, sides in and vss)"]
    assert summaries == [f"{ARRAY} fail, fewer than two judged devices have a drawn unit"]


def test_unit_whose_drain_reaches_two_nets_fails(tech):
    drawing = draw(tech, ROW, wiring={(0, 5): {"D": ("in", "out")}})
    failures, _ = check(drawing, case("centroid_row.json"))
    # the short joins the in and out drain tracks, so every drain on either reads both
    assert failures[:5] == [unit_at(f"{x}.000", "1.000", "its east side reaches in and out, a short")
                            for x in (3, 5, 7, 9, 11)]


def test_expected_device_without_a_unit_fails(tech):
    record = case("centroid_row_device_without_unit.json")
    assert check(draw(tech, ROW), record) == (
        [f"{ARRAY} device M2: no drawn unit matches it (gate in, sides out2 and vss)"],
        [FAILED],
    )


def test_unit_of_a_device_that_the_array_does_not_list_fails(tech):
    record = case("centroid_row.json")
    record["devices"].append({"name": "M2", "nets": {"G": "in", "D": "out2", "S": "vss"},
                              "instances": [{"row": 0, "column": 7, "centre": [15.0, 1.0]}]})
    drawing = draw(tech, ROW, wiring={(0, 1): {"D": "out2"}})
    assert check(drawing, record)[0][0] == unit_at("3.000", "1.000",
                                                   "gate in, sides out2 and vss matches no expected device")


def test_unit_with_one_diffusion_side_fails(tech):
    drawing = draw(tech, ROW)
    # Activ under M0's gate end joins its two sides into one
    for box in (db.Box(6450, 100, 7550, 250), db.Box(6450, 100, 6750, 500), db.Box(7250, 100, 7550, 500)):
        drawing.put("Activ", box)
    failures, _ = check(drawing, case("centroid_row.json"))
    # the joined sides also short in to vss, which every other unit on them reads
    assert unit_at("7.000", "1.000", "it has 1 diffusion side, not two") in failures


# THE WORST PAIR
@pytest.mark.parametrize("order", list(permutations(("M0", "M1", "M2"))))
@pytest.mark.parametrize("moved", [{"A": 5, "B": 2, "C": 0}, {"A": 0, "B": 2, "C": 5}])
def test_worst_pair_is_named_in_any_order(tech, order, moved):
    shifts = {}
    for letter, dx in moved.items():
        shifts |= shifted(THREE, letter, dx, 0)
    failures, summaries = check(draw(tech, THREE, shifts), record_of(THREE, order))
    names = {"A": "M0", "B": "M1", "C": "M2"}

    def pair(first, second):
        return tuple(sorted((names[first], names[second]), key=order.index))
    expected = sorted(((abs(moved[a] - moved[b]), pair(a, b)) for a, b in (("A", "B"), ("A", "C"), ("B", "C"))),
                      key=lambda item: -item[0])
    assert failures == [apart(*names, distance) for distance, names in expected]
    assert summaries == [summary("fail", *expected[0][1], 5.0)]


# DUMMIES
def test_dummy_on_one_side_only_passes(tech):
    # dummies are matched but neither judged nor part of any reference
    assert check(draw(tech, ["DBBABB"]), record_of(["DBBABB"])) == ([], [PASSED])


def test_dummies_are_not_judged(tech):
    drawing = draw(tech, INNER, {(1, 0): (0, 10)})
    assert check(drawing, record_of(INNER)) == ([], [PASSED])


# UNITS AGAINST THE RECORD
def test_extra_channel_in_the_box_fails(tech):
    drawing = draw(tech, ROW)
    drawing.channel(6.0, 1.0, length=0.2, width=0.2)         # between columns 2 and 3, wired to nothing
    assert check(drawing, case("centroid_row.json")) == (
        [unit_at("6.000", "1.000", "its gate reaches no label; its west side reaches no label; "
                 "its east side reaches no label")],
        [FAILED],
    )


def test_recorded_unit_not_drawn_fails(tech):
    failures, summaries = check(draw(tech, ROW, missing=[(0, 1)]), case("centroid_row.json"))
    assert failures[0] == holds("M1", 3, 4)
    assert summaries[0].startswith(f"{ARRAY} fail, ")


def test_recorded_dummy_not_drawn_fails(tech):
    assert check(draw(tech, ROW, missing=[(0, 6)]), case("centroid_row.json")) == (
        [holds("DUMMY", 1, 2)], [FAILED])


def test_only_dummies_drawn_fails(tech):
    failures, summaries = check(draw(tech, ["D.....D"]), case("centroid_row.json"))
    assert failures == [f"{ARRAY} device M0: no drawn unit matches it (gate in, sides in and vss)",
                        f"{ARRAY} device M1: no drawn unit matches it (gate in, sides out and vss)"]
    assert summaries == [f"{ARRAY} fail, fewer than two judged devices have a drawn unit"]


def test_unit_recorded_twice_fails(tech):
    record = case("centroid_row.json")
    record["devices"][0]["instances"].append(dict(record["devices"][0]["instances"][0]))
    record["devices"][0]["units"] = 2
    assert check(draw(tech, ROW), record) == ([holds("M0", 1, 2)], [FAILED])


# THE BOX
def test_channels_clear_of_the_box_are_ignored(tech):
    drawing = draw(tech, ROW)
    drawing.channel(50.0, 50.0)
    drawing.channel(13.75 + 0.001 + LENGTH / 2, 1.0)        # 1 dbu right of the box
    assert check(drawing, case("centroid_row.json")) == ([], [PASSED])


def test_channel_touching_the_box_belongs_to_the_array(tech):
    drawing = draw(tech, ROW)
    drawing.channel(13.75 + LENGTH / 2, 1.0)                # its left edge on the box's right edge
    # its west side shares the end dummy's Activ, which reaches vss
    assert check(drawing, case("centroid_row.json"))[0] == [
        unit_at("14.000", "1.000", "its gate reaches no label; its east side reaches no label")
    ]


def test_units_with_their_edges_on_the_box_are_judged(tech):
    # the box ends on the inner edges of the end dummies' channels, then 1 dbu short of them
    record = case("centroid_row.json")
    record["arrays"][0]["box"] = [1.25, 1.0, 12.75, 1.0]
    assert check(draw(tech, ROW), record) == ([], [PASSED])
    record["arrays"][0]["box"] = [1.251, 1.0, 12.749, 1.0]
    assert check(draw(tech, ROW), record) == (
        [f"{ARRAY} device DUMMY: no drawn unit matches it (gate vss, sides vss and vss)"],
        [FAILED])


@pytest.mark.parametrize("name, plan", [("centroid_box_no_height.json", ROW), ("centroid_box_no_width.json", COLUMN)])
def test_box_of_no_width_or_height_is_judged(tech, name, plan):
    assert check(draw(tech, plan), case(name)) == ([], [PASSED])


def test_half_unit_centres_are_exact(tech):
    # a channel 201 dbu long is centred between two grid points
    drawing = draw(tech, ROW)
    for layer in ("Activ", "GatPoly"):
        drawing.put(layer, db.Box(5900, 900, 6101, 1100))
    assert check(drawing, case("centroid_row.json"))[0] == [
        unit_at("6.0005", "1.000", "its gate reaches no label; it has 0 diffusion sides, not two")
    ]


# RESISTOR AND CAPACITOR UNITS
RESISTORS = {"A": ("RA", {"A": "a1", "B": "a2", "BN": "vss"}), "B": ("RB", {"A": "b1", "B": "b2", "BN": "vss"}),
             "D": ("DUMMY", {"A": "vss", "B": "vss", "BN": "vss"})}
CAPACITORS = {"A": ("CA", {"PLUS": "ta", "MINUS": "ba"}), "B": ("CB", {"PLUS": "tb", "MINUS": "bb"}),
              "D": ("DUMMY", {"PLUS": "vss", "MINUS": "vss"})}
PARTS = "DABBAD"
PART_PITCH = 3.0


def passive_record(devices, centres):
    letters = {devices[letter][0]: letter for letter in devices}
    instances = {name: [] for name in letters}
    for column, letter in enumerate(PARTS):
        instances[devices[letter][0]].append({"row": 0, "column": column, "centre": [centres(column), 2.0]})
    names = [devices[letter][0] for letter in "ABD"]
    return {"cell": "parts", "devices": [{"name": name, "nets": devices[letters[name]][1], "instances": instances[name]}
                                         for name in names],
            "arrays": [{"name": "parts", "box": [0.0, 0.0, 18.0, 4.0], "devices": names[:2], "dummies": ["DUMMY"]}]}


def resistors(tech, wiring=None):
    """Parallel rppd-like units: a PolyRes body 0.5 by 2 um between GatPoly heads, the bottom head
    on its A track below the row and the top head on its B track above it."""
    drawing = Drawing(tech, "parts")
    wiring = wiring or {}
    at, cut = drawing.at, drawing.at(0.05)
    lower, upper = {}, {}
    for index, net in enumerate(["a1", "b1", "vss"]):
        lower[net] = at(0.4 - index * 0.5)
    for index, net in enumerate(["a2", "b2", "vss"]):
        upper[net] = at(3.6 + index * 0.5)
    for net, y in list(lower.items()) + list(upper.items()):
        drawing.put("Metal2", db.Box(at(-1.0), y - at(0.1), at(19.0), y + at(0.1)))
        drawing.label("Metal2", net, at(-0.9), y)
    for column, letter in enumerate(PARTS):
        nets = {**RESISTORS[letter][1], **wiring.get(column, {})}
        x = at(1.5 + column * PART_PITCH)
        drawing.put("PolyRes", db.Box(x - at(0.25), at(1.0), x + at(0.25), at(3.0)))
        for head, bottom, top, key in ((at(0.6), at(1.0), at(0.8), "A"), (at(3.0), at(3.4), at(3.2), "B")):
            drawing.put("GatPoly", db.Box(x - at(0.25), min(head, bottom), x + at(0.25), max(head, bottom)))
            drawing.square("Cont", x, top, cut)
            tracks = lower if key == "A" else upper
            reach = [tracks[net] for net in reached(nets[key])] or [top]
            drawing.put("Metal1", db.Box(x - at(0.15), min(reach + [top]) - at(0.15), x + at(0.15),
                                         max(reach + [top]) + at(0.15)))
            for net in reached(nets[key]):
                drawing.square("Via1", x, tracks[net], cut)
    return drawing


def capacitors(tech, wiring=None, shorted=True, plates=True):
    """MIM units 2 um square over Metal5 plates, each top plate (TopMetal1 on Vmim) joined by
    TopVia2 to its TopMetal2 track and each bottom plate by Via4 to its Metal4 track. A dummy's
    plates are shorted by TopVia1."""
    drawing = Drawing(tech, "parts")
    wiring = wiring or {}
    at = drawing.at
    tops = {"ta": at(1.5), "tb": at(2.5)}
    bottoms = {"ba": at(1.2), "bb": at(2.0), "vss": at(2.8)}
    for layer, tracks, width in (("TopMetal2", tops, 0.4), ("Metal4", bottoms, 0.3)):
        for net, y in tracks.items():
            drawing.put(layer, db.Box(at(-1.0), y - at(width / 2), at(19.0), y + at(width / 2)))
            drawing.label(layer, net, at(-0.9), y)
    for column, letter in enumerate(PARTS):
        nets = {**CAPACITORS[letter][1], **wiring.get(column, {})}
        x, y = at(1.5 + column * PART_PITCH), at(2.0)
        drawing.square("MIM", x, y, at(1.0))
        if plates:
            drawing.square("Metal5", x, y, at(1.3))
        drawing.square("Vmim", x, y, at(0.2))
        drawing.square("TopMetal1", x, y, at(0.9))
        for net in reached(nets["PLUS"]):
            if net in tops:
                drawing.square("TopVia2", x, tops[net], at(0.15))
        for net in reached(nets["MINUS"]):
            drawing.square("Via4", x - at(1.1), bottoms[net], at(0.1))
        if letter == "D" and shorted:
            drawing.square("TopVia1", x - at(0.6), y + at(0.6), at(0.1))
    return drawing


PARTS_ARRAY = "centroid: parts: parts:"


def test_clean_resistors_pass(tech):
    record = passive_record(RESISTORS, lambda column: 1.5 + column * PART_PITCH)
    assert check(resistors(tech), record) == ([], [summary("pass", "RA", "RB", 0.0, PARTS_ARRAY)])


def test_resistor_unit_on_the_other_resistor_fails(tech):
    # RB's unit at column 2 lands its top head on a2: its body joins b1 to a2, and so every unit
    # of RA and RB reads all four ends
    record = passive_record(RESISTORS, lambda column: 1.5 + column * PART_PITCH)
    failures, summaries = check(resistors(tech, {2: {"B": "a2"}}), record)
    assert failures == [unit_at(f"{1.5 + column * PART_PITCH:.3f}", "2.000",
                                "a body that reaches a1 and a2 and b1 and b2 matches no expected device", PARTS_ARRAY)
                        for column in (1, 2, 3, 4)] + [
        f"{PARTS_ARRAY} device RA: no drawn unit matches it (a body that reaches a1 and a2)",
        f"{PARTS_ARRAY} device RB: no drawn unit matches it (a body that reaches b1 and b2)",
    ]
    assert summaries == [f"{PARTS_ARRAY} fail, fewer than two judged devices have a drawn unit"]


def test_resistor_unit_with_an_open_end_fails(tech):
    record = passive_record(RESISTORS, lambda column: 1.5 + column * PART_PITCH)
    # RA's other unit joins the open unit's body to a2, so the open extraction finds the open head
    failures, _ = check(resistors(tech, {4: {"B": None}}), record)
    assert failures[:2] == [
        unit_at("13.500", "2.000", "its north head is open", PARTS_ARRAY),
        f"{PARTS_ARRAY} device RA: the drawing holds 1 of its units, the record 2",
    ]


def test_resistor_unit_shorted_across_its_heads_fails(tech):
    # Metal1 from the bottom head of RA's unit at column 1 to its top head joins a1 to a2, so
    # both of RA's units carry nothing
    drawing = resistors(tech)
    at = drawing.at
    drawing.put("Metal1", db.Box(at(4.5 + 0.2), at(0.6), at(4.5 + 0.4), at(3.4)))
    drawing.put("Metal1", db.Box(at(4.5 - 0.15), at(0.65), at(4.5 + 0.4), at(0.95)))
    drawing.put("Metal1", db.Box(at(4.5 - 0.15), at(3.05), at(4.5 + 0.4), at(3.35)))
    record = passive_record(RESISTORS, lambda column: 1.5 + column * PART_PITCH)
    failures, _ = check(drawing, record)
    assert failures == [unit_at(f"{x}.500", "2.000", "its heads are shorted together, and its body reaches a1 and a2",
                                PARTS_ARRAY) for x in (4, 13)] + [
        f"{PARTS_ARRAY} device RA: no drawn unit matches it (a body that reaches a1 and a2)"]


def test_clean_capacitors_pass(tech):
    record = passive_record(CAPACITORS, lambda column: 1.5 + column * PART_PITCH)
    assert check(capacitors(tech), record) == ([], [summary("pass", "CA", "CB", 0.0, PARTS_ARRAY)])


def test_capacitor_unit_on_the_other_top_track_fails(tech):
    record = passive_record(CAPACITORS, lambda column: 1.5 + column * PART_PITCH)
    failures, _ = check(capacitors(tech, {2: {"PLUS": "ta"}}), record)
    assert failures[:2] == [
        unit_at("7.500", "2.000", "top ta, bottom bb matches no expected device", PARTS_ARRAY),
        f"{PARTS_ARRAY} device CB: the drawing holds 1 of its units, the record 2",
    ]


def test_dummy_capacitor_without_its_short_fails(tech):
    record = passive_record(CAPACITORS, lambda column: 1.5 + column * PART_PITCH)
    failures, _ = check(capacitors(tech, shorted=False), record)
    open_dummies = [unit_at(f"{x}.500", "2.000", "its top plate reaches no label", PARTS_ARRAY) for x in (1, 16)]
    assert failures == open_dummies + [f"{PARTS_ARRAY} device DUMMY: no drawn unit matches it (top vss, bottom vss)"]


def test_capacitor_without_a_bottom_plate_fails(tech):
    record = passive_record(CAPACITORS, lambda column: 1.5 + column * PART_PITCH)
    failures, _ = check(capacitors(tech, plates=False), record)
    assert failures[0] == unit_at("1.500", "2.000", "its top plate reaches no label; it has no Metal5 bottom plate",
                                  PARTS_ARRAY)
    assert failures[1] == unit_at("4.500", "2.000", "it has no Metal5 bottom plate", PARTS_ARRAY)


# THE BUILT ARRAYS
@pytest.mark.parametrize("name, first, second", [
    ("mirror_n", "M0", "M1"), ("mirror_p", "M0", "M1"), ("diffpair", "MA", "MB"), ("rppd_array", "RA", "RB"),
    ("cmim_array", "CA", "CB"),
])
def test_built_arrays_pass(tech, name, first, second):
    layout, record = built(name)
    array = f"centroid: {name}: {record['arrays'][0]['name']}:"
    assert centroid.check(layout, name, record, tech) == ([], [summary("pass", first, second, 0.0, array)])


def moved_unit(layout, record, device, number, dx, dy):
    """The built unit of the record's device and instance number, moved by (dx, dy) dbu."""
    x, y = record["devices"][[item["name"] for item in record["devices"]].index(device)]["instances"][number]["centre"]
    array = layout.cell(record["arrays"][0]["name"])
    point = db.DPoint(x, y)
    found = [instance for instance in array.each_inst()
             if instance.cell.name.startswith(("nmosHV", "pmosHV")) and instance.dbbox().contains(point)]
    assert len(found) == 1
    found[0].transform(db.Trans(db.Vector(dx, dy)))


BUILT_MIRROR = "centroid: mirror_n: mirror_n_array:"


@pytest.mark.parametrize("device, number, dy, expected", [
    ("M1", 0, 3, ([], [summary("pass", "M0", "M1", 0.75, BUILT_MIRROR)])),
    ("DUMMY", 1, 3, ([], [summary("pass", "M0", "M1", 0.0, BUILT_MIRROR)])),
    ("M0", 0, 2, ([apart("M0", "M1", 2.0, array=BUILT_MIRROR)], [summary("fail", "M0", "M1", 2.0, BUILT_MIRROR)])),
])
def test_built_mirror_with_one_unit_moved(tech, device, number, dy, expected):
    layout, record = built("mirror_n")
    moved_unit(layout, record, device, number, 0, dy)
    assert centroid.check(layout, "mirror_n", record, tech) == expected


# RECORDS THAT CANNOT BE JUDGED
BAD_RECORDS = [
    ("centroid_garbled.json", r"centroid_garbled.json:3: record is not JSON"),
    ("centroid_null.json", "not a JSON object"),
    ("centroid_no_cell.json", "no cell name"),
    ("centroid_no_devices.json", "no device list"),
    ("centroid_no_arrays.json", "no arrays to judge"),
    ("centroid_arrays_empty.json", "no arrays to judge"),
    ("centroid_array_without_judged_device.json", "array pair: no devices to judge"),
    ("centroid_array_unknown_device.json", "device M9 is not in the record"),
    ("centroid_array_unknown_dummy.json", "device D9 is not in the record"),
    ("centroid_array_names_device_twice.json", "'devices' names a device twice"),
    ("centroid_judged_and_dummy.json", "device M0 is both judged and a dummy"),
    ("centroid_array_twice.json", "array pair is listed twice"),
    ("centroid_device_twice.json", "device M0 is listed twice"),
    ("centroid_device_without_instances.json", "device M0 has no instances"),
    ("centroid_instance_row_text.json", "device M0 instance 0 has no number 'row'"),
    ("centroid_instance_row_bool.json", "device M0 instance 0 has no number 'row'"),
    ("centroid_instance_without_column.json", "device M0 instance 0 has no number 'column'"),
    ("centroid_instance_centre_one_number.json", "device M0 instance 0 has no centre of two numbers"),
    ("centroid_instance_centre_bool.json", "device M0 instance 0 has no centre of two numbers"),
    ("centroid_dummy_row_text.json", "device DUMMY instance 0 has no number 'row'"),
    ("centroid_huge_integer_centre.json", "device M1 instance 0 has no centre of two numbers"),
    ("centroid_box_three_numbers.json", "box is not four numbers"),
    ("centroid_box_left_past_right.json", "left past right"),
    ("centroid_box_bottom_past_top.json", "bottom past top"),
    ("centroid_huge_integer_box.json", "box is not four numbers"),
    ("centroid_units_not_instances.json", "device M1 gives 2 units but lists 1 instances"),
    ("centroid_units_text.json", "device M1 has units = '1'"),
    ("centroid_units_zero.json", "device M1 has units = 0"),
    ("centroid_device_without_nets.json", "device M1 has no nets"),
    ("centroid_nets_of_no_form.json", r"device M1 has nets \['D', 'G'\], not exactly one of"),
    ("centroid_nets_of_two_forms.json", "device M1 has nets .*, not exactly one of"),
    ("centroid_net_not_text.json", "device M1 net D is not a net name"),
    ("centroid_net_empty.json", "device M1 net D is not a net name"),
    ("centroid_same_nets.json", "devices M0 and M1 have the same nets"),
    ("centroid_same_nets_swapped.json", "devices M0 and M1 have the same nets"),
    ("centroid_dummy_same_nets.json", "devices M1 and DUMMY have the same nets"),
    ("centroid_single.json", "M0 is the only device to judge"),
    ("centroid_nan.json", "record holds NaN"),
    ("centroid_infinity.json", "record holds Infinity"),
    ("centroid_overflow.json", "w: inf is not a finite number"),
    ("centroid_missing.json", "record is missing"),
]


@pytest.mark.parametrize("name, words", BAD_RECORDS)
def test_bad_record_cannot_run(name, words):
    with pytest.raises(centroid.CannotRun, match=words):
        centroid.load_record(CASES / name)


def test_infinity_in_a_record_given_as_a_dict_cannot_run(tech):
    record = case("centroid_row.json")
    record["devices"][0]["instances"][0]["centre"] = [1.0, float("inf")]
    with pytest.raises(centroid.CannotRun, match="not a finite number"):
        check(draw(tech, ROW), record)


def test_huge_integer_in_a_record_given_as_a_dict_cannot_run(tech):
    record = case("centroid_row.json")
    record["arrays"][0]["box"][2] = 10 ** 400
    with pytest.raises(centroid.CannotRun, match="box is not four numbers"):
        check(draw(tech, ROW), record)


def test_record_of_another_cell_cannot_run(tech):
    with pytest.raises(centroid.CannotRun, match="record is of cell other, not of mirror_n"):
        check(draw(tech, ROW), case("centroid_unknown_cell.json"))


def test_box_without_channels_cannot_run(tech):
    with pytest.raises(centroid.CannotRun, match="holds no device channel"):
        check(draw(tech, ROW), case("centroid_empty_box.json"))


def test_cell_without_channels_cannot_run(tech):
    drawing = Drawing(tech)
    drawing.put("Activ", db.Box(0, 0, 2000, 2000))
    with pytest.raises(centroid.CannotRun, match="no device channel"):
        check(drawing, case("centroid_row.json"))


def test_unreadable_kit_cannot_run(tech, tmp_path):
    root = copy_kit(tmp_path)
    layers = root / "libs.tech/klayout/tech/sg13g2.lyp"
    layers.write_text("<layer-properties>\n <properties>\n  <name>Activ.drawing</name>\n  <source>one/two</source>\n")
    drawing = draw(tech, ROW)
    with pytest.raises(centroid.CannotRun, match="is not LAYER/DATATYPE"):
        centroid.check(drawing.layout, drawing.top, case("centroid_row.json"), Tech(root=root))


def test_kit_without_a_label_layer_cannot_run(tech, tmp_path):
    root = copy_kit(tmp_path)
    layers = root / "libs.tech/klayout/tech/sg13g2.lyp"
    layers.write_text(layers.read_text().replace("<name>TopMetal2.text</name>", "<name>TopMetal2.other</name>"))
    drawing = draw(tech, ROW)
    with pytest.raises(centroid.CannotRun, match="no layer TopMetal2.text"):
        centroid.check(drawing.layout, drawing.top, case("centroid_row.json"), Tech(root=root))


# THE COMMAND LINE
def run(*args, pdk_root=None):
    return run_check("centroid", *args, pdk_root=pdk_root)


@pytest.fixture
def row_gds(tech, tmp_path):
    return draw(tech, ROW).write(tmp_path / "row.gds")


@pytest.fixture
def off_gds(tech, tmp_path):
    return draw(tech, ROW, shifted(ROW, "A", 2, 0)).write(tmp_path / "off.gds")


def test_cli_clean_passes(row_gds):
    code, lines, _ = run(row_gds, CASES / "centroid_row.json")
    assert (code, lines) == (0, [PASSED])


def test_cli_failure_exits_1(off_gds):
    code, lines, _ = run(off_gds, CASES / "centroid_row.json")
    assert (code, lines) == (1, [apart("M0", "M1", 2.0), summary("fail", "M0", "M1", 2.0)])


@pytest.mark.parametrize("name", [name for name, _ in BAD_RECORDS])
def test_cli_bad_record_cannot_run(row_gds, name):
    code, lines, _ = run(row_gds, CASES / name)
    assert code == 2
    assert len(lines) == 1 and lines[0].startswith(f"centroid: {CASES / name}: cannot run: ")


def test_cli_missing_gds_cannot_run(tmp_path):
    code, lines, _ = run(tmp_path / "missing.gds", CASES / "centroid_row.json")
    assert (code, lines) == (2, [f"centroid: {CELL}: cannot run: {tmp_path / 'missing.gds'}: layout is missing"])


def test_cli_unreadable_gds_cannot_run(tmp_path):
    gds = tmp_path / "junk.gds"
    gds.write_bytes(b"this is no GDS stream\n" * 20)
    code, lines, _ = run(gds, CASES / "centroid_row.json")
    assert code == 2 and len(lines) == 1 and "cannot read the layout" in lines[0]


def test_cli_gds_without_the_cell_cannot_run(row_gds):
    code, lines, _ = run(row_gds, CASES / "centroid_unknown_cell.json")
    assert (code, lines) == (2, [f"centroid: other: cannot run: {row_gds}: no cell other in the layout"])


def test_cli_empty_box_cannot_run(row_gds):
    code, lines, _ = run(row_gds, CASES / "centroid_empty_box.json")
    assert (code, lines) == (2, ["centroid: mirror_n: cannot run: array mirror: the box [20.0, 20.0, 22.0, 22.0] "
                                 "holds no device channel (Activ and GatPoly), resistor body (PolyRes) or MIM"])


def test_cli_missing_kit_cannot_run(row_gds, tmp_path):
    code, lines, _ = run(row_gds, CASES / "centroid_row.json", pdk_root=tmp_path / "nokit")
    assert code == 2 and len(lines) == 1 and lines[0].startswith("centroid: cannot run: ")


@pytest.mark.parametrize("first, second", [
    ("pass", "fail"), ("fail", "pass"), ("pass", "cannot run"), ("cannot run", "pass"),
    ("fail", "cannot run"), ("cannot run", "fail"),
])
def test_cli_exits_with_the_worst_status_in_any_order(row_gds, off_gds, tmp_path, first, second):
    kinds = {"pass": (row_gds, 0), "fail": (off_gds, 1), "cannot run": (tmp_path / "none.gds", 2)}
    pairs = [kinds[first], kinds[second]]
    code, lines, _ = run(*[item for gds, _ in pairs for item in (gds, CASES / "centroid_row.json")])
    assert code == max(status for _, status in pairs)
    assert len(lines) == sum({0: 1, 1: 2, 2: 1}[status] for _, status in pairs)


def test_unforeseen_error_cannot_run(monkeypatch, capsys):
    def crash(*args):
        raise ZeroDivisionError("division by zero")

    monkeypatch.setattr(centroid, "run_pair", crash)
    assert centroid.main(["cell.gds", "cell.json"]) == CANNOT_RUN
    assert capsys.readouterr().out == "centroid: cell.gds: cannot run: ZeroDivisionError: division by zero\n"


@pytest.mark.parametrize("args", [[], ["one.gds"], ["a.gds", "a.json", "b.gds"]])
def test_cli_wrong_arguments_cannot_run(args):
    code, lines, stderr = run(*args)
    assert code == 2 and lines == [] and "usage" in stderr
