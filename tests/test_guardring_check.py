import json
import math
from pathlib import Path

import pytest

import klayout.db as db

from conftest import run_check
from zebwire.checks import guardring
from zebwire.tech import Tech

CASES = Path(__file__).resolve().parent / "cases"

CELL = "pair"

# Two channels, 0.5 um long and 2 um wide, 2 um apart
FIRST = (0.0, 0.0, 0.5, 2.0)
SECOND = (2.5, 0.0, 3.0, 2.0)
HOLE = (-1.0, -1.0, 4.0, 3.0)      # the outer ring's hole, 1 um clear of both channels
WIDTH = 0.5                        # of the ring's diffusion and Metal1
PSD_OVER = 0.1                     # pSD past the ring's diffusion, outwards
CONTACT = 0.16                     # Cnt_a
NW_OVER = 0.3                      # NWell past a well ring's diffusion, both ways
OUTSIDE = (-3.0, -3.0, 6.0, 5.0)   # the substrate ring's hole around a well ring on HOLE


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


def ring_contacts(hole, width, pitch):
    """Contacts centred on the ring's middle line, at most pitch apart centre to centre, one on
    each corner."""
    left, bottom, right, top = hole
    left, bottom, right, top = left - width / 2, bottom - width / 2, right + width / 2, top + width / 2
    corners = [(left, bottom), (right, bottom), (right, top), (left, top)]
    centres = []
    for (x0, y0), (x1, y1) in zip(corners, corners[1:] + corners[:1]):
        steps = max(1, math.ceil(round(math.hypot(x1 - x0, y1 - y0) / pitch, 6)))
        centres += [(x0 + (x1 - x0) * i / steps, y0 + (y1 - y0) * i / steps) for i in range(steps)]
    half = CONTACT / 2
    return [(round(x - half, 3), round(y - half, 3), round(x + half, 3), round(y + half, 3)) for x, y in centres]


def top_side_gap(hole, width, start, length):
    """Contacts on the top side on both sides of a bare stretch from x = start, length long."""
    y = hole[3] + width / 2
    return [(start - CONTACT, y - CONTACT / 2, start, y + CONTACT / 2),
            (start + length, y - CONTACT / 2, start + length + CONTACT, y + CONTACT / 2)]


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
             diffusion_gap=None, metal_gap=None, contacts=True, bare=(), extra_contacts=()):
        """A ptap ring: Activ under pSD, Metal1 over it, contacts one Cnt_a + Cnt_b pitch apart
        along it; a gap is a box cut out of one layer, and contacts overlapping a bare box are
        left out."""
        body = frame(self.layout, hole, width)
        if diffusion:
            cut = region(self.layout, diffusion_gap) if diffusion_gap else db.Region()
            self.put("Activ", body - cut, cell)
        if psd:
            self.put("pSD", frame(self.layout, hole, width + PSD_OVER), cell)
        if metal:
            cut = region(self.layout, metal_gap) if metal_gap else db.Region()
            self.put("Metal1", body - cut, cell)
        if contacts:
            pitch = self.tech.rule("Cnt_a") + self.tech.rule("Cnt_b")
            placed = region(self.layout, *ring_contacts(hole, width, pitch))
            placed = placed.not_interacting(region(self.layout, *bare)) if bare else placed
            self.put("Cont", placed + region(self.layout, *extra_contacts), cell)

    def pmos(self, box, cell=None):
        """A pmos channel: a channel under pSD."""
        self.channel(box, cell)
        left, bottom, right, top = box
        self.put("pSD", region(self.layout, (left - PSD_OVER, bottom - PSD_OVER, right + PSD_OVER, top + PSD_OVER)), cell)

    def well_ring(self, hole=HOLE, width=WIDTH, nwell="box", nwell_cut=(), **given):
        """An ntap ring: a ring without pSD, in NWell that is one box over the ring and all it holds,
        or a frame under the ring alone, with the nwell_cut boxes taken out."""
        self.ring(hole, width, psd=False, **given)
        left, bottom, right, top = hole
        grown = width + NW_OVER
        well = region(self.layout, (left - grown, bottom - grown, right + grown, top + grown))
        if nwell == "frame":
            well -= region(self.layout, (left + NW_OVER, bottom + NW_OVER, right - NW_OVER, top - NW_OVER))
        if nwell is not None:
            self.put("NWell", well - region(self.layout, *nwell_cut))

    def check(self, given=None):
        return guardring.check(self.layout, self.top, given or record(), self.tech)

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


