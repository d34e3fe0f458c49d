import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

from conftest import ROOT, copy_kit, run_check
from zebwire.checks import latchup
from zebwire.tech import Tech

CASES = Path(__file__).resolve().parent / "cases" / "latchup"
WRITER = CASES / "write_cases.py"

LIMIT = Tech().drc_rule("LU_b")
LONG = 2.5 * LIMIT
STAMP = "01/01/1970 00:00:00"


def grid(value):
    return round(value / 0.001) * 0.001


def corner(scale_x, scale_y, distance):
    """The far corner of a diagonal case, on the grid as the writer puts it."""
    return grid(scale_x * distance), grid(scale_y * distance)


def box(left, bottom, right, top):
    return f"({left:.3f}, {bottom:.3f}; {right:.3f}, {top:.3f})"


def far_end(left, bottom, right, top, x):
    """The two corners of a strip's end at x, either of which is a farthest point."""
    return [(x, bottom), (x, top)]


# EXPECTED VERDICTS, each failing area as (area, part, farthest distance, farthest points). A part
# or farthest point that is no round number is given as a test of it, and None is a part that
# reaches the area's top right corner.
def failing_cases():
    cases = {}
    strip = (0, 0, LONG, 1)
    cases["strip_one_tie_left"] = [(strip, (LIMIT, 0, LONG, 1), LONG, far_end(*strip, LONG))]
    cases["strip_one_tie_right"] = [(strip, (0, 0, LONG - LIMIT, 1), LONG, far_end(*strip, 0))]
    cases["bare_tie_near"] = cases["strip_one_tie_left"]
    past = (0, 0, 2 * LIMIT + 0.02, 1)
    cases["strip_two_ties_past"] = [(past, (LIMIT, 0, LIMIT + 0.02, 1), LIMIT + 0.01, far_end(*past, LIMIT + 0.01))]

    for label, distance in (("past", LIMIT + 0.01), ("past_one_nm", LIMIT + 0.001)):
        along_x = (distance - 0.5, 0, distance, 1)
        cases[f"x_{label}"] = [(along_x, (LIMIT, 0, distance, 1), distance, far_end(*along_x, distance))]
        along_y = (0, distance - 0.5, 1, distance)
        cases[f"y_{label}"] = [(along_y, (0, LIMIT, 1, distance), distance, [(0, distance), (1, distance)])]
    for kind, scale in (("diagonal", (0.6, 0.8)), ("diagonal45", (math.sqrt(0.5), math.sqrt(0.5)))):
        x, y = corner(*scale, LIMIT + 0.01)
        cases[f"{kind}_past"] = [((x - 0.5, y - 0.5, x, y), None, math.hypot(x, y), [(x, y)])]

    half = (0, 0, LONG / 2, 1)
    cases["nwell_part"] = [(half, (LIMIT, 0, LONG / 2, 1), LONG / 2, far_end(*half, LONG / 2))]
    channel = (0, 0, LIMIT + 1, 1)
    cases["channel_past"] = [(channel, (LIMIT, 0, LIMIT + 1, 1), LIMIT + 1, far_end(*channel, LIMIT + 1))]
    side = 2 * LIMIT + 0.04
    cases["ring_past"] = [((0, 0, side, side), (LIMIT, LIMIT, LIMIT + 0.04, LIMIT + 0.04), LIMIT + 0.02,
                           [(LIMIT + 0.02, LIMIT + 0.02)])]
    gap = 2 * LIMIT + 0.02
    cases["ridge_past"] = [((0, 0.3, LIMIT / 2, gap - 0.1), (0, LIMIT, LIMIT / 2, LIMIT + 0.02), LIMIT + 0.01,
                            lambda x, y: 0 <= x <= LIMIT / 2 and y == pytest.approx(LIMIT + 0.01))]
    tie_corner = grid((LIMIT + 0.01) * (1 + math.sqrt(0.5)))
    middle = tie_corner / (1 + math.sqrt(0.5))
    reach = tie_corner - math.sqrt(LIMIT ** 2 - (tie_corner - LIMIT) ** 2)   # the corner's circle at y = LIMIT

    def corner_part(left, bottom, right, top):
        return ((left, bottom) == pytest.approx((LIMIT, LIMIT))
                and reach <= min(right, top) <= max(right, top) <= reach + 0.005)

    cases["three_ties_past"] = [((0.7 * LIMIT, 0.8 * LIMIT, 1.2 * LIMIT, 1.15 * LIMIT), corner_part, middle,
                                 lambda x, y: (x, y) == pytest.approx((middle, middle), abs=1e-4))]
    turned = (99, 200, 100, 200 + LONG)
    cases["subcell"] = [(turned, (99, 200 + LIMIT, 100, 200 + LONG), LONG, [(99, 200 + LONG), (100, 200 + LONG)])]

    def area(bottom, length):
        strip = (0, bottom, length, bottom + 1)
        return (strip, (LIMIT, bottom, length, bottom + 1), length, far_end(*strip, length))

    cases["two_areas_far_above"] = [area(5, 1.5 * LIMIT)]
    cases["two_areas_far_below"] = [area(0, 1.5 * LIMIT)]
    cases["two_areas_longer_above"] = [area(0, 1.5 * LIMIT), area(5, 2 * LIMIT)]
    cases["two_areas_longer_below"] = [area(0, 2 * LIMIT), area(5, 1.5 * LIMIT)]
    return cases


