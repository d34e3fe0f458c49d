import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

from conftest import copy_kit, run_check
from zebwire.checks import widemetal
from zebwire.checks.common import CannotRun
from zebwire.tech import Tech

CASES = Path(__file__).resolve().parent / "cases" / "widemetal"
WRITER = CASES / "write_cases.py"
EXPECTED = json.loads((CASES / "expected.json").read_text())["cases"]

VIOLATION = re.compile(
    r"widemetal: (\S+): (\S+) on (\S+) at \((-?[\d.]+), (-?[\d.]+)\): "
    r"space ([\d.]+) um, under ([\d.]+) um, over a run of ([\d.]+) um"
)
MORE = re.compile(r"widemetal: (\S+): (\S+) on (\S+): (\d+) more violations not shown")

DECK_KEYS = ("M1_e", "M1_f", "Mn_e", "Mn_f", "TM2_bR")
FAMILIES = ("m1e", "m1f", "m2e", "m2f", "m5e", "m5f", "tm2br")     # the rules with every case
SHOWN = 20      # violation lines printed per rule and cell


def run(name, record=None):
    return run_check("widemetal", CASES / f"{name}.txt", CASES / f"{record or name}.json")


def parse(lines):
    """Violation lines as (cell, rule, layer, x, y, space, run) and count lines as
    (cell, rule, layer, count); any other line fails the test."""
    found, more = [], []
    for line in lines:
        match = VIOLATION.fullmatch(line)
        if match:
            cell, rule, layer, *numbers = match.groups()
            x, y, space, _, length = map(float, numbers)
            found.append((cell, rule, layer, x, y, space, length))
            continue
        match = MORE.fullmatch(line)
        assert match, f"unparsed line: {line}"
        cell, rule, layer, count = match.groups()
        more.append((cell, rule, layer, int(count)))
    return found, more


def shown(name, violations):
    """The violations the check must print, in order, and the counts of the rest."""
    groups = {}
    for violation in sorted(violations, key=lambda v: (v.get("x", 0), v.get("y", 0))):
        groups.setdefault((violation["rule"], violation["layer"]), []).append(violation)
    order = [(rule, layer) for rule, layer, _ in widemetal.RULES]
    printed, more = [], []
    for key in sorted(groups, key=order.index):
        printed += groups[key][:SHOWN]
        if len(groups[key]) > SHOWN:
            more.append((name, *key, len(groups[key]) - SHOWN))
    return printed, more


# EVERY CASE THROUGH THE COMMAND LINE
@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case(name):
    want = EXPECTED[name]
    status, lines, errors = run(name)
    assert status == want["status"], (lines, errors)
    if status == 0:
        assert lines == [f"widemetal: {name}: pass ({', '.join(want['layers'])} judged)"]
        return
    found, more = parse(lines)
    printed, rest = shown(name, want["violations"])
    assert more == rest
    assert len(found) == len(printed), lines
    for got, violation in zip(found, printed):
        assert got[:3] == (name, violation["rule"], violation["layer"]), got
        if "x" in violation:
            wanted = tuple(violation[key] for key in ("x", "y", "space", "run"))
            assert got[3:] == pytest.approx(wanted, abs=1e-4), got


def test_cases_cover_every_rule_and_order():
    names = set(EXPECTED)
    for family in FAMILIES:
        for order in ("left", "right", "below", "above"):
            assert EXPECTED[f"{family}_past_{order}"]["status"] == 1
        for bound in ("width", "run", "space"):
            assert EXPECTED[f"{family}_inside_{bound}"]["status"] == 0
        assert {f"{family}_wide_beside_wide", f"{family}_notch", f"{family}_notch_at_space"} <= names
    for layer in ("m3", "m4"):
        assert EXPECTED[f"{layer}e_past_left"]["status"] == EXPECTED[f"{layer}f_past_left"]["status"] == 1


# THE BOUNDS ARE SHARP
def shifted_kit(folder, change):
    """A kit copy whose DRC deck has every judged rule's value moved by change(key, value)."""
    root = copy_kit(folder)
    path = root / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    deck = json.loads(path.read_text())
    step = deck["drc_rules"]["grid"]
    for key in DECK_KEYS:
        for suffix in ("", "_w", "_cr"):
            deck["drc_rules"][key + suffix] = round(change(suffix, deck["drc_rules"][key + suffix], step), 6)
    path.write_text(json.dumps(deck, indent=1))
    return root.parent


@pytest.mark.parametrize("bound, suffix, sign", [("width", "_w", -1), ("run", "_cr", -1), ("space", "", 1)])
def test_inside_cases_fail_one_grid_step_further(tmp_path, bound, suffix, sign):
    """Each inside case sits exactly on its bound: moving the rule one grid step makes all four
    orders fail."""
    kit = shifted_kit(tmp_path, lambda key, value, step: value + sign * step if key == suffix else value)
    for name in (f"{family}_inside_{bound}" for family in FAMILIES):
        status, lines, errors = run_check("widemetal", CASES / f"{name}.txt", CASES / f"{name}.json", pdk_root=kit)
        found, more = parse(lines)
        assert status == 1 and len(found) == 4 and not more, (name, lines, errors)