# THE BEST HOLE OF SEVERAL
THIRD = (6.5, 0.0, 7.0, 2.0)
APART = (-1.0, -1.0, 4.0, 3.0)       # around FIRST and SECOND
ALONE = (5.5, -1.0, 8.0, 3.0)        # around THIRD, level with APART, so merging orders the rings by x


@pytest.mark.parametrize("drawn_first", ["pair ring", "lone ring"])
@pytest.mark.parametrize("pair_side", ["left", "right"])
def test_best_hole_counts_the_fullest_ring(tech, drawn_first, pair_side):
    drawing = Drawing(tech)
    if pair_side == "left":
        channels, pair_hole, lone_hole = [FIRST, SECOND, THIRD], APART, ALONE
    else:
        mirrored = lambda box: (7.0 - box[2], box[1], 7.0 - box[0], box[3])    # noqa: E731
        channels = [mirrored(box) for box in (FIRST, SECOND, THIRD)]
        pair_hole, lone_hole = mirrored(APART), mirrored(ALONE)
    for box in channels:
        drawing.channel(box)
    holes = [pair_hole, lone_hole] if drawn_first == "pair ring" else [lone_hole, pair_hole]
    for hole in holes:
        drawing.ring(hole=hole, width=0.4)
    failures = drawing.check()
    assert failing(failures, "tap") and len(failures) == 1
    assert "all 3 device channels" in failures[0]
    assert failures[0].endswith("the best p+ tap (Activ and pSD outside NWell) hole holds 2 of them"), failures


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


# CONTACTS ALONG THE RING
def gap_drawing(tech, gaps):
    """The clean pair whose ring has bare stretches on its top side, each (start, length) in um."""
    drawing = Drawing(tech)
    drawing.channel(FIRST)
    drawing.channel(SECOND)
    y0, y1 = HOLE[3], HOLE[3] + WIDTH
    bare = [(start - CONTACT, y0, start + length + CONTACT, y1) for start, length in gaps]
    flanks = [box for start, length in gaps for box in top_side_gap(HOLE, WIDTH, start, length)]
    drawing.ring(bare=bare, extra_contacts=flanks)
    return drawing


def stretch_failure(failures):
    assert len(failures) == 1, failures
    assert failures[0].startswith(f"guardring: {CELL}: tap ring has "), failures
    return failures[0]


def test_contact_bound_is_two_kit_pitches(tech):
    # Cnt_a 0.16 um and Cnt_b 0.18 um in the PCell library's technology file
    assert guardring.contact_bound(tech) == pytest.approx(2 * (0.16 + 0.18))
    assert guardring.contact_bound(tech) == pytest.approx(2 * (tech.rule("Cnt_a") + tech.rule("Cnt_b")))


def test_bare_stretch_at_the_bound_passes(tech):
    assert gap_drawing(tech, [(0.5, guardring.contact_bound(tech))]).check() == []


def test_bare_stretch_just_past_the_bound_fails(tech):
    bound = guardring.contact_bound(tech)
    line = stretch_failure(gap_drawing(tech, [(0.5, bound + 0.001)]).check())
    assert f"longer than {bound:g} um" in line
    assert f"at least {bound + 0.001:.3f} um" in line


def test_reported_stretch_against_a_hand_measure(tech):
    # a 3 um stretch from x = 0.2 on the top side, whose middle line is at y = 3.0 + 0.5 / 2
    line = stretch_failure(gap_drawing(tech, [(0.2, 3.0)]).check())
    assert "1 stretch(es)" in line
    assert "at least 3.000 um, near (1.700, 3.250)" in line


