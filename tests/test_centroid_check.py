import json
import math
from pathlib import Path

import pytest

import klayout.db as db

from conftest import copy_kit, run_check
from zebwire.checks import centroid
from zebwire.checks.common import CANNOT_RUN
from zebwire.tech import Tech

CASES = Path(__file__).resolve().parent / "cases"

CELL = "mirror_n"
PITCH = 2.0            # column pitch, um
ROW_PITCH = 3.0
ORIGIN = 1.0           # x and y of the centre of row 0, column 0
LENGTH = 0.5           # channel along x
WIDTH = 1.0            # channel along y
SOURCE_DRAIN = 0.3     # Activ past the gate, in x
ENDCAP = 0.2           # GatPoly past Activ, in y
MARGIN = 0.5           # array box past the outer channels
NAMES = {"A": "M0", "B": "M1", "D": "DUMMY"}

# Unit plans, row 0 first. A and B are the judged devices M0 and M1, D is a dummy.
ROW = ["DBBABBD"]
SQUARE = ["DABBAD", "DBAABD", "DBAABD", "DABBAD"]
SQUARE_SWAPPED = ["DBABAD", "DBAABD", "DBAABD", "DABBAD"]
INNER = ["DBBBBBBBD", "DBAAAAABD", "DBBBBBBBD"]      # M0 clear of the array's outline on every side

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
    def __init__(self, tech, name=CELL, dbu=0.001):
        self.tech = tech
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.top = self.layout.create_cell(name)

    def put(self, name, box, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*self.tech.layer(name))).insert(box)

    def channel(self, x, y, dx=0, dy=0, length=LENGTH, width=WIDTH, cell=None):
        """A channel centred on (x, y) um and moved by (dx, dy) database units: a gate across Activ."""
        dbu = self.layout.dbu
        cx, cy = round(x / dbu) + dx, round(y / dbu) + dy
        half_length, half_width = round(length / 2 / dbu), round(width / 2 / dbu)
        past, endcap = round(SOURCE_DRAIN / dbu), round(ENDCAP / dbu)
        left, right = cx - half_length, cx + half_length
        bottom, top = cy - half_width, cy + half_width
        self.put("Activ", db.Box(left - past, bottom, right + past, top), cell)
        self.put("GatPoly", db.Box(left, bottom - endcap, right, top + endcap), cell)

    def write(self, path):
        self.layout.write(str(path))
        return path


def draw(tech, plan, moved=None, missing=(), dbu=0.001):
    drawing = Drawing(tech, dbu=dbu)
    for place in units(plan):
        if place not in missing:
            drawing.channel(*centre(*place), *(moved or {}).get(place, (0, 0)))
    return drawing


def record_of(plan, order=("M0", "M1")):
    instances = {name: [] for name in NAMES.values()}
    for row, column in units(plan):
        x, y = centre(row, column)
        instances[NAMES[plan[row][column]]].append({"row": row, "column": column, "centre": [x, y]})
    right, top = centre(len(plan) - 1, max(len(text) for text in plan) - 1)
    box = [ORIGIN - LENGTH / 2 - MARGIN, ORIGIN - WIDTH / 2 - MARGIN,
           right + LENGTH / 2 + MARGIN, top + WIDTH / 2 + MARGIN]
    return {
        "cell": CELL,
        "devices": [{"name": name, "instances": instances[name]} for name in (*order, "DUMMY")],
        "arrays": [{"name": "mirror", "box": box, "devices": list(order), "dummies": ["DUMMY"]}],
    }


def placed(record):
    return [(device["name"], [(unit["row"], unit["column"], unit["centre"]) for unit in device["instances"]])
            for device in record["devices"]] + [array["box"] for array in record["arrays"]]


def check(drawing, record):
    return centroid.check(drawing.layout, drawing.top, record, drawing.tech)


def summary(verdict, device, nanometres):
    return f"{ARRAY} {verdict}, worst device {device} at {nanometres:.1f} nm from the array's centre"


def off(device, nanometres, tolerance="1 dbu (1 nm)"):
    return f"{ARRAY} device {device}'s centroid is {nanometres:.1f} nm from the array's centre, more than {tolerance}"


