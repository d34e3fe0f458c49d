import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import klayout.db as db

from conftest import ROOT
from test_mirror_pair_benches import clean, simulate
from zebwire.checks import centroid
from zebwire.tech import Tech

BUILT = ROOT / "build" / "gds"
EXTRACTED = ROOT / "build" / "extracted"
BENCH = ROOT / "benches" / "passives.sp"
TYPICAL = [("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")]
SPICE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@pytest.fixture(scope="module")
def tech():
    return Tech()


def spice_number(text):
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([munpf]?)\s*", text)
    assert match, f"'{text}' is not a number with a SPICE suffix"
    return float(match[1]) * SPICE[match[2]]


def built(name):
    gds, record = BUILT / f"{name}.gds", BUILT / f"{name}.json"
    if not gds.is_file() or not record.is_file():
        pytest.fail(f"{gds} or its record is missing: run make first")
    layout = db.Layout()
    layout.read(str(gds))
    return layout, json.loads(record.read_text())


def drawn(layout, tech, name):
    """Boxes of a kit layer over the whole top cell, in um, bottom to top then left to right."""
    index = layout.find_layer(*tech.layer(name))
    region = db.Region(layout.top_cell().begin_shapes_rec(index)).merged()
    found = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return sorted(found, key=lambda box: (round(box.bottom, 4), round(box.left, 4)))


def unit_boxes(layout, record, tech, layer):
    """{device: [drawn box of each unit]}, matched to the record's centres."""
    boxes = drawn(layout, tech, layer)
    found = {}
    for device in record["devices"]:
        for instance in device["instances"]:
            x, y = instance["centre"]
            holders = [box for box in boxes if box.contains(db.DPoint(x, y))]
            assert len(holders) == 1, f"{device['name']} unit at {instance['centre']} lies on {len(holders)} {layer} boxes"
            found.setdefault(device["name"], []).append(holders[0])
    return found


# RECORDS
def test_rppd_record_places_every_unit_once(tech):
    layout, record = built("rppd_array")
    slots = [instance["slot"] for device in record["devices"] for instance in device["instances"]]
    array = record["arrays"][0]
    assert sorted(slots) == list(range(array["rows"] * array["columns"]))
    units = {device["name"]: device["units"] for device in record["devices"]}
    assert units == {"RA": 6, "RB": 2, "DUMMY": 4}
    bodies = unit_boxes(layout, record, tech, "PolyRes")
    assert sum(map(len, bodies.values())) == len(drawn(layout, tech, "PolyRes")) == 12

    # every row ends in a dummy at both sides
    for device in record["devices"]:
        ends = {instance["column"] in (0, array["columns"] - 1) for instance in device["instances"]}
        assert ends == ({True} if device["dummy"] else {False})


def test_cmim_record_rings_the_capacitors_with_dummies(tech):
    layout, record = built("cmim_array")
    array = record["arrays"][0]
    slots = [instance["slot"] for device in record["devices"] for instance in device["instances"]]
    assert sorted(slots) == list(range(array["rows"] * array["columns"])) and len(slots) == 20
    for device in record["devices"]:
        for instance in device["instances"]:
            edge = instance["row"] in (0, array["rows"] - 1) or instance["column"] in (0, array["columns"] - 1)
            assert edge == device["dummy"], f"{device['name']} at {instance['row']}, {instance['column']}"
    plates = unit_boxes(layout, record, tech, "MIM")
    assert {name: len(boxes) for name, boxes in plates.items()} == {"CA": 2, "CB": 4, "DUMMY": 14}


# CENTROIDS
@pytest.mark.parametrize("name, first, second", [("rppd_array", "RA", "RB"), ("cmim_array", "CA", "CB")])
def test_centroid_check_passes_the_arrays_and_fails_a_swapped_unit(tech, name, first, second):
    layout, record = built(name)
    failures, summaries = centroid.check(layout, layout.top_cell(), record, tech)
    assert failures == [] and summaries[0].endswith("0.0 nm from the array's centre"), summaries

    # one unit of each device trades places in the record: both centroids move
    devices = {device["name"]: device for device in record["devices"]}
    one, other = devices[first]["instances"][0], devices[second]["instances"][0]
    for key in ("row", "column", "slot", "centre"):
        one[key], other[key] = other[key], one[key]
    failures, _ = centroid.check(layout, layout.top_cell(), record, tech)
    assert any(f"device {first}'s centroid" in line for line in failures), failures
    assert any(f"device {second}'s centroid" in line for line in failures), failures