@pytest.mark.parametrize("gaps", [[(-0.8, 1.0), (0.6, 2.0)], [(-0.8, 2.0), (1.6, 1.0)]],
                         ids=["longer on the right", "longer on the left"])
def test_longest_of_two_stretches_is_reported(tech, gaps):
    line = stretch_failure(gap_drawing(tech, gaps).check())
    assert "2 stretch(es)" in line and "at least 2.000 um" in line


def test_side_without_contacts_fails(tech):
    drawing = Drawing(tech)
    drawing.channel(FIRST)
    drawing.channel(SECOND)
    drawing.ring(bare=[(HOLE[0] - WIDTH, HOLE[1], HOLE[0], HOLE[3])])       # the left side, corners kept
    line = stretch_failure(drawing.check())
    # between the corner contacts, whose centres are on the ring's middle line
    assert f"at least {HOLE[3] - HOLE[1] + WIDTH - CONTACT:.3f} um" in line


def test_corner_without_contacts_fails(tech):
    drawing = Drawing(tech)
    drawing.channel(FIRST)
    drawing.channel(SECOND)
    left, bottom = HOLE[0] - WIDTH, HOLE[1] - WIDTH
    drawing.ring(bare=[(left, bottom, left + 1.0, bottom + 1.0)])
    stretch_failure(drawing.check())


def test_ring_without_contacts_fails(tech):
    drawing = Drawing(tech)
    drawing.channel(FIRST)
    drawing.channel(SECOND)
    drawing.ring(contacts=False)
    assert drawing.check() == [f"guardring: {CELL}: tap ring has no contact to its Metal1 strap"]


def test_contacts_without_the_strap_do_not_tie(tech):
    drawing = Drawing(tech)
    drawing.channel(FIRST)
    drawing.channel(SECOND)
    drawing.ring(metal=False)
    failures = drawing.check()
    assert failing(failures, "Metal1")
    assert f"guardring: {CELL}: tap ring has no contact to its Metal1 strap" in failures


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


# NTAP1 WELL RINGS, around pmos channels and inside a ptap1 ring
WELL_BOX = (-1.8, -1.8, 4.8, 3.8)      # the NWell of a well ring on HOLE, over all it holds


def well_record(rings=("ntap1", "ptap1")):
    given = record("guardring_well_pair.json")
    given["rings"] = list(rings)
    return given


def well_drawing(tech, well=True, substrate=True, **given):
    """Two pmos channels in a well ring on HOLE, in a substrate ring on OUTSIDE."""
    drawing = Drawing(tech)
    drawing.pmos(FIRST)
    drawing.pmos(SECOND)
    if well:
        drawing.well_ring(**given)
    else:
        drawing.put("NWell", region(drawing.layout, WELL_BOX))
    if substrate:
        drawing.ring(hole=OUTSIDE)
    return drawing


def lines_of(failures, start):
    """The failures that begin with start after the cell's name; every failure names the cell."""
    assert failures, "the check passed"
    assert all(line.startswith(f"guardring: {CELL}: ") for line in failures), failures
    return [line for line in failures if line.startswith(f"guardring: {CELL}: {start}")]


WELL_OPEN = "ntap1 ring not closed around all 2 pmos channels: "
N_TAP = "n+ tap (Activ in NWell, without pSD)"


def test_clean_well_ring_passes(tech):
    assert well_drawing(tech).check(well_record()) == []


def test_well_ring_alone_passes(tech):
    assert well_drawing(tech, substrate=False).check(well_record(["ntap1"])) == []


def test_well_ring_removed_fails(tech):
    failures = well_drawing(tech, well=False).check(well_record())
    assert failures == [f"guardring: {CELL}: {WELL_OPEN}the cell has no {N_TAP}"]


def test_substrate_ring_removed_from_a_well_cell_fails(tech):
    failures = well_drawing(tech, substrate=False).check(well_record())
    assert failing(failures, "tap") and len(failures) == 1


