import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

from zebwire.checks import guardring
from zebwire.tech import Tech

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

CELL = "pair"

# Two channels, 0.5 um long and 2 um wide, 2 um apart
FIRST = (0.0, 0.0, 0.5, 2.0)
SECOND = (2.5, 0.0, 3.0, 2.0)
HOLE = (-1.0, -1.0, 4.0, 3.0)      # the outer ring's hole, 1 um clear of both channels
WIDTH = 0.5                        # of the ring's diffusion and Metal1
PSD_OVER = 0.1                     # pSD past the ring's diffusion, outwards


@pytest.fixture(scope="module")
def tech():
    return Tech()


def record(name="guardring_pair.json"):
    return json.loads((CASES / name).read_text())


def region(layout, *boxes):
    out = db.Region()
    for box in boxes:
        out.insert(db.DBox(*box).to_itype(layout.dbu))
    return out


def frame(layout, hole, width):
    """A ring: the box around hole, grown by width, less the hole."""
    left, bottom, right, top = hole
    return region(layout, (left - width, bottom - width, right + width, top + width)) - region(layout, hole)


class Drawing:
    def __init__(self, tech, name=CELL):
        self.tech = tech
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def put(self, name, shapes, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*self.tech.layer(name))).insert(shapes)

    def channel(self, box, cell=None):
        """A device channel: the same box of Activ and GatPoly."""
        self.put("Activ", region(self.layout, box), cell)
        self.put("GatPoly", region(self.layout, box), cell)

    def ring(self, hole=HOLE, width=WIDTH, cell=None, diffusion=True, psd=True, metal=True,
             diffusion_gap=None, metal_gap=None):
        """A ptap ring: Activ under pSD, Metal1 over it; a gap is a box cut out of one layer."""
        body = frame(self.layout, hole, width)
        if diffusion:
            cut = region(self.layout, diffusion_gap) if diffusion_gap else db.Region()
            self.put("Activ", body - cut, cell)
        if psd:
            self.put("pSD", frame(self.layout, hole, width + PSD_OVER), cell)
        if metal:
            cut = region(self.layout, metal_gap) if metal_gap else db.Region()
            self.put("Metal1", body - cut, cell)

    def check(self, rec=None):
        return guardring.check(self.layout, self.top, rec or record(), self.tech)

    def write(self, path):
        self.layout.write(str(path))
        return path


def clean(tech):
    drawing = Drawing(tech)
    drawing.channel(FIRST)
    drawing.channel(SECOND)
    drawing.ring()
    return drawing


def failing(failures, ring):
    """Failures that name the cell, of which one says the given ring is open."""
    assert failures, "the check passed"
    assert all(line.startswith(f"guardring: {CELL}: ") for line in failures), failures
    return any(f"{ring} ring not closed" in line for line in failures)


# THE CLEAN CASE AND ITS BREAKS
def test_clean_ring_passes(tech):
    assert clean(tech).check() == []


def test_no_ring_fails(tech):
    drawing = Drawing(tech)
    drawing.channel(FIRST)
    drawing.channel(SECOND)
    failures = drawing.check()
    assert failing(failures, "tap") and len(failures) == 1


def test_gap_in_diffusion_fails(tech):
    drawing = Drawing(tech)
    drawing.channel(FIRST)
    drawing.channel(SECOND)
    drawing.ring(diffusion_gap=(1.4, 2.9, 1.6, 3.6))          # through the top side
    failures = drawing.check()
    assert failing(failures, "tap")
    assert not failing(failures, "Metal1")


def test_gap_in_metal1_only_fails(tech):
    drawing = Drawing(tech)
    drawing.channel(FIRST)
    drawing.channel(SECOND)
    drawing.ring(metal_gap=(-1.6, 0.9, -0.9, 1.1))           # through the left side
    failures = drawing.check()
    assert failing(failures, "Metal1")
    assert not failing(failures, "tap")


def test_diffusion_without_psd_is_no_tap(tech):
    drawing = Drawing(tech)
    drawing.channel(FIRST)
    drawing.channel(SECOND)
    drawing.ring(psd=False)
    assert failing(drawing.check(), "tap")


@pytest.mark.parametrize("enclosed", [0, 1])
@pytest.mark.parametrize("order", ["first drawn first", "second drawn first"])
def test_ring_around_one_of_two_devices_fails(tech, enclosed, order):
    drawing = Drawing(tech)
    boxes = [FIRST, SECOND] if order == "first drawn first" else [SECOND, FIRST]
    for box in boxes:
        drawing.channel(box)
    inside = [FIRST, SECOND][enclosed]
    left, bottom, right, top = inside
    drawing.ring(hole=(left - 0.5, bottom - 0.5, right + 0.5, top + 0.5), width=0.4)
    failures = drawing.check()
    assert failing(failures, "tap") and len(failures) == 1
    assert any("holds 1 of them" in line for line in failures), failures