# CLEAN ARRAYS
def test_clean_row_passes(tech):
    assert placed(case("centroid_row.json")) == placed(record_of(ROW))
    assert check(draw(tech, ROW), case("centroid_row.json")) == ([], [summary("pass", "M0", 0.0)])


def test_clean_square_passes(tech):
    assert check(draw(tech, SQUARE), record_of(SQUARE)) == ([], [summary("pass", "M0", 0.0)])


def test_units_in_subcells_are_read_flat(tech):
    drawing = Drawing(tech)
    unit = drawing.layout.create_cell("unit")
    drawing.channel(0.0, 0.0, cell=unit)
    for place in units(ROW):
        x, y = centre(*place)
        drawing.top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y))))
    assert check(drawing, case("centroid_row.json")) == ([], [summary("pass", "M0", 0.0)])


def test_unit_swapped_with_its_neighbour_fails(tech):
    # row 0 reads B A B A instead of A B B A, so each device has moved one of its 8 units by a pitch
    failures, summaries = check(draw(tech, SQUARE), record_of(SQUARE_SWAPPED))
    eighth = PITCH / 8 * 1000
    assert failures == [off("M0", eighth), off("M1", eighth)]
    assert summaries == [summary("fail", "M0", eighth)]


# THE ONE-UNIT LIMIT
@pytest.mark.parametrize("plan, dx, dy", [
    (ROW, 1, 0), (ROW, -1, 0), (INNER, 1, 0), (INNER, 0, 1), (INNER, 0, -1),
])
def test_device_one_unit_off_passes(tech, plan, dx, dy):
    drawing = draw(tech, plan, shifted(plan, "A", dx, dy))
    assert check(drawing, record_of(plan)) == ([], [summary("pass", "M0", 1.0)])


@pytest.mark.parametrize("plan, dx, dy", [(ROW, 2, 0), (ROW, -2, 0), (INNER, 0, 2)])
def test_device_two_units_off_fails(tech, plan, dx, dy):
    drawing = draw(tech, plan, shifted(plan, "A", dx, dy))
    assert check(drawing, record_of(plan)) == ([off("M0", 2.0)], [summary("fail", "M0", 2.0)])


def test_device_one_unit_off_in_x_and_in_y_fails(tech):
    drawing = draw(tech, INNER, shifted(INNER, "A", 1, 1))
    root_two = math.sqrt(2)
    assert check(drawing, record_of(INNER)) == ([off("M0", root_two)], [summary("fail", "M0", root_two)])


def test_limit_is_exact(tech):
    # One of M0's five units moved by (3, 4) dbu moves the centroid by (0.6, 0.8) dbu, which is
    # exactly 1 dbu. Worked in floating-point microns it comes out a hair over 1 nm.
    drawing = draw(tech, INNER, {(1, 4): (3, 4)})
    assert check(drawing, record_of(INNER)) == ([], [summary("pass", "M0", 1.0)])
    drawing = draw(tech, INNER, {(1, 4): (4, 4)})
    past = math.sqrt(32) / 5
    assert check(drawing, record_of(INNER)) == ([off("M0", past)], [summary("fail", "M0", past)])


def test_limit_is_one_unit_of_the_layout(tech):
    drawing = draw(tech, ROW, shifted(ROW, "A", 1, 0), dbu=0.005)
    assert check(drawing, record_of(ROW)) == ([], [summary("pass", "M0", 5.0)])
    drawing = draw(tech, ROW, shifted(ROW, "A", 2, 0), dbu=0.005)
    assert check(drawing, record_of(ROW))[0] == [off("M0", 10.0, "1 dbu (5 nm)")]


# THE WORST DEVICE
@pytest.mark.parametrize("order", [("M0", "M1"), ("M1", "M0")])
@pytest.mark.parametrize("moved, worst, other", [((5, 2), "M0", "M1"), ((2, 5), "M1", "M0")])
def test_worst_device_is_named_in_any_order(tech, order, moved, worst, other):
    first, second = moved
    drawing = draw(tech, ROW, shifted(ROW, "A", first, 0) | shifted(ROW, "B", second, 0))
    failures, summaries = check(drawing, record_of(ROW, order))
    assert failures == [off(worst, 5.0), off(other, 2.0)]
    assert summaries == [summary("fail", worst, 5.0)]


