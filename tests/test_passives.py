import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import klayout.db as db

from conftest import ROOT, built
from test_mirror_pair_benches import clean, simulate
from zebwire.checks import centroid, guardring
from zebwire.tech import Tech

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
@pytest.mark.parametrize("name, first, second, moved", [("rppd_array", "RA", "RB", "RB"),
                                                         ("cmim_array", "CA", "CB", "CA")])
def test_centroid_check_passes_the_arrays_and_fails_a_moved_unit(tech, name, first, second, moved):
    layout, record = built(name)
    array = f"centroid: {name}: {record['arrays'][0]['name']}:"
    failures, summaries = centroid.check(layout, layout.top_cell(), record, tech)
    assert failures == [] and summaries == [f"{array} pass, worst pair {first} and {second} at 0.0 nm apart"]

    # One unit of a two-unit device moved by 3 dbu keeps its wiring and moves that device's
    # centroid by 1.5 dbu, past the check's one.
    device = next(device for device in record["devices"] if device["name"] == moved)
    assert device["units"] == 2
    point = db.DPoint(*device["instances"][0]["centre"])
    cell = layout.cell(record["arrays"][0]["name"])
    found = [instance for instance in cell.each_inst()
             if instance.cell.name.startswith(("rppd", "cmim")) and instance.dbbox().contains(point)]
    assert len(found) == 1
    found[0].transform(db.Trans(db.Vector(3, 0)))
    failures, _ = centroid.check(layout, layout.top_cell(), record, tech)
    assert failures == [f"{array} devices {first} and {second} have centroids 1.5 nm apart, more than 1 dbu (1 nm)"]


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


# REFUSALS, ahead of any PCell
PAIR = {"RA": {"units": 6, "join": "series", "nets": ["a1", "a2"]}, "RB": {"units": 2, "join": "series", "nets": ["b1", "b2"]}}
CAPACITORS = {"CA": {"units": 2, "nets": ["ta", "ba"]}, "CB": {"units": 4, "nets": ["tb", "bb"]}}


def resistors(**changes):
    table = json.loads(json.dumps(PAIR))
    for name, spec in changes.items():
        table[name].update(spec)
    return table


@pytest.mark.parametrize("w, l, words", [
    (0.495, 5.0, "unit w 0.495 um and l 5 um must be at least 0.5 and 0.5 um"),
    (1.0, 0.495, "unit w 1 um and l 0.495 um must be at least 0.5 and 0.5 um"),
])
def test_rppd_unit_under_the_kit_minimum_is_refused(tech, w, l, words):
    from zebwire.primitives.passives import ArrayError, rppd_array
    with pytest.raises(ArrayError, match=re.escape(words)):
        rppd_array(db.Layout(), "array", w, l, PAIR, "vss", tech=tech)


@pytest.mark.parametrize("table, words", [
    (resistors(RA={"units": 3}, RB={"units": 1}), "2 devices have an odd number of units"),
    (resistors(RA={"units": 0}), "resistor RA has units = 0"),
    (resistors(RB={"units": True}), "resistor RB has units = True"),
    (resistors(RA={"join": "chain"}), "resistor RA join is 'chain', not series or parallel"),
    (resistors(RB={"nets": ["b1", "b1"]}), "resistor RB needs two different nets"),
    (resistors(RB={"nets": ["a2", "b2"]}), "every resistor needs nets of its own, apart from the tie net vss"),
    (resistors(RB={"nets": ["b1", "vss"]}), "every resistor needs nets of its own, apart from the tie net vss"),
    ({"DUMMY": PAIR["RA"]}, "the name DUMMY is kept for the dummy units"),
    ({}, "give at least one resistor"),
])
def test_rppd_array_refuses_what_it_cannot_draw(tech, table, words):
    from zebwire.primitives.passives import ArrayError, rppd_array
    with pytest.raises(ArrayError, match=re.escape(words)):
        rppd_array(db.Layout(), "array", 1.0, 5.0, table, "vss", tech=tech)


@pytest.mark.parametrize("size, table, words", [
    (1.135, CAPACITORS, "unit size 1.135 um must be at least 1.14 um and at most 5625 um2"),
    (75.005, CAPACITORS, "unit size 75.005 um must be at least 1.14 um and at most 5625 um2"),
    (10.0, {"CA": {"units": 2, "nets": ["t", "ba"]}, "CB": {"units": 4, "nets": ["t", "bb"]}}, "a top net of its own"),
    (10.0, {"CA": {"units": 2, "nets": ["ta", "bb"]}, "CB": {"units": 4, "nets": ["bb", "tb"]}}, "a top net of its own"),
    (10.0, {"CA": {"units": 3, "nets": ["ta", "ba"]}, "CB": {"units": 1, "nets": ["tb", "bb"]}},
     "2 devices have an odd number of units"),
])
def test_cmim_array_refuses_what_it_cannot_draw(tech, size, table, words):
    from zebwire.primitives.passives import ArrayError, cmim_array
    with pytest.raises(ArrayError, match=re.escape(words)):
        cmim_array(db.Layout(), "array", size, table, "vss", tech=tech)


def test_sizes_at_the_limits_are_drawn_and_just_past_them_refused(klayout):
    """rppd at its least w and l, and a cmim unit whose top plate just holds two TopMetal2 tracks.

    The PCell's TopMetal1 plate grows in steps of its Vmim grid, from 5.04 um at a unit of 6.175 um
    to 6.3 um at 6.18 um, and two tracks with their space need 6 um.
    """
    found = klayout("""
import json
from zebwire import pcell
from zebwire.primitives.passives import ArrayError, cmim_array, rppd_array
table = {"RA": {"units": 2, "join": "parallel", "nets": ["a1", "a2"]}}
caps = {"CA": {"units": 2, "nets": ["ta", "ba"]}, "CB": {"units": 4, "nets": ["tb", "bb"]}}
out = {}
cell, built = rppd_array(pcell.new_layout(), "least", 0.5, 0.5, table, "vss")
out["rppd"] = [device["units"] for device in built["devices"]]
for size in (6.18, 6.175):
    try:
        cell, built = cmim_array(pcell.new_layout(), "fit", size, caps, "vss", rows=2)
        out[str(size)] = sorted(built["ports"])
    except ArrayError as error:
        out[str(size)] = str(error)
print(json.dumps(out))
""")
    assert found["rppd"] == [2, 2]
    assert found["6.18"] == ["ba", "bb", "ta", "tb", "vss"]
    assert "2 TopMetal2 tracks do not fit over a unit of 6.175 um" in found["6.175"]


# GUARD RING
def test_guard_ring_check_holds_the_resistor_bodies(tech):
    layout, record = built("rppd_array")
    assert record["rings"] == ["ptap1"]
    assert guardring.check(layout, layout.top_cell(), record, tech) == []

    # without the ring's taps nothing holds the bodies
    taps = layout.find_layer(*tech.layer("Activ"))
    for cell in layout.each_cell():
        if cell.name.startswith("ptap1"):
            cell.shapes(taps).clear()
    failures = guardring.check(layout, layout.top_cell(), record, tech)
    assert any("tap ring not closed around all 12 device channels" in line for line in failures), failures


def test_guard_ring_record_of_a_resistor_without_its_length_cannot_run(tech):
    layout, record = built("rppd_array")
    del record["devices"][0]["instances"][3]["l"]
    with pytest.raises(guardring.CannotRun, match="device RA instance 3 has no number 'l'"):
        guardring.check(layout, layout.top_cell(), record, tech)