FAILING = failing_cases()

# cells without any tie: the area and the number of p+ Activ areas without a contact
NO_TIE = {
    "no_tie": ((0, 0, LIMIT / 2, 1), 0),
    "tie_in_nwell": ((0, 0, LIMIT / 2, 1), 0),
    "tie_without_contact": ((0, 0, LIMIT / 2, 1), 1),
}

# passing cells: their number of N+ areas
PASSING = {
    "strip_two_ties": 1, "strip_two_ties_inside": 1, "ring_inside": 1, "tie_with_contact": 1,
    "ridge_inside": 1, "ridge_at_limit": 1, "three_ties_inside": 1,
    "x_inside": 1, "x_at_limit": 1, "y_inside": 1, "y_at_limit": 1,
    "diagonal_inside": 1, "diagonal_at_limit": 1, "diagonal45_inside": 1,
    "no_nplus": 0, "nwell_far": 0, "pwell_block_far": 0, "nsd_block_far": 0,
}

# pairs that cannot be judged: (layout case, record case, words of the message)
CANNOT_RUN = {
    "empty": ("empty", "empty", "no cell empty in the layout"),
    "garbled_gds": ("garbled_gds", "garbled_gds", "cannot read the layout"),
    "garbled_record": ("strip_one_tie_left", "garbled_record", "record is not JSON"),
    "record_without_cell": ("strip_one_tie_left", "record_without_cell", "no cell name (key 'cell')"),
    "record_cell_not_text": ("strip_one_tie_left", "record_cell_not_text", "no cell name (key 'cell')"),
    "record_other_cell": ("strip_one_tie_left", "record_other_cell", "no cell nocell in the layout"),
}

LINE = re.compile(
    r"latchup: (?P<cell>\w+): LU\.b: N\+ area (?P<area>\(.*?\)) is more than (?P<limit>\S+) um from every "
    r"substrate tie in (?P<part>\(.*?\)|a sliver under the grid); its farthest point "
    r"\((?P<x>\S+), (?P<y>\S+)\) is (?P<distance>\S+) um from the nearest tie"
)


def run(*args, **keywords):
    return run_check("latchup", *args, **keywords)


def pair(name, record=None):
    return CASES / f"{name}.txt", CASES / f"{record or name}.json"


def numbers(text):
    return [float(value) for value in re.findall(r"-?\d+\.\d+", text)]