def test_gap_in_the_n_ring_fails(tech):
    failures = well_drawing(tech, diffusion_gap=(1.4, 2.9, 1.6, 3.6)).check(well_record())
    assert failures == [f"guardring: {CELL}: {WELL_OPEN}no {N_TAP} polygon has a hole that holds a device channel"]


def test_gap_in_the_well_only_fails(tech):
    failures = well_drawing(tech, nwell_cut=[(1.4, 2.5, 1.6, 4.0)]).check(well_record())
    assert len(failures) == 2, failures
    assert lines_of(failures, WELL_OPEN)
    assert lines_of(failures, "ntap1 NWell not closed under the ring: ") == [
        f"guardring: {CELL}: ntap1 NWell not closed under the ring: 0.100 um2 of its n+ Activ lies outside "
        "NWell, near (1.500, 3.250)"]


def test_well_pulled_back_from_part_of_the_ring_fails(tech):
    # the ring's top side keeps 0.3 um of its 0.5 um in NWell for 1 um, so its n+ taps still close
    failures = well_drawing(tech, nwell_cut=[(1.0, 3.3, 2.0, 4.0)]).check(well_record())
    assert failures == [f"guardring: {CELL}: ntap1 NWell not closed under the ring: 0.200 um2 of its n+ Activ "
                        "lies outside NWell, near (1.500, 3.400)"]


@pytest.mark.parametrize("cuts, near", [
    ([(0.0, 3.3, 0.2, 4.0), (2.0, 3.3, 2.6, 4.0)], 2.3),
    ([(0.0, 3.3, 0.6, 4.0), (2.4, 3.3, 2.6, 4.0)], 0.3),
], ids=["larger on the right", "larger on the left"])
def test_well_failure_is_placed_at_the_largest_piece(tech, cuts, near):
    [line] = well_drawing(tech, nwell_cut=cuts).check(well_record())
    assert line.endswith(f"0.160 um2 of its n+ Activ lies outside NWell, near ({near:.3f}, 3.400)"), line


@pytest.mark.parametrize("layer", [("pSD", "drawing"), ("nSD", "block")])
def test_n_ring_under_an_implant_that_makes_it_no_n_tap_fails(tech, layer):
    drawing = well_drawing(tech)
    cover = frame(drawing.layout, HOLE, WIDTH + PSD_OVER)
    drawing.top.shapes(drawing.layout.layer(*tech.layer(*layer))).insert(cover)
    assert drawing.check(well_record()) == [f"guardring: {CELL}: {WELL_OPEN}the cell has no {N_TAP}"]


@pytest.mark.parametrize("layer", [("GatPoly", "drawing"), ("Recog", "diode")])
def test_layer_across_the_n_ring_opens_it(tech, layer):
    drawing = well_drawing(tech)
    drawing.top.shapes(drawing.layout.layer(*tech.layer(*layer))).insert(region(drawing.layout, (1.4, 2.9, 1.6, 3.6)))
    failures = drawing.check(well_record())
    assert failures == [f"guardring: {CELL}: {WELL_OPEN}no {N_TAP} polygon has a hole that holds a device channel"]


def test_nmos_outside_the_well_ring_and_inside_the_substrate_ring_passes(tech):
    drawing = well_drawing(tech)
    drawing.channel((5.2, 0.0, 5.5, 2.0))
    assert drawing.check(well_record()) == []


def test_gap_in_the_well_strap_fails(tech):
    failures = well_drawing(tech, metal_gap=(-1.6, 0.9, -0.9, 1.1)).check(well_record())
    assert lines_of(failures, "ntap1 Metal1 ring not closed around all 2 pmos channels: no Metal1 over the "
                    "closed ntap1 ring polygon has a hole")
    assert not lines_of(failures, WELL_OPEN)


def test_well_ring_without_contacts_fails(tech):
    failures = well_drawing(tech, contacts=False).check(well_record())
    assert failures == [f"guardring: {CELL}: ntap1 ring has no contact to its Metal1 strap"]