# DUMMIES
def test_dummies_count_in_the_array_centre(tech):
    # one dummy, on the left only: the outline's centre lies half a pitch left of M0
    failures, summaries = check(draw(tech, ["DBBABB"]), record_of(["DBBABB"]))
    half = PITCH / 2 * 1000
    assert failures == [off("M0", half), off("M1", half)]
    assert summaries == [summary("fail", "M0", half)]


def test_dummies_are_not_judged(tech):
    # the left dummy of the middle row, 10 dbu up, is clear of the outline but moves the dummies' centroid
    drawing = draw(tech, INNER, {(1, 0): (0, 10)})
    assert check(drawing, record_of(INNER)) == ([], [summary("pass", "M0", 0.0)])


# UNITS AGAINST CHANNELS
def test_extra_channel_in_the_box_fails(tech):
    drawing = draw(tech, ROW)
    drawing.channel(6.0, 1.0, length=0.2, width=0.2)         # between columns 2 and 3
    assert check(drawing, case("centroid_row.json")) == (
        [f"{ARRAY} drawn channel at (6.000, 1.000) um in the box is claimed by no recorded unit"],
        [summary("fail", "M0", 0.0)],
    )


def test_recorded_unit_not_drawn_fails(tech):
    failures, summaries = check(draw(tech, ROW, missing=[(0, 1)]), case("centroid_row.json"))
    unit = "device M1 unit at row 0, column 1, centre (3.0, 1.0) um"
    assert failures[0] == f"{ARRAY} {unit}: no drawn channel holds it"
    assert all("drawn channel at" not in line for line in failures)
    assert summaries[0].startswith(f"{ARRAY} fail, ")


def test_recorded_dummy_not_drawn_fails(tech):
    failures, _ = check(draw(tech, ROW, missing=[(0, 6)]), case("centroid_row.json"))
    unit = "device DUMMY unit at row 0, column 6, centre (13.0, 1.0) um"
    assert failures[0] == f"{ARRAY} {unit}: no drawn channel holds it"


def test_only_dummies_drawn_fails(tech):
    failures, summaries = check(draw(tech, ["D.....D"]), case("centroid_row.json"))
    assert len(failures) == 5 and all(line.endswith(": no drawn channel holds it") for line in failures)
    assert summaries == [f"{ARRAY} fail, no judged device has a drawn unit"]


def test_channel_moved_off_its_recorded_centre_fails_twice(tech):
    drawing = draw(tech, ROW, {(0, 3): (251, 0)})          # the left edge 1 dbu past the recorded centre
    assert check(drawing, case("centroid_row.json")) == ([
        f"{ARRAY} device M0 unit at row 0, column 3, centre (7.0, 1.0) um: no drawn channel holds it",
        f"{ARRAY} drawn channel at (7.251, 1.000) um in the box is claimed by no recorded unit",
    ], [summary("fail", "M1", 0.0)])


def test_recorded_centre_on_the_channel_edge_is_held(tech):
    drawing = draw(tech, ROW, {(0, 3): (250, 0)})
    assert check(drawing, case("centroid_row.json")) == ([off("M0", 250.0)], [summary("fail", "M0", 250.0)])


def test_recorded_centre_half_a_unit_past_the_edge_is_not_held(tech):
    record = case("centroid_row.json")
    record["devices"][0]["instances"][0]["centre"] = [7.2505, 1.0]     # M0's channel ends at x = 7.25
    assert check(draw(tech, ROW), record)[0] == [
        f"{ARRAY} device M0 unit at row 0, column 3, centre (7.2505, 1.0) um: no drawn channel holds it",
        f"{ARRAY} drawn channel at (7.000, 1.000) um in the box is claimed by no recorded unit",
    ]