# PER-INSTANCE RINGS, AS THE rfnmosHV PCELL DRAWS THEM
INNER_WIDTH = 0.3


def inner_hole(box):
    left, bottom, right, top = box
    return (left - 0.5, bottom - 0.5, right + 0.5, top + 0.5)


def test_inner_rings_without_an_outer_ring_fail(tech):
    drawing = Drawing(tech)
    for box in (FIRST, SECOND):
        drawing.channel(box)
        drawing.ring(hole=inner_hole(box), width=INNER_WIDTH)
    failures = drawing.check()
    assert failing(failures, "tap") and len(failures) == 1


def test_inner_rings_inside_an_outer_ring_pass(tech):
    drawing = Drawing(tech)
    for box in (FIRST, SECOND):
        drawing.channel(box)
        drawing.ring(hole=inner_hole(box), width=INNER_WIDTH)
    drawing.ring(hole=(-1.2, -1.2, 4.2, 3.2))
    assert drawing.check() == []


def test_inner_rings_merged_into_one_polygon_fail(tech):
    """Abutted per-instance rings: one polygon with one hole per device, no hole with both."""
    drawing = Drawing(tech)
    drawing.channel(FIRST)
    drawing.channel(SECOND)
    eight = region(drawing.layout, (-1.0, -1.0, 4.0, 3.0)) - region(
        drawing.layout, inner_hole(FIRST), inner_hole(SECOND))
    assert eight.count() == 1 and list(eight.each())[0].holes() == 2
    drawing.put("Activ", eight)
    drawing.put("pSD", region(drawing.layout, (-1.1, -1.1, 4.1, 3.1)) - region(
        drawing.layout, inner_hole(FIRST), inner_hole(SECOND)))
    drawing.put("Metal1", eight)
    failures = drawing.check()
    assert failing(failures, "tap") and len(failures) == 1


def test_devices_in_subcells_are_seen(tech):
    """Channels and inner rings in an instanced subcell, like PCell variants: read flat."""
    drawing = Drawing(tech)
    device = drawing.layout.create_cell("device")
    drawing.channel(FIRST, device)
    drawing.ring(hole=inner_hole(FIRST), width=INNER_WIDTH, cell=device)
    for dx in (0.0, 2.5):
        drawing.top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(dx, 0))))
    failures = drawing.check()
    assert failing(failures, "tap") and len(failures) == 1
    drawing.ring(hole=(-1.2, -1.2, 4.2, 3.2))
    assert drawing.check() == []


# THE HOLE'S EDGE AGAINST A CHANNEL
def hole_edge(side, past):
    """HOLE with one side moved so that it lies `past` um beyond the nearest channel edge:
    past < 0 overlaps the channel, past == 0 touches it, past > 0 clears it."""
    left, bottom, right, top = HOLE
    if side == "left":
        left = FIRST[0] - past
    elif side == "right":
        right = SECOND[2] + past
    elif side == "bottom":
        bottom = FIRST[1] - past
    else:
        top = FIRST[3] + past
    return (left, bottom, right, top)


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("past", [-0.1, -0.001, 0.0])
def test_channel_touching_or_overlapping_the_ring_fails(tech, side, past):
    drawing = Drawing(tech)
    drawing.channel(FIRST)
    drawing.channel(SECOND)
    drawing.ring(hole=hole_edge(side, past))
    failures = drawing.check()
    assert failing(failures, "tap") and len(failures) == 1


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_channel_just_inside_the_ring_passes(tech, side):
    drawing = Drawing(tech)
    drawing.channel(FIRST)
    drawing.channel(SECOND)
    drawing.ring(hole=hole_edge(side, 0.001))                 # one database unit clear
    assert drawing.check() == []


# NWELL
def test_tap_inside_nwell_does_not_count(tech):
    drawing = clean(tech)
    drawing.put("NWell", region(drawing.layout, (-2.0, -2.0, 5.0, 4.0)))
    failures = drawing.check()
    assert failing(failures, "tap")
    assert not failing(failures, "Metal1")


def test_nwell_across_one_side_opens_the_ring(tech):
    drawing = clean(tech)
    drawing.put("NWell", region(drawing.layout, (3.8, -2.0, 5.0, 4.0)))    # over the right side
    assert failing(drawing.check(), "tap")


# THE API
def test_no_ring_asked_passes_without_a_ring(tech):
    drawing = Drawing(tech)
    drawing.channel(FIRST)
    assert drawing.check(record("guardring_no_ring_asked.json")) == []


def test_no_channel_cannot_run(tech):
    drawing = Drawing(tech)
    drawing.ring()
    with pytest.raises(guardring.CannotRun, match="no device channel"):
        drawing.check()


def test_record_without_ring_key_cannot_run(tech):
    with pytest.raises(guardring.CannotRun, match="'ring'"):
        clean(tech).check(record("guardring_no_ring_key.json"))