# VALUES AGAINST HAND
def rppd_hand(tech, width, length):
    """Ohm of one rppd unit at tt and 27 C, as the kit's model computes it.

    The model widens the drawn width twice by rppdG2_lwd, once in its subcircuit and again as the
    resistor model's xw, and adds rppd_rzspec / w at each head.
    """
    sheet = spice_number(tech.rules["rppdG2_rspec"])
    widen = spice_number(tech.rules["rppdG2_lwd"]) * 1e6
    head = spice_number(tech.rules["rppd_rzspec"]) * 1e6     # ohm um
    return sheet * length / (width + 2 * widen) + 2 * head / width


def cmim_hand(tech, width, length):
    """fF of one cmim unit: the area value and the perimeter value of the kit's model."""
    area = spice_number(tech.rules["cmim_caspec"]) * 1e3         # F/m2 to fF/um2
    perimeter = spice_number(tech.rules["cmim_cpspec"]) * 1e9    # F/m to fF/um
    return area * width * length + perimeter * 2 * (width + length)


def hand_values(tech):
    values = {}
    layout, record = built("rppd_array")
    for device, bodies in unit_boxes(layout, record, tech, "PolyRes").items():
        values[device] = sum(rppd_hand(tech, box.width(), box.height()) for box in bodies)
    layout, record = built("cmim_array")
    for device, plates in unit_boxes(layout, record, tech, "MIM").items():
        values[device] = sum(cmim_hand(tech, box.width(), box.height()) for box in plates)
    return values


def bench(folder, netlists):
    run = clean(simulate(folder, BENCH.read_text(), netlists, libraries=TYPICAL))
    return {name: run.value(f"{name.lower()}_{'ohm' if name.startswith('R') else 'ff'}") for name in ("RA", "RB", "CA", "CB")}


def test_hand_values_of_one_unit_match_the_kit_model(tech, tmp_path):
    deck = """rppd and cmim units
V1 a 0 1
XR a 0 0 rppd w=1u l=5u
V2 b 0 1
XR2 b 0 0 rppd w=0.5u l=12u
V3 c 0 dc 0 ac 1
XC c 0 cap_cmim w=10u l=7u
.control
op
let r1 = -1 / i(v1)
let r2 = -1 / i(v2)
print r1 r2
ac lin 1 1meg 1meg
let c1 = 1e15 * imag(-i(v3)) / (2 * pi * 1e6)
print c1
.endc
.end"""
    run = clean(simulate(tmp_path / "run", deck, [], libraries=TYPICAL))
    assert run.value("r1") == pytest.approx(rppd_hand(tech, 1.0, 5.0), rel=2e-4)
    assert run.value("r2") == pytest.approx(rppd_hand(tech, 0.5, 12.0), rel=2e-4)
    assert run.value("c1") == pytest.approx(cmim_hand(tech, 10.0, 7.0), rel=2e-4)


def test_schematics_hold_the_drawn_values(tech, tmp_path):
    hands = hand_values(tech)
    netlists = [ROOT / "schematic" / "rppd_array.spice", ROOT / "schematic" / "cmim_array.spice"]
    for name, value in bench(tmp_path / "run", netlists).items():
        assert value == pytest.approx(hands[name], rel=1e-3), name


def test_extracted_arrays_against_hand(tech, tmp_path):
    """Magic's netlists add the wiring: about 1 to 2 % on the resistors and 3.5 % on the capacitors."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    result = subprocess.run(["signoff", "extract", "signoff/primitives.toml", "rppd_array", "cmim_array"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    hands = hand_values(tech)
    values = bench(tmp_path / "run", [EXTRACTED / "rppd_array.spice", EXTRACTED / "cmim_array.spice"])
    for name, value in values.items():
        assert hands[name] < value < 1.05 * hands[name], f"{name}: extracted {value:g}, hand {hands[name]:g}"
    assert values["RA"] / values["RB"] == pytest.approx(3, rel=0.01)
    assert values["CB"] / values["CA"] == pytest.approx(2, rel=0.01)