def test_channel_claimed_twice_fails(tech):
    record = case("centroid_row.json")
    record["devices"][0]["instances"].append(dict(record["devices"][0]["instances"][0]))
    unit = "device M0 unit at row 0, column 3, centre (7.0, 1.0) um"
    assert check(draw(tech, ROW), record) == (
        [f"{ARRAY} drawn channel at (7.000, 1.000) um is claimed by 2 units: {unit}; {unit}"],
        [summary("fail", "M0", 0.0)],
    )


def test_channel_claimed_by_two_devices_fails(tech):
    record = case("centroid_row.json")
    record["devices"][1]["instances"][1]["centre"] = [7.0, 1.0]      # M1's column 2 unit on M0
    failures, _ = check(draw(tech, ROW), record)
    assert f"{ARRAY} drawn channel at (7.000, 1.000) um is claimed by 2 units: " \
           "device M0 unit at row 0, column 3, centre (7.0, 1.0) um; " \
           "device M1 unit at row 0, column 2, centre (7.0, 1.0) um" in failures
    assert f"{ARRAY} drawn channel at (5.000, 1.000) um in the box is claimed by no recorded unit" in failures


# THE BOX
def test_channels_clear_of_the_box_are_ignored(tech):
    drawing = draw(tech, ROW)
    drawing.channel(50.0, 50.0)
    drawing.channel(13.75 + 0.001 + LENGTH / 2, 1.0)        # 1 dbu right of the box
    assert check(drawing, case("centroid_row.json")) == ([], [summary("pass", "M0", 0.0)])


def test_channel_touching_the_box_belongs_to_the_array(tech):
    drawing = draw(tech, ROW)
    drawing.channel(13.75 + LENGTH / 2, 1.0)                # its left edge on the box's right edge
    assert check(drawing, case("centroid_row.json"))[0] == [
        f"{ARRAY} drawn channel at (14.000, 1.000) um in the box is claimed by no recorded unit"
    ]


@pytest.mark.parametrize("name", ["centroid_single.json", "centroid_box_no_width.json", "centroid_box_no_height.json"])
def test_box_of_no_width_or_height_is_judged(tech, name):
    drawing = Drawing(tech, "single")
    drawing.channel(1.0, 1.0)
    passed = "centroid: single: single: pass, worst device M0 at 0.0 nm from the array's centre"
    assert check(drawing, case(name)) == ([], [passed])


def test_half_unit_centres_are_exact(tech):
    # a channel 201 dbu long is centred between two grid points
    drawing = draw(tech, ROW)
    for layer in ("Activ", "GatPoly"):
        drawing.put(layer, db.Box(5900, 900, 6101, 1100))
    assert check(drawing, case("centroid_row.json"))[0] == [
        f"{ARRAY} drawn channel at (6.0005, 1.000) um in the box is claimed by no recorded unit"
    ]