def well_gap_drawing(tech, gaps):
    """The clean well cell whose well ring has bare stretches on its top side, each (start, length)."""
    y0, y1 = HOLE[3], HOLE[3] + WIDTH
    bare = [(start - CONTACT, y0, start + length + CONTACT, y1) for start, length in gaps]
    flanks = [box for start, length in gaps for box in top_side_gap(HOLE, WIDTH, start, length)]
    return well_drawing(tech, bare=bare, extra_contacts=flanks)


def test_bare_well_stretch_at_the_bound_passes(tech):
    assert well_gap_drawing(tech, [(0.5, guardring.contact_bound(tech))]).check(well_record()) == []


def test_bare_well_stretch_just_past_the_bound_fails(tech):
    bound = guardring.contact_bound(tech)
    failures = well_gap_drawing(tech, [(0.5, bound + 0.001)]).check(well_record())
    assert len(failures) == 1, failures
    assert failures[0].startswith(f"guardring: {CELL}: ntap1 ring has 1 stretch(es) without contacts longer "
                                  f"than {bound:g} um")
    assert f"at least {bound + 0.001:.3f} um" in failures[0]


@pytest.mark.parametrize("gaps", [[(-0.8, 1.0), (0.6, 2.0)], [(-0.8, 2.0), (1.6, 1.0)]],
                         ids=["longer on the right", "longer on the left"])
def test_longest_of_two_well_stretches_is_reported(tech, gaps):
    [line] = well_gap_drawing(tech, gaps).check(well_record())
    assert line.startswith(f"guardring: {CELL}: ntap1 ring has 2 stretch(es)")
    assert "at least 2.000 um" in line


def outside_in(tech):
    """The well ring outside the substrate ring: the pmos channels in their own NWell box, the
    substrate ring on HOLE around them, and the well ring on OUTSIDE in an NWell frame."""
    drawing = Drawing(tech)
    drawing.pmos(FIRST)
    drawing.pmos(SECOND)
    drawing.put("NWell", region(drawing.layout, (-0.5, -0.5, 3.5, 2.5)))
    drawing.ring()
    drawing.well_ring(hole=OUTSIDE, nwell="frame")
    return drawing


def test_well_ring_outside_the_substrate_ring_fails(tech):
    failures = outside_in(tech).check(well_record())
    assert failures == [f"guardring: {CELL}: ntap1 ring is not inside the ptap1 ring"]


def test_rings_are_nested_in_the_order_given(tech):
    assert outside_in(tech).check(well_record(["ptap1", "ntap1"])) == []
    failures = well_drawing(tech).check(well_record(["ptap1", "ntap1"]))
    assert failures == [f"guardring: {CELL}: ptap1 ring is not inside the ntap1 ring"]


@pytest.mark.parametrize("drawn_first", ["pair ring", "lone ring"])
@pytest.mark.parametrize("pair_side", ["left", "right"])
def test_best_well_hole_counts_the_fullest_ring(tech, drawn_first, pair_side):
    drawing = Drawing(tech)
    if pair_side == "left":
        channels, pair_hole, lone_hole = [FIRST, SECOND, THIRD], APART, ALONE
    else:
        mirrored = lambda box: (7.0 - box[2], box[1], 7.0 - box[0], box[3])    # noqa: E731
        channels = [mirrored(box) for box in (FIRST, SECOND, THIRD)]
        pair_hole, lone_hole = mirrored(APART), mirrored(ALONE)
    for box in channels:
        drawing.pmos(box)
    drawing.put("NWell", region(drawing.layout, (-2.0, -2.0, 9.0, 4.0)))
    holes = [pair_hole, lone_hole] if drawn_first == "pair ring" else [lone_hole, pair_hole]
    for hole in holes:
        drawing.well_ring(hole=hole, width=0.4, nwell=None)
    failures = drawing.check(well_record(["ntap1"]))
    assert failures == [f"guardring: {CELL}: ntap1 ring not closed around all 3 pmos channels: the best {N_TAP} "
                        "hole holds 2 of them"]