# THE COMMITTED CASES
def test_cases_are_what_the_writer_writes(tmp_path):
    result = subprocess.run([sys.executable, str(WRITER), str(tmp_path)], capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode == 0, result.stderr
    written = {path.name for path in tmp_path.iterdir()}
    committed = {path.name for path in CASES.iterdir() if path.name != WRITER.name and path.is_file()}
    assert written == committed
    for name in sorted(written):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_every_case_is_judged_here():
    named = set(FAILING) | set(NO_TIE) | set(PASSING) | set(CANNOT_RUN)
    assert {path.stem for path in CASES.glob("*.json")} == named


def test_cases_carry_no_dates():
    for path in CASES.glob("*.txt"):
        lines = path.read_text().splitlines()
        assert lines[0].startswith("# Generated by tests/cases/latchup/write_cases.py"), path.name
        for line in lines:
            if line.startswith(("BGNLIB", "BGNSTR")):
                assert line.split(None, 1)[1].strip() == f"{STAMP} {STAMP}", path.name


@pytest.mark.parametrize("name", sorted(set(FAILING) | set(NO_TIE) | set(PASSING)))
def test_cases_read_back(name):
    layout = db.Layout()
    layout.read(str(CASES / f"{name}.txt"))
    assert layout.cell(name) is not None


# VERDICTS OF THE COMMAND LINE
@pytest.mark.parametrize("name", sorted(FAILING))
def test_failing_case(name):
    code, lines, _ = run(*pair(name))
    assert code == 1, lines
    expected = FAILING[name]
    assert len(lines) == len(expected), lines
    for line, (area, part, distance, points) in zip(lines, expected):
        found = LINE.fullmatch(line)
        assert found, line
        assert found["cell"] == name
        assert found["area"] == box(*area)
        assert float(found["limit"]) == pytest.approx(LIMIT)
        if callable(part):
            assert part(*numbers(found["part"])), line
        elif part is not None:
            assert found["part"] == box(*part), line
        else:
            # Only the far corner is past the limit. The part named holds the exact part, whose
            # left and bottom edges are where the limit's circle crosses the area's top and right.
            left, bottom, right, top = numbers(found["part"])
            assert (right, top) == pytest.approx(area[2:])
            for edge, crossing in ((left, area[3]), (bottom, area[2])):
                assert math.sqrt(LIMIT ** 2 - crossing ** 2) - 0.005 <= edge <= math.sqrt(LIMIT ** 2 - crossing ** 2)
        assert found["distance"] == f"{distance:.4f}", line
        x, y = float(found["x"]), float(found["y"])
        if callable(points):
            assert points(x, y), line
        else:
            assert (x, y) in [pytest.approx(point) for point in points], line


@pytest.mark.parametrize("name", sorted(NO_TIE))
def test_area_without_any_tie_fails(name):
    area, bare = NO_TIE[name]
    code, lines, _ = run(*pair(name))
    assert code == 1
    expected = (f"latchup: {name}: LU.b: N+ area {box(*area)} has no tie within {LIMIT:g} um: "
                "the cell has no substrate tie (p+ Activ with a contact in PWell)")
    if bare:
        expected += f", and its {bare} p+ Activ area(s) in PWell hold no contact"
    assert lines == [expected]


@pytest.mark.parametrize("name", sorted(PASSING))
def test_passing_case(name):
    code, lines, _ = run(*pair(name))
    count = PASSING[name]
    if count:
        line = (f"latchup: {name}: pass: every part of its {count} N+ area(s) lies within {LIMIT:g} um "
                "of a substrate tie")
    else:
        line = f"latchup: {name}: pass: no N+ area outside NWell and PWell:block"
    assert (code, lines) == (0, [line])


@pytest.mark.parametrize("name", sorted(CANNOT_RUN))
def test_case_that_cannot_be_judged(name):
    layout, record, words = CANNOT_RUN[name]
    code, lines, _ = run(*pair(layout, record))
    assert code == 2
    assert len(lines) == 1 and "cannot run" in lines[0] and words in lines[0], lines


def test_missing_gds_cannot_run(tmp_path):
    code, lines, _ = run(tmp_path / "missing.txt", CASES / "strip_one_tie_left.json")
    assert code == 2 and "layout is missing" in lines[0]


def test_empty_file_cannot_run(tmp_path):
    gds = tmp_path / "empty.gds"
    gds.write_bytes(b"")
    code, lines, _ = run(gds, CASES / "strip_one_tie_left.json")
    assert code == 2 and "cannot read the layout" in lines[0]


def test_missing_record_cannot_run(tmp_path):
    code, lines, _ = run(CASES / "strip_one_tie_left.txt", tmp_path / "missing.json")
    assert code == 2 and "record is missing" in lines[0]


@pytest.fixture
def three_kinds():
    return {"pass": (pair("strip_two_ties"), 0), "fail": (pair("strip_one_tie_left"), 1),
            "cannot run": (pair("garbled_gds"), 2)}


@pytest.mark.parametrize("first, second", [
    ("pass", "fail"), ("fail", "pass"),
    ("pass", "cannot run"), ("cannot run", "pass"),
    ("fail", "cannot run"), ("cannot run", "fail"),
])
def test_exit_status_is_the_worst_in_any_order(three_kinds, first, second):
    pairs = [three_kinds[first], three_kinds[second]]
    code, lines, _ = run(*[path for files, _ in pairs for path in files])
    assert code == max(status for _, status in pairs)
    assert len(lines) == 2


@pytest.mark.parametrize("args", [[], ["one.txt"], ["a.txt", "a.json", "b.txt"]])
def test_wrong_arguments_cannot_run(args):
    code, _, stderr = run(*args)
    assert code == 2 and "usage" in stderr


def test_without_the_kit_cannot_run(tmp_path):
    code, lines, _ = run(*pair("strip_one_tie_left"), pdk_root=tmp_path)
    assert code == 2 and lines and "cannot run" in lines[0]


def test_kit_without_the_rule_cannot_run(tmp_path):
    kit = copy_kit(tmp_path)
    rules = kit / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    text = rules.read_text()
    assert '"LU_b"' in text
    rules.write_text(text.replace('"LU_b"', '"LU_unknown"'))
    code, lines, _ = run(*pair("strip_one_tie_left"), pdk_root=tmp_path)
    assert code == 2 and "cannot run" in lines[0] and "no rule LU_b" in lines[0]


# THE API
@pytest.fixture(scope="module")
def tech():
    return Tech()


def read(name):
    layout = db.Layout()
    layout.read(str(CASES / f"{name}.txt"))
    return layout


def test_check_takes_a_cell_or_its_name(tech):
    layout = read("strip_one_tie_left")
    record = {"cell": "strip_one_tie_left"}
    by_name = latchup.check(layout, "strip_one_tie_left", record, tech)
    assert len(by_name) == 1
    assert latchup.check(layout, layout.cell("strip_one_tie_left"), record, tech) == by_name
    assert latchup.check(read("strip_two_ties"), "strip_two_ties", {"cell": "strip_two_ties"}, tech) == []


@pytest.mark.parametrize("record, words", [
    ({"cell": "other"}, "the record is of cell other"),
    ({}, "no cell name"),
    (["strip_one_tie_left"], "not a JSON object"),
])
def test_check_of_a_wrong_record_cannot_run(tech, record, words):
    with pytest.raises(latchup.CannotRun, match=words):
        latchup.check(read("strip_one_tie_left"), "strip_one_tie_left", record, tech)


def test_search_that_runs_out_of_steps_cannot_run(tech, monkeypatch):
    case = ("three_ties_inside", {"cell": "three_ties_inside"})
    splits = []
    halves = latchup.halves
    monkeypatch.setattr(latchup, "halves", lambda triangle: splits.append(triangle) or halves(triangle))
    assert latchup.check(read(case[0]), *case, tech) == []
    needed = len(splits)
    assert needed, "the case needs no search"
    monkeypatch.setattr(latchup, "PIECE_BUDGET", needed)
    assert latchup.check(read(case[0]), *case, tech) == []
    monkeypatch.setattr(latchup, "PIECE_BUDGET", needed - 1)
    with pytest.raises(latchup.CannotRun, match=f"not found within {needed - 1} steps"):
        latchup.check(read(case[0]), *case, tech)


def test_inscribed_circle_stays_inside(tech):
    radius = LIMIT / 0.001
    circle = latchup.inscribed_circle(radius)
    assert circle.num_points() == latchup.CIRCLE_VERTICES
    assert all(point.x ** 2 + point.y ** 2 <= radius ** 2 for point in circle.each_point_hull())
    # its sagitta, which sets how far short of the limit the named part can start
    assert radius * (1 - math.cos(math.pi / latchup.CIRCLE_VERTICES)) < 2