# RECORDS THAT CANNOT BE JUDGED
BAD_RECORDS = [
    ("centroid_garbled.json", r"centroid_garbled.json:3: record is not JSON"),
    ("centroid_null.json", "not a JSON object"),
    ("centroid_no_cell.json", "no cell name"),
    ("centroid_no_devices.json", "no device list"),
    ("centroid_no_arrays.json", "no arrays to judge"),
    ("centroid_arrays_empty.json", "no arrays to judge"),
    ("centroid_array_without_judged_device.json", "array single: no devices to judge"),
    ("centroid_array_unknown_device.json", "device M9 is not in the record"),
    ("centroid_array_unknown_dummy.json", "device DUMMY is not in the record"),
    ("centroid_judged_and_dummy.json", "device M0 is both judged and a dummy"),
    ("centroid_array_twice.json", "array single is listed twice"),
    ("centroid_device_twice.json", "device M0 is listed twice"),
    ("centroid_device_without_instances.json", "device M0 has no instances"),
    ("centroid_instance_row_text.json", "instance 0 has no number 'row'"),
    ("centroid_instance_row_bool.json", "instance 0 has no number 'row'"),
    ("centroid_instance_without_column.json", "instance 0 has no number 'column'"),
    ("centroid_instance_centre_one_number.json", "instance 0 has no centre of two numbers"),
    ("centroid_instance_centre_bool.json", "instance 0 has no centre of two numbers"),
    ("centroid_box_three_numbers.json", "box is not four numbers"),
    ("centroid_box_left_past_right.json", "left past right"),
    ("centroid_box_bottom_past_top.json", "bottom past top"),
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
    drawing = Drawing(tech, "single")
    drawing.channel(1.0, 1.0)
    record = case("centroid_single.json")
    record["devices"][0]["instances"][0]["centre"] = [1.0, float("inf")]
    with pytest.raises(centroid.CannotRun, match="not a finite number"):
        check(drawing, record)


def test_record_of_another_cell_cannot_run(tech):
    drawing = Drawing(tech, "single")
    drawing.channel(1.0, 1.0)
    with pytest.raises(centroid.CannotRun, match="record is of cell other, not of single"):
        check(drawing, case("centroid_unknown_cell.json"))


def test_box_without_channels_cannot_run(tech):
    drawing = Drawing(tech, "single")
    drawing.channel(1.0, 1.0)
    with pytest.raises(centroid.CannotRun, match="holds no device channel"):
        check(drawing, case("centroid_empty_box.json"))


def test_cell_without_channels_cannot_run(tech):
    drawing = Drawing(tech, "single")
    drawing.put("Activ", db.Box(0, 0, 2000, 2000))
    with pytest.raises(centroid.CannotRun, match="no device channel"):
        check(drawing, case("centroid_single.json"))


def test_unreadable_kit_cannot_run(tech, tmp_path):
    root = copy_kit(tmp_path)
    layers = root / "libs.tech/klayout/tech/sg13g2.lyp"
    layers.write_text("<layer-properties>\n <properties>\n  <name>Activ.drawing</name>\n  <source>one/two</source>\n")
    drawing = Drawing(tech, "single")
    drawing.channel(1.0, 1.0)
    with pytest.raises(centroid.CannotRun, match="is not LAYER/DATATYPE"):
        centroid.check(drawing.layout, drawing.top, case("centroid_single.json"), Tech(root=root))


# THE COMMAND LINE
def run(*args, pdk_root=None):
    return run_check("centroid", *args, pdk_root=pdk_root)


@pytest.fixture
def row_gds(tech, tmp_path):
    return draw(tech, ROW).write(tmp_path / "row.gds")


@pytest.fixture
def single_gds(tech, tmp_path):
    drawing = Drawing(tech, "single")
    drawing.channel(1.0, 1.0)
    return drawing.write(tmp_path / "single.gds")


@pytest.fixture
def off_gds(tech, tmp_path):
    return draw(tech, ROW, shifted(ROW, "A", 2, 0)).write(tmp_path / "off.gds")


def test_cli_clean_passes(row_gds):
    code, lines, _ = run(row_gds, CASES / "centroid_row.json")
    assert (code, lines) == (0, [summary("pass", "M0", 0.0)])


def test_cli_failure_exits_1(off_gds):
    code, lines, _ = run(off_gds, CASES / "centroid_row.json")
    assert (code, lines) == (1, [off("M0", 2.0), summary("fail", "M0", 2.0)])


@pytest.mark.parametrize("name", [name for name, _ in BAD_RECORDS])
def test_cli_bad_record_cannot_run(single_gds, name):
    code, lines, _ = run(single_gds, CASES / name)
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


def test_cli_gds_without_the_cell_cannot_run(single_gds):
    code, lines, _ = run(single_gds, CASES / "centroid_unknown_cell.json")
    assert (code, lines) == (2, [f"centroid: other: cannot run: {single_gds}: no cell other in the layout"])


def test_cli_empty_box_cannot_run(single_gds):
    code, lines, _ = run(single_gds, CASES / "centroid_empty_box.json")
    assert code == 2 and len(lines) == 1
    assert lines[0] == ("centroid: single: cannot run: array single: the box [20.0, 20.0, 22.0, 22.0] "
                        "holds no device channel (Activ and GatPoly)")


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