def test_record_of_another_cell_cannot_run(tech):
    with pytest.raises(guardring.CannotRun):
        clean(tech).check(record("guardring_unknown_cell.json"))


# THE COMMAND LINE
def run(*args):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run(
        [sys.executable, "-m", "zebwire.checks.guardring", *map(str, args)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )
    return result.returncode, result.stdout.splitlines(), result.stderr


@pytest.fixture
def clean_gds(tech, tmp_path):
    return clean(tech).write(tmp_path / f"{CELL}.gds")


def test_cli_clean_passes(clean_gds):
    code, lines, _ = run(clean_gds, CASES / "guardring_pair.json")
    assert (code, lines) == (0, ["guardring: pair: pass"])


def test_cli_failure_exits_1(tech, tmp_path):
    drawing = Drawing(tech)
    drawing.channel(FIRST)
    drawing.channel(SECOND)
    drawing.ring(diffusion_gap=(1.4, 2.9, 1.6, 3.6))
    gds = drawing.write(tmp_path / "open.gds")
    code, lines, _ = run(gds, CASES / "guardring_pair.json")
    assert code == 1
    assert len(lines) == 1 and lines[0].startswith("guardring: pair: tap ring not closed")


def test_cli_no_ring_asked(tech, tmp_path):
    drawing = Drawing(tech)
    drawing.channel(FIRST)
    gds = drawing.write(tmp_path / "bare.gds")
    code, lines, _ = run(gds, CASES / "guardring_no_ring_asked.json")
    assert (code, lines) == (0, ["guardring: pair: no ring asked"])


def test_cli_every_pair_is_reported(tech, clean_gds, tmp_path):
    drawing = Drawing(tech)
    drawing.channel(FIRST)
    drawing.channel(SECOND)
    bare = drawing.write(tmp_path / "bare.gds")
    code, lines, _ = run(clean_gds, CASES / "guardring_pair.json", bare, CASES / "guardring_pair.json")
    assert code == 1
    assert lines[0] == "guardring: pair: pass" and len(lines) == 2
    code, lines, _ = run(clean_gds, CASES / "guardring_pair.json", tmp_path / "none.gds",
                         CASES / "guardring_pair.json")
    assert code == 2 and lines[0] == "guardring: pair: pass" and "cannot run" in lines[1]


def test_cli_missing_gds_cannot_run(tmp_path):
    code, lines, _ = run(tmp_path / "missing.gds", CASES / "guardring_pair.json")
    assert code == 2 and "cannot run" in lines[0] and "missing" in lines[0]


def test_cli_unreadable_gds_cannot_run(tmp_path):
    gds = tmp_path / "junk.gds"
    gds.write_bytes(b"this is no GDS stream\n" * 20)
    code, lines, _ = run(gds, CASES / "guardring_pair.json")
    assert code == 2 and "cannot run" in lines[0]


@pytest.mark.parametrize("case", [
    "guardring_garbled.json",
    "guardring_no_ring_key.json",
    "guardring_ring_not_bool.json",
    "guardring_no_devices_key.json",
    "guardring_unknown_cell.json",
    "missing.json",
])
def test_cli_bad_record_cannot_run(clean_gds, case):
    code, lines, _ = run(clean_gds, CASES / case)
    assert code == 2
    assert len(lines) == 1 and "cannot run" in lines[0]


def test_cli_no_channel_cannot_run(tech, tmp_path):
    drawing = Drawing(tech)
    drawing.ring()
    gds = drawing.write(tmp_path / "ring_only.gds")
    code, lines, _ = run(gds, CASES / "guardring_pair.json")
    assert code == 2 and "no device channel" in lines[0]


@pytest.mark.parametrize("args", [[], ["one.gds"], ["a.gds", "a.json", "b.gds"]])
def test_cli_wrong_arguments_cannot_run(args):
    code, lines, stderr = run(*args)
    assert code == 2 and "usage" in stderr


# INSIDE KLAYOUT
def test_runs_inside_klayout(klayout, tech, clean_gds, tmp_path):
    drawing = Drawing(tech)
    drawing.channel(FIRST)
    drawing.channel(SECOND)
    drawing.ring(metal_gap=(-1.6, 0.9, -0.9, 1.1))
    open_gds = drawing.write(tmp_path / "open.gds")
    code = f"""
import json
import pya
from zebwire.checks import guardring
record = json.load(open({str(CASES / 'guardring_pair.json')!r}))
out = {{}}
for key, path in (("clean", {str(clean_gds)!r}), ("open", {str(open_gds)!r})):
    layout = pya.Layout()
    layout.read(path)
    out[key] = guardring.check(layout, layout.cell(record["cell"]), record)
out["db"] = guardring.db.__name__
print(json.dumps(out))
"""
    out = klayout(code)
    assert out["clean"] == []
    assert len(out["open"]) == 1 and "Metal1 ring not closed" in out["open"][0]