def test_notch_at_space_fails_one_grid_step_further(tmp_path):
    kit = shifted_kit(tmp_path, lambda key, value, step: value + step if key == "" else value)
    for family in FAMILIES:
        name = f"{family}_notch_at_space"
        status, lines, errors = run_check("widemetal", CASES / f"{name}.txt", CASES / f"{name}.json", pdk_root=kit)
        assert status == 1 and len(parse(lines)[0]) == 1, (name, lines, errors)


def test_width_of_an_odd_number_of_units(tmp_path):
    """M1_e_w of 0.301 um: the line of 0.301 um is not wider, the one of 0.305 um is."""
    kit = shifted_kit(tmp_path, lambda key, value, step: value + 0.001 if key == "_w" else value)
    status, lines, _ = run_check("widemetal", CASES / "m1e_unit_past_width.txt", CASES / "m1e_unit_past_width.json",
                                 pdk_root=kit)
    assert status == 0, lines
    status, lines, _ = run_check("widemetal", CASES / "m1e_past_left.txt", CASES / "m1e_past_left.json", pdk_root=kit)
    assert status == 1 and len(parse(lines)[0]) == 1, lines


# CANNOT RUN
@pytest.mark.parametrize("name, message", [
    ("empty", "cannot read the layout"),
    ("garbled", "cannot read the layout"),
    ("cut", "cannot read the layout"),
    ("no_metal", "no drawn shapes on any judged layer"),
])
def test_layout_that_cannot_be_judged(name, message):
    status, lines, _ = run(name)
    assert status == 2
    assert len(lines) == 1 and lines[0].startswith(f"widemetal: {name}: cannot run: ") and message in lines[0]


@pytest.mark.parametrize("record, message", [
    ("record_garbled", "record is not JSON"),
    ("record_no_cell", "no cell name"),
    ("record_list", "not a JSON object"),
    ("record_other_cell", "no cell nocell in the layout"),
])
def test_record_that_cannot_be_used(record, message):
    status, lines, _ = run("m1e_past_left", record)
    assert status == 2
    assert len(lines) == 1 and "cannot run" in lines[0] and message in lines[0]


def test_missing_layout_and_record(tmp_path):
    status, lines, _ = run_check("widemetal", tmp_path / "missing.txt", CASES / "m1e_past_left.json")
    assert status == 2 and "layout is missing" in lines[0]
    status, lines, _ = run_check("widemetal", CASES / "m1e_past_left.txt", tmp_path / "missing.json")
    assert status == 2 and "record is missing" in lines[0]


def test_usage():
    status, lines, errors = run_check("widemetal")
    assert status == 2 and "usage" in errors
    status, lines, errors = run_check("widemetal", CASES / "m1e_past_left.txt")
    assert status == 2 and "usage" in errors


def test_kit_not_installed(tmp_path):
    status, lines, _ = run_check("widemetal", CASES / "m1e_past_left.txt", CASES / "m1e_past_left.json",
                                 pdk_root=tmp_path / "nokit")
    assert status == 2 and lines and all("cannot run" in line for line in lines)


def test_rule_missing_from_the_deck(tmp_path):
    root = copy_kit(tmp_path)
    path = root / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    deck = json.loads(path.read_text())
    del deck["drc_rules"]["Mn_f_cr"]
    path.write_text(json.dumps(deck, indent=1))
    status, lines, _ = run_check("widemetal", CASES / "m1e_past_left.txt", CASES / "m1e_past_left.json",
                                 pdk_root=root.parent)
    assert status == 2 and len(lines) == 1 and "cannot run" in lines[0] and "Mn_f_cr" in lines[0]


def test_worst_status_of_several_pairs():
    status, lines, _ = run_check("widemetal", CASES / "m1e_inside_run.txt", CASES / "m1e_inside_run.json",
                                 CASES / "m1e_past_left.txt", CASES / "m1e_past_left.json")
    assert status == 1 and len(lines) == 2
    status, lines, _ = run_check("widemetal", CASES / "m1e_past_left.txt", CASES / "m1e_past_left.json",
                                 CASES / "garbled.txt", CASES / "garbled.json")
    assert status == 2 and len(lines) == 2 and "cannot run" in lines[1]


# LIBRARY CALLS
def test_check_of_a_cell_by_name():
    layout = db.Layout()
    layout.read(str(CASES / "m1e_past_left.txt"))
    failures = widemetal.check(layout, "m1e_past_left", {"cell": "m1e_past_left"}, Tech())
    assert len(failures) == 1 and failures[0].startswith("widemetal: m1e_past_left: M1.e on Metal1 at ")
    with pytest.raises(CannotRun, match="record is of cell m1e_past_right"):
        widemetal.check(layout, "m1e_past_left", {"cell": "m1e_past_right"}, Tech())


# THE COMMITTED CASES ARE WHAT THE WRITER WRITES
def test_cases_are_current(tmp_path):
    result = subprocess.run([sys.executable, str(WRITER), str(tmp_path)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    written = {path.name for path in tmp_path.iterdir()}
    committed = {path.name for path in CASES.iterdir() if path.name != WRITER.name and path.is_file()}
    assert written == committed
    for name in sorted(written):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name