def test_well_ring_without_pmos_cannot_run(tech):
    with pytest.raises(guardring.CannotRun, match="an ntap1 ring is asked but the cell has no pmos channel"):
        clean(tech).check(well_record())


GARBLED_RINGS = [
    ("ptap1", "'rings' is 'ptap1', not a list of ring kinds"),
    (True, "'rings' is True, not a list"),
    (None, "'rings' is None, not a list"),
    ({"ptap1": True}, "not a list"),
    (["nwell"], "ring kind 'nwell' is none of ptap1, ntap1"),
    (["ptap"], "ring kind 'ptap' is none of"),
    (["ntap1", "PTAP1"], "ring kind 'PTAP1' is none of"),
    ([["ptap1"]], r"ring kind \['ptap1'\] is none of"),
    ([True], "ring kind True is none of"),
    (["ptap1", "ptap1"], "ring kind ptap1 is given 2 times"),
    (["ntap1", "ptap1", "ntap1"], "ring kind ntap1 is given 2 times"),
]


@pytest.mark.parametrize("rings, words", GARBLED_RINGS, ids=lambda value: repr(value)[:30])
def test_garbled_rings_cannot_run(tech, rings, words):
    given = well_record()
    given["rings"] = rings
    with pytest.raises(guardring.CannotRun, match=words):
        well_drawing(tech).check(given)


def test_record_with_the_old_ring_key_cannot_run(tech):
    given = well_record()
    del given["rings"]
    given["ring"] = True
    with pytest.raises(guardring.CannotRun, match="no key 'rings'"):
        well_drawing(tech).check(given)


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


def test_record_without_rings_key_cannot_run(tech):
    with pytest.raises(guardring.CannotRun, match="no key 'rings'"):
        clean(tech).check(record("guardring_no_ring_key.json"))


def test_record_of_another_cell_cannot_run(tech):
    with pytest.raises(guardring.CannotRun):
        clean(tech).check(record("guardring_unknown_cell.json"))


@pytest.mark.parametrize("case, words", [
    ("guardring_ring_around_nothing.json", "a ring is asked around no devices"),
    ("guardring_instance_without_w.json", "instance 0 has no number 'w'"),
    ("guardring_instance_without_l.json", "instance 0 has no number 'l'"),
    ("guardring_instance_without_ng.json", "instance 0 has no number 'ng'"),
    ("guardring_instance_ng_text.json", "instance 0 has no number 'ng'"),
])
def test_record_that_cannot_be_judged_cannot_run(tech, case, words):
    with pytest.raises(guardring.CannotRun, match=words):
        clean(tech).check(record(case))


@pytest.mark.parametrize("value", [float("inf"), float("nan")])
def test_size_that_is_no_finite_number_cannot_run(tech, value):
    changed = record("guardring_pair.json")
    changed["devices"][0]["instances"][0]["w"] = value
    with pytest.raises(guardring.CannotRun, match="instance 0 has no number 'w'"):
        clean(tech).check(changed)


# SPIRAL RECORDS, whose sizes are w, s, d and nr_r of the device, not w, l and ng of each instance
def test_spiral_record_needs_no_mos_sizes(tech):
    assert Drawing(tech, "spiral").check(record("guardring_spiral.json")) == []


@pytest.mark.parametrize("case, words", [
    ("guardring_spiral_without_d.json", "device L1 has no number 'd'"),
    ("guardring_spiral_turns_text.json", "device L1 has no number 'nr_r'"),
    ("guardring_spiral_mos_sizes.json", "device L1 has no number 'w'"),
    ("guardring_device_unknown_pcell.json", "device R1 is a rhigh, which the check does not know"),
])
def test_spiral_record_that_cannot_be_judged_cannot_run(tech, case, words):
    with pytest.raises(guardring.CannotRun, match=words):
        Drawing(tech, "spiral").check(record(case))


