import json
import os
import re
import shlex
import shutil
import subprocess

import pytest

import klayout.db as db

from conftest import ROOT, klayout_environment, private_tmpdir, run_check, run_klayout

README = ROOT / "README.md"
EXAMPLE = ROOT / "examples" / "mirror_in_ring.py"


# THE EXAMPLE, run as README.md gives it
def readme_command():
    """The settings and the words of README.md's one command line that runs an example."""
    lines = [line.strip() for line in README.read_text().splitlines() if "klayout -zz -r examples/" in line]
    assert len(lines) == 1, f"README.md gives {len(lines)} example command lines"
    words = shlex.split(lines[0])
    settings = {}
    while words and re.fullmatch(r"[A-Z_]+=.*", words[0]):
        key, value = words.pop(0).split("=", 1)
        settings[key] = value
    return settings, words


def expanded(text, environment):
    def value(match):
        name = match[1] or match[2]
        if name not in environment:
            pytest.fail(f"README.md's command uses ${name}, which is not set")
        return environment[name]
    return re.sub(r"\$(?:\{(\w+)\}|(\w+))", value, text)


@pytest.fixture(scope="module")
def example(tmp_path_factory):
    folder = tmp_path_factory.mktemp("example")
    settings, words = readme_command()
    out = [index for index, word in enumerate(words) if word.startswith("out=") and words[index - 1] == "-rd"]
    assert len(out) == 1, f"README.md's command {shlex.join(words)} gives no -rd out=FOLDER"
    words[out[0]] = f"out={folder / 'out'}"
    if shutil.which(words[0]) is None:
        pytest.fail(f"{words[0]} is not on PATH")

    # the user's shell: no KLAYOUT_PATH or PYTHONPATH but those that the command sets
    environment = {key: value for key, value in os.environ.items() if key not in ("KLAYOUT_PATH", "PYTHONPATH")}
    environment.update({key: expanded(value, environment) for key, value in settings.items()})
    private_tmpdir(environment, folder)
    run = subprocess.run(words, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    return folder / "out", run


def test_readme_command_runs_the_example(example):
    _, run = example
    settings, words = readme_command()
    assert "KLAYOUT_PATH" in settings
    assert ROOT / words[words.index("-r") + 1] == EXAMPLE
    assert run.returncode == 0, run.stdout + run.stderr
    assert "Warning" not in run.stdout + run.stderr


def test_example_writes_a_mirror_in_its_ring_with_its_record(example):
    out, run = example
    assert run.returncode == 0, run.stdout + run.stderr
    written = sorted(path.name for path in out.iterdir())
    assert len(written) == 2, written
    gds, record_path = out / written[0], out / written[1]
    assert gds.suffix == ".gds" and record_path.suffix == ".json" and gds.stem == record_path.stem
    record = json.loads(record_path.read_text())
    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == [record["cell"]] == [gds.stem]
    assert record["rings"] == ["ptap1"]

    devices = {device["name"]: device for device in record["devices"]}
    assert [array["devices"] for array in record["arrays"]] == [["M0", "M1"]]
    assert all(devices[name]["pcell"] == "nmosHV" and devices[name]["instances"] for name in devices)
    assert not devices["M0"]["dummy"] and not devices["M1"]["dummy"]
    assert devices["M1"]["units"] == 3 * devices["M0"]["units"]
    assert devices["M0"]["nets"]["S"] == devices["M0"]["nets"]["B"]

    status, lines, error = run_check("guardring", gds, record_path)
    assert status == 0, "\n".join(lines) + error
    assert lines == [f"guardring: {record['cell']}: pass"]

    status, lines, error = run_check("centroid", gds, record_path)
    assert status == 0, "\n".join(lines) + error
    assert lines == [f"centroid: {record['cell']}: mirror_in_ring_array: pass, worst pair M0 and M1 at 0.0 nm apart"]


def test_readme_code_is_the_example():
    blocks = re.findall(r"```python\n(.*?)```", README.read_text(), re.S)
    assert len(blocks) == 1, f"README.md has {len(blocks)} python blocks"
    example = {line.strip() for line in EXAMPLE.read_text().splitlines()}
    shown = [line.strip() for line in blocks[0].splitlines() if line.strip()]
    assert shown and [line for line in shown if line not in example] == []


# BUILD OUTPUT
def test_build_prints_no_warning(tmp_path):
    from zebwire.cells import CELLS

    environment = private_tmpdir(klayout_environment(), tmp_path)
    run = subprocess.run(
        ["klayout", "-zz", "-r", str(ROOT / "zebwire" / "build.py"), "-rd", f"cells={','.join(CELLS)}",
         "-rd", f"out={tmp_path / 'gds'}"],
        cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=600,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    assert [line for line in run.stdout.splitlines() if line.startswith("build: ")] == \
        [f"build: {tmp_path / 'gds' / name}.gds" for name in CELLS]
    warned = [line for line in (run.stdout + run.stderr).splitlines() if "Warning" in line or "destroy" in line]
    assert warned == []


# RINGED AND WRITE, in one klayout start
FINISH = r"""
import copy
import json
from pathlib import Path
from zebwire import pcell
from zebwire.checks.common import flat
from zebwire.primitives.diffpair import diffpair
from zebwire.primitives.mirror import mirror
from zebwire.primitives.passives import cmim_array, rppd_array
from zebwire.primitives.ringed import ringed, write
from zebwire.tech import Tech

db = pcell.db
tech = Tech()
layout = pcell.new_layout()
arrays = {
    "nmos": mirror(layout, "nmos", "nmosHV", 4.0, 2.0, (1, 2), {"in": "in", "out": ["out"], "source": "vss", "body": "vss"},
                   0.1, rows=1),
    "gnd": mirror(layout, "gnd", "nmosHV", 4.0, 2.0, (1, 2), {"in": "in", "out": ["out"], "source": "gnd", "body": "gnd"},
                  0.1, rows=1),
    "pmos": mirror(layout, "pmos", "pmosHV", 4.0, 2.0, (1, 2), {"in": "in", "out": ["out"], "source": "vdd", "body": "vdd"},
                   0.1, rows=1),
    "pair": diffpair(layout, "pair", 4.0, 1.0, 2, {"ga": "ga", "gb": "gb", "da": "da", "db": "db", "source": "s",
                                                   "body": "vss"}, 0.1),
    "rppd": rppd_array(layout, "rppd", 1.0, 5.0, {"RA": {"units": 2, "join": "series", "nets": ["a1", "a2"]}}, "vss"),
    "cmim": cmim_array(layout, "cmim", 10.0, {"CA": {"units": 2, "nets": ["ta", "ba"]}}, "vss"),
}


def tampered(key, change):
    inner, built = arrays[key]
    built = copy.deepcopy(built)
    change(built)
    return inner, built


def drop(key):
    return lambda built: built.pop(key)


def set_nets(terminal, net, count=None):
    def change(built):
        for device in built["devices"][:count]:
            device["nets"][terminal] = net
    return change


def set_pcell(built):
    built["devices"][0]["pcell"] = "rfnmosHV"


def no_nets(built):
    del built["devices"][0]["nets"]


REFUSED = {
    "well_for_nmos": (arrays["nmos"], {"well": "vdd"}),
    "well_for_rppd": (arrays["rppd"], {"well": "vdd"}),
    "pmos_without_well": (arrays["pmos"], {}),
    "pmos_well_not_body": (arrays["pmos"], {"well": "vcc"}),
    "well_is_net": (arrays["pmos"], {"net": "vdd", "well": "vdd"}),
    "nmos_net_not_body": (arrays["nmos"], {"net": "gnd"}),
    "gnd_net_default": (arrays["gnd"], {}),
    "pair_net_is_source": (arrays["pair"], {"net": "s"}),
    "rppd_net_not_body": (arrays["rppd"], {"net": "gnd"}),
    "nmos_no_ring": (arrays["nmos"], {"net": None}),
    "rppd_no_ring": (arrays["rppd"], {"net": None}),
    "pmos_no_ring": (arrays["pmos"], {"net": None, "well": "vdd"}),
    "net_empty": (arrays["nmos"], {"net": ""}),
    "net_number": (arrays["nmos"], {"net": 3}),
    "well_number": (arrays["pmos"], {"well": 5}),
    "built_none": ((arrays["nmos"][0], None), {}),
    "built_without_devices": (tampered("nmos", drop("devices")), {}),
    "built_without_array": (tampered("nmos", drop("array")), {}),
    "built_without_ports": (tampered("nmos", drop("ports")), {}),
    "device_unknown_pcell": (tampered("nmos", set_pcell), {}),
    "device_without_nets": (tampered("nmos", no_nets), {}),
    "rails_two_sources": (tampered("nmos", set_nets("S", "vss2", 1)), {}),
    "pmos_source_not_well": (tampered("pmos", set_nets("S", "vcc")), {"well": "vdd"}),
}
out = {"refused": {}, "drawn": {}, "written": {}}
for case, ((inner, built), given) in REFUSED.items():
    before = layout.cells()
    try:
        ringed(layout, case, inner, built, **given)
    except Exception as error:
        out["refused"][case] = {"type": type(error).__name__, "message": str(error), "cells_added": layout.cells() - before}

DRAWN = {
    "nmos": {}, "gnd": {"net": "gnd"}, "pmos": {"well": "vdd"}, "pair": {}, "rppd": {}, "cmim_bare": {"net": None},
    "cmim_ringed": {},
}
metal1_pin = layout.layer(*tech.layer("Metal1", "pin"))
for case, given in DRAWN.items():
    inner, built = arrays[case.split("_")[0]]
    top, record = ringed(layout, f"top_{case}", inner, built, **given)
    metal1 = flat(layout, top, tech, "Metal1")
    labels = [(shape.text.string, shape.text.x, shape.text.y) for shape in top.shapes(metal1_pin).each() if shape.is_text()]
    pins = {}
    for net, x, y in labels:
        strap = metal1.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        pins[net] = {part: [not strap.interacting(db.Region(box.dbox().to_itype(layout.dbu))).is_empty()
                            for box in built.get(part, [])] for part in ("rails", "ties")}
    ports = {}
    for net, (layer, box) in built["ports"].items():
        index = layout.layer(*tech.layer(layer, "pin"))
        ports[net] = {"column": [box.left, box.right, box.top],
                      "labels": [[shape.text.x * layout.dbu, shape.text.y * layout.dbu] for shape in top.shapes(index).each()
                                 if shape.is_text() and shape.text.string == net]}
    out["drawn"][case] = {"record": record, "ring_pins": pins, "ports": ports}

folder = Path(FOLDER)
top, record = ringed(layout, "written", *arrays["nmos"])
for case, wrong in (("other_name", {**record, "cell": "other"}), ("not_a_dict", [record])):
    try:
        write(layout, top, wrong, folder / case)
    except Exception as error:
        out["written"][case] = {"type": type(error).__name__, "refused": str(error), "files": folder.joinpath(case).exists()}
gds, json_path = write(layout, top, record, folder / "good")
check = db.Layout()
check.read(str(gds))
out["written"]["good"] = {"gds": str(gds), "json": str(json_path), "tops": [cell.name for cell in check.top_cells()],
                          "record": json.loads(json_path.read_text())}
print(json.dumps(out))
"""


@pytest.fixture(scope="module")
def finished(tmp_path_factory):
    folder = tmp_path_factory.mktemp("finished")
    return run_klayout(f"FOLDER = {str(folder)!r}\n" + FINISH, folder)


REFUSALS = {
    "well_for_nmos": "well = 'vdd': only a pmosHV array sits in an NWell",
    "well_for_rppd": "well = 'vdd': only a pmosHV array sits in an NWell",
    "pmos_without_well": "give well, their body net (vdd)",
    "pmos_well_not_body": "well = 'vcc': the pmosHV bodies are on vdd",
    "well_is_net": "well = 'vdd' is also the substrate ring's net",
    "nmos_net_not_body": "net = 'gnd': the nmosHV bodies are on vss",
    "gnd_net_default": "net = 'vss': the nmosHV bodies are on gnd",
    "pair_net_is_source": "net = 's': the nmosHV bodies are on vss",
    "rppd_net_not_body": "net = 'gnd': the rppd bodies are on vss",
    "nmos_no_ring": "net = None: the nmosHV devices sit on the substrate",
    "rppd_no_ring": "net = None: the rppd devices sit on the substrate",
    "pmos_no_ring": "net = None: the pmosHV devices sit on the substrate",
    "net_empty": "net = '': give a net name",
    "net_number": "net = 3: give a net name",
    "well_number": "well = 5: give a net name",
    "built_none": "built is NoneType",
    "built_without_devices": "built has no 'devices'",
    "built_without_array": "built has no 'array'",
    "built_without_ports": "built has no 'ports'",
    "device_unknown_pcell": "device M0 is a rfnmosHV",
    "device_without_nets": "has no nets",
    "rails_two_sources": "the rails need one source net, and the devices give ['vss', 'vss2']",
    "pmos_source_not_well": "so their net vcc must be well = 'vdd'",
}


@pytest.mark.parametrize("case", sorted(REFUSALS))
def test_ringed_refuses_what_it_cannot_draw_right(finished, case):
    assert case in finished["refused"], f"{case} was drawn"
    assert finished["refused"][case]["type"] == "RingError", finished["refused"][case]
    assert REFUSALS[case] in finished["refused"][case]["message"]
    assert finished["refused"][case]["cells_added"] == 0


def test_rings_follow_the_devices(finished):
    rings = {case: drawn["record"]["rings"] for case, drawn in finished["drawn"].items()}
    assert rings == {"nmos": ["ptap1"], "gnd": ["ptap1"], "pmos": ["ntap1", "ptap1"], "pair": ["ptap1"],
                     "rppd": ["ptap1"], "cmim_bare": [], "cmim_ringed": ["ptap1"]}


def test_source_rails_join_the_ring_of_their_net_only(finished):
    drawn = finished["drawn"]
    assert drawn["nmos"]["ring_pins"]["vss"]["rails"] == [True]
    assert drawn["gnd"]["ring_pins"]["gnd"]["rails"] == [True]
    assert drawn["pair"]["ring_pins"]["vss"]["rails"] == [False]
    assert drawn["pmos"]["ring_pins"]["vdd"]["rails"] == [True]
    assert drawn["pmos"]["ring_pins"]["vss"]["rails"] == [False]


def test_rppd_tie_bars_join_the_ring(finished):
    ties = finished["drawn"]["rppd"]["ring_pins"]["vss"]["ties"]
    assert len(ties) >= 2 and all(ties)


def test_every_port_is_pinned_on_its_column_top(finished):
    for case, drawn in finished["drawn"].items():
        for net, port in drawn["ports"].items():
            left, right, top = port["column"]
            assert port["labels"] == [[pytest.approx((left + right) / 2), pytest.approx(top - 0.5)]], (case, net)


def test_ring_net_is_the_pin_on_its_strap(finished):
    pins = {case: sorted(drawn["ring_pins"]) for case, drawn in finished["drawn"].items()}
    assert pins["gnd"] == ["gnd"] and pins["nmos"] == ["vss"] and pins["pmos"] == ["vdd", "vss"]
    assert pins["cmim_bare"] == []


def test_record_holds_the_array_and_its_devices(finished):
    record = finished["drawn"]["pair"]["record"]
    assert record["cell"] == "top_pair"
    assert [array["name"] for array in record["arrays"]] == ["pair"]
    assert [device["name"] for device in record["devices"]] == ["MA", "MB", "DUMMY"]


def test_write_puts_the_record_beside_the_gds(finished):
    written = finished["written"]
    assert written["good"]["tops"] == ["written"]
    assert written["good"]["gds"].endswith("/good/written.gds")
    assert written["good"]["json"].endswith("/good/written.json")
    assert written["good"]["record"]["cell"] == "written"
    assert written["other_name"]["type"] == written["not_a_dict"]["type"] == "RingError"
    assert "the record names cell 'other', not 'written'" in written["other_name"]["refused"]
    assert "the record of 'written' is a list, not a dict" in written["not_a_dict"]["refused"]
    assert not written["other_name"]["files"] and not written["not_a_dict"]["files"]


# LENGTHS, floats in um; a string must be refused by name and unit, not with a TypeError
STRINGS = r"""
import json
from zebwire import pcell
from zebwire.geometry import Box
from zebwire.primitives.diffpair import diffpair
from zebwire.primitives.guardring import guardring
from zebwire.primitives.mirror import mirror
from zebwire.primitives.passives import cmim_array, rppd_array
from zebwire.primitives.rfnmos import rfnmos
from zebwire.primitives.spiral import spiral

NMOS = {"in": "in", "out": ["out"], "source": "vss", "body": "vss"}
PAIR = {"ga": "ga", "gb": "gb", "da": "da", "db": "db", "source": "s", "body": "vss"}
CALLS = {
    "mirror_w": lambda layout: mirror(layout, "m", "nmosHV", "4u", 2.0, (1, 2), NMOS, 0.1),
    "mirror_l": lambda layout: mirror(layout, "m", "nmosHV", 4.0, "2u", (1, 2), NMOS, 0.1),
    "diffpair_w": lambda layout: diffpair(layout, "p", "4u", 1.0, 2, PAIR, 0.1),
    "rppd_array_w": lambda layout: rppd_array(layout, "r", "1u", 5.0, {"RA": {"units": 2, "join": "series",
                                                                            "nets": ["a1", "a2"]}}, "vss"),
    "cmim_array_size": lambda layout: cmim_array(layout, "c", "10u", {"CA": {"units": 2, "nets": ["ta", "ba"]}}, "vss"),
    "rfnmos_w": lambda layout: rfnmos(layout, "f", "40u", 0.45, 5.0, 1.0),
    "spiral_w": lambda layout: spiral(layout, "s", "8u", 2.1, 160.0, 3),
    "guardring_width": lambda layout: guardring(layout, layout.create_cell("g"), Box(0.0, 0.0, 10.0, 10.0), width="1u"),
}
out = {}
for case, call in CALLS.items():
    try:
        call(pcell.new_layout())
        out[case] = {"drawn": True}
    except Exception as error:
        out[case] = {"type": type(error).__name__, "message": str(error)}
print(json.dumps(out))
"""
@pytest.fixture(scope="module")
def strings(tmp_path_factory):
    return run_klayout(STRINGS, tmp_path_factory.mktemp("strings"))


@pytest.mark.parametrize("case", [
    "mirror_w",
    "mirror_l",
    "diffpair_w",
    "rppd_array_w",
    "cmim_array_size",
    "rfnmos_w",
    "spiral_w",
    "guardring_width",
])
def test_a_length_given_as_a_string_is_refused_by_name_and_unit(strings, case):
    parameter = case.rsplit("_", 1)[1]
    found = strings[case]
    assert "drawn" not in found
    assert found["type"] != "TypeError", found["message"]
    assert f"{parameter} = " in found["message"] and "um" in found["message"]