def test_garbled_spiral_record_cannot_run():
    with pytest.raises(guardring.CannotRun, match="guardring_spiral_garbled.json:3: record is not JSON"):
        guardring.load_record(CASES / "guardring_spiral_garbled.json")


# THE COMMAND LINE
def run(*args):
    return run_check("guardring", *args)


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


@pytest.fixture
def three_kinds(tech, clean_gds, tmp_path):
    """A GDS that passes, one that fails and one that cannot be read, each with its status."""
    drawing = Drawing(tech)
    drawing.channel(FIRST)
    drawing.channel(SECOND)
    bare = drawing.write(tmp_path / "bare.gds")
    return {"pass": (clean_gds, 0), "fail": (bare, 1), "cannot run": (tmp_path / "none.gds", 2)}


@pytest.mark.parametrize("first, second", [
    ("pass", "fail"), ("fail", "pass"),
    ("pass", "cannot run"), ("cannot run", "pass"),
    ("fail", "cannot run"), ("cannot run", "fail"),
])
def test_cli_exits_with_the_worst_status_in_any_order(three_kinds, first, second):
    pairs = [three_kinds[first], three_kinds[second]]
    code, lines, _ = run(*[item for gds, _ in pairs for item in (gds, CASES / "guardring_pair.json")])
    assert code == max(status for _, status in pairs)
    assert len(lines) == 2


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
    "guardring_rings_not_list.json",
    "guardring_no_devices_key.json",
    "guardring_unknown_cell.json",
    "guardring_ring_around_nothing.json",
    "guardring_instance_without_w.json",
    "guardring_instance_without_l.json",
    "guardring_instance_without_ng.json",
    "guardring_instance_ng_text.json",
    "missing.json",
])
def test_cli_bad_record_cannot_run(clean_gds, case):
    code, lines, _ = run(clean_gds, CASES / case)
    assert code == 2
    assert len(lines) == 1 and "cannot run" in lines[0]


def test_cli_well_ring(tech, tmp_path):
    clean_gds = well_drawing(tech).write(tmp_path / "well.gds")
    open_gds = well_drawing(tech, diffusion_gap=(1.4, 2.9, 1.6, 3.6)).write(tmp_path / "open.gds")
    case = CASES / "guardring_well_pair.json"
    code, lines, _ = run(clean_gds, case)
    assert (code, lines) == (0, ["guardring: pair: pass"])
    code, lines, _ = run(open_gds, case)
    assert code == 1 and len(lines) == 1 and lines[0].startswith(f"guardring: pair: {WELL_OPEN}")


@pytest.mark.parametrize("rings", [rings for rings, _ in GARBLED_RINGS], ids=lambda value: repr(value)[:30])
def test_cli_garbled_rings_cannot_run(tech, tmp_path, rings):
    gds = well_drawing(tech).write(tmp_path / "well.gds")
    given = well_record()
    given["rings"] = rings
    case = tmp_path / "garbled.json"
    case.write_text(json.dumps(given))
    code, lines, _ = run(gds, case)
    assert code == 2 and len(lines) == 1 and "cannot run" in lines[0]


def test_cli_spiral_record_passes_without_a_ring(tech, tmp_path):
    gds = Drawing(tech, "spiral").write(tmp_path / "spiral.gds")
    code, lines, _ = run(gds, CASES / "guardring_spiral.json")
    assert (code, lines) == (0, ["guardring: spiral: no ring asked"])


@pytest.mark.parametrize("case", [
    "guardring_spiral_garbled.json",
    "guardring_spiral_without_d.json",
    "guardring_spiral_turns_text.json",
    "guardring_spiral_mos_sizes.json",
    "guardring_device_unknown_pcell.json",
])
def test_cli_bad_spiral_record_cannot_run(tech, tmp_path, case):
    gds = Drawing(tech, "spiral").write(tmp_path / "spiral.gds")
    code, lines, _ = run(gds, CASES / case)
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
    assert out["db"] == "pya"
