import pytest

from conftest import klayout_environment, run_klayout
from zebwire import pcell

# One klayout start: every case of place() that needs SG13_dev, one JSON dict back.
CASES = r"""
import json
from zebwire import pcell, tech

db = pcell.db
kit = tech.Tech()
layout = pcell.new_layout()
out = {}


def refused(key, name, **params):
    before = len(list(layout.each_cell()))
    try:
        pcell.place(layout, name, **params)
        message = None
    except pcell.PCellError as error:
        message = str(error)
    out[key] = {"refused": message, "cells_added": len(list(layout.each_cell())) - before}


def drawn(key, name, **params):
    cell = pcell.place(layout, name, **params)

    def region(layer, purpose="drawing"):
        index = layout.find_layer(*kit.layer(layer, purpose))
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    body = region("PolyRes")
    gate = region("GatPoly")
    contacts = region("Cont")
    diffusion = region("Activ").merged().overlapping(gate) - gate    # source and drain, not the tie ring
    on_diffusion = contacts.inside(diffusion)
    out[key] = {
        "cont": contacts.count(),
        "diffusion_cont": on_diffusion.count(),
        "diffusion_pieces": diffusion.count(),
        "diffusion_pieces_contacted": diffusion.interacting(on_diffusion).count(),
        "body": body.count(),
        "poly_pieces": (body + gate).merged().count(),
        "body_outside_salblock": (body - region("SalBlock")).area(),
    }


refused("no_pcell", "nosuch")
refused("no_parameter", "nmos", w="1u", wx="1u")
refused("count_float", "nmos", w="1u", ng=2.0)
refused("length_number", "nmos", w=1.0)

# counts under their least, which refuse_traps would divide by
refused("count_zero", "nmos", w="1u", ng=0)
refused("count_negative_bends", "rppd", b=-1)
refused("count_no_segments", "rsil", NumberOfSegments=0)
drawn("count_one", "nmos", w="1u", ng=1)

# MOS finger under 0.3 um and no multiple of 10 nm
refused("mos_trap", "nmos", w="0.295u")
refused("mos_trap_fingers", "pmos", w="0.45u", ng=2)
refused("mos_trap_default_w", "nmos", ng=4)  # the declared w, 0.15u, in four fingers
drawn("mos_ten_nm", "nmos", w="0.29u")
drawn("mos_at_limit", "nmos", w="0.305u")

# RF MOS finger under 0.36 um
refused("rfmos_trap", "rfnmosHV", w="0.71u", ng=2)
drawn("rfmos_at_limit", "rfnmosHV", w="0.72u", ng=2)

# even b of 2 or more with ps of 0.4 um or more
refused("bends_rppd", "rppd", b=2, ps="0.4u")
refused("bends_rppd_far", "rppd", b=2, ps="1u")
refused("bends_rhigh", "rhigh", b=4, ps="1u")
refused("bends_rhigh_at_limit", "rhigh", b=2, ps="0.4u")
drawn("bends_rhigh_under_limit", "rhigh", b=2, ps="0.395u")
drawn("bends_rppd_odd", "rppd", b=1, ps="0.4u")
drawn("bends_rppd_none", "rppd", b=0, ps="0.4u")

# rppd with b of 2 or more: ps between 0.36 and 0.67 um, and more than one segment
refused("notch_rppd_low", "rppd", b=3, ps="0.365u")
refused("notch_rppd_high", "rppd", b=3, ps="0.665u")
drawn("notch_rppd_at_low", "rppd", b=3, ps="0.36u")
drawn("notch_rppd_at_high", "rppd", b=3, ps="0.67u")
refused("shrinking_rppd", "rppd", b=2, ps="0.18u", NumberOfSegments=2, SegmentSpacing="10u")

# segments that overlap: spacing within (b+1)*w + b*ps
refused("segments_rppd", "rppd", b=3, NumberOfSegments=2)  # 2.54 um wide, default spacing 2u
refused("segments_rppd_touch", "rppd", b=1, NumberOfSegments=2, SegmentSpacing="1.18u")
refused("segments_rppd_left", "rppd", b=3, NumberOfSegments=2, SegmentSpacing="-2.54u")
refused("segments_rsil", "rsil", w="0.8u", NumberOfSegments=3, SegmentSpacing="0.8u")
refused("segments_rhigh", "rhigh", b=1, ps="0.5u", NumberOfSegments=2, SegmentSpacing="1.5u")
drawn("segments_rppd_apart", "rppd", b=1, NumberOfSegments=2, SegmentSpacing="1.185u")
drawn("segments_rsil_apart", "rsil", w="0.8u", NumberOfSegments=3, SegmentSpacing="0.805u")
drawn("segments_rhigh_apart", "rhigh", b=1, ps="0.5u", NumberOfSegments=2, SegmentSpacing="1.505u")

# rppd widens a body under rppd_minW (0.5 um) before it spaces the segments
refused("rppd_widened", "rppd", w="0.4u", b=0, NumberOfSegments=2, SegmentSpacing="0.45u")
drawn("rppd_widened_apart", "rppd", w="0.4u", b=0, NumberOfSegments=2, SegmentSpacing="0.505u")
refused("rppd_wide_touch", "rppd", w="0.6u", b=0, NumberOfSegments=2, SegmentSpacing="0.6u")
drawn("rppd_wide_apart", "rppd", w="0.6u", b=0, NumberOfSegments=2, SegmentSpacing="0.605u")

# an error inside the kit's PCell, with the traps switched off in this script only
traps = pcell.refuse_traps
pcell.refuse_traps = lambda name, params: None
refused("kit_error", "rppd", b=3, ps="0.4u")
drawn("mos_broken", "nmos", w="0.295u")
drawn("rfmos_broken", "rfnmosHV", w="0.71u", ng=2)
pcell.refuse_traps = traps

print(json.dumps(out))
"""

UNLOADED = r"""
import json
from zebwire import pcell

try:
    pcell.place(pcell.new_layout(), "nmos", w="1u")
    print(json.dumps({"refused": None}))
except pcell.PCellError as error:
    print(json.dumps({"refused": str(error)}))
"""


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    return run_klayout(CASES, tmp_path_factory.mktemp("pcell"))


def test_undeclared_names_are_refused(placed):
    assert "no PCell 'nosuch'" in placed["no_pcell"]["refused"]
    assert "no parameter 'wx'" in placed["no_parameter"]["refused"]
    assert placed["no_pcell"]["cells_added"] == placed["no_parameter"]["cells_added"] == 0


def test_wrong_types_are_refused(placed):
    assert "ng = 2.0" in placed["count_float"]["refused"]
    assert "w = 1.0" in placed["length_number"]["refused"]
    assert placed["count_float"]["cells_added"] == placed["length_number"]["cells_added"] == 0


@pytest.mark.parametrize(
    "case, words",
    [
        ("count_zero", ["ng = 0", "1 or more"]),
        ("count_negative_bends", ["b = -1", "0 or more"]),
        ("count_no_segments", ["NumberOfSegments = 0", "1 or more"]),
    ],
)
def test_count_under_its_least_is_refused(placed, case, words):
    result = placed[case]
    assert result["refused"] is not None, f"{case} was drawn"
    for word in words:
        assert word in result["refused"]
    assert result["cells_added"] == 0


@pytest.mark.parametrize(
    "text",
    [
        "1.2.3u", "", "abc", "nan", "inf", "1e999u", "1e-3u", "2.5 u", "2.5x",
        pytest.param("1" + "0" * 400, id="400 digits"),
    ],
)
def test_garbled_length_is_refused(text):
    with pytest.raises(pcell.PCellError) as error:
        pcell.microns(text)
    assert f"'{text}'" in str(error.value)


@pytest.mark.parametrize(
    "text, um",
    [("2.5u", 2.5), ("150n", 0.15), ("-2.54u", -2.54), (".5u", 0.5), ("0.6m", 600.0), ("2", 2e6), ("500p", 5e-4)],
)
def test_length_is_read(text, um):
    assert pcell.microns(text) == pytest.approx(um)


# Each trap's reason, which no other refusal prints, so that a case whose trap is taken out
# fails even when a later trap or the kit's own error refuses it instead.
MOS_TEN_NM = "a finger must be a multiple of 10 nm"
RF_FINGER = "the RF PCells draw a finger under 0.36 um without source and drain contacts"
RPPD_BENDS = "stops part-way with no resistor body and no second contact"
RHIGH_BENDS = "draws the bends without SalBlock"
NOTCH = "stops before its pSD fill"
SHRINKING = "each further segment shorter than the one before"
OVERLAP = "the segments' poly overlaps"
KIT_ERROR = "failed part-way through drawing"

TRAPS = {
    "kit_error": (KIT_ERROR, ["NameError"]),
    "mos_trap": (MOS_TEN_NM, ["w = '0.295u'", "0.3 um"]),
    "mos_trap_fingers": (MOS_TEN_NM, ["w = '0.45u'", "ng = 2", "0.225 um"]),
    "mos_trap_default_w": (MOS_TEN_NM, ["w = '0.15u'", "ng = 4", "0.0375 um"]),
    "rfmos_trap": (RF_FINGER, ["w = '0.71u'", "ng = 2", "0.355 um"]),
    "notch_rppd_low": (NOTCH, ["b = 3", "ps = '0.365u'", "0.36 um", "0.67 um"]),
    "notch_rppd_high": (NOTCH, ["b = 3", "ps = '0.665u'", "0.36 um", "0.67 um"]),
    "shrinking_rppd": (SHRINKING, ["NumberOfSegments = 2", "b = 2"]),
    "bends_rppd": (RPPD_BENDS, ["b = 2", "ps = '0.4u'", "under 0.4 um"]),
    "bends_rppd_far": (RPPD_BENDS, ["b = 2", "ps = '1u'", "under 0.4 um"]),
    "bends_rhigh": (RHIGH_BENDS, ["b = 4", "ps = '1u'", "under 0.4 um"]),
    "bends_rhigh_at_limit": (RHIGH_BENDS, ["b = 2", "ps = '0.4u'", "under 0.4 um"]),
    "segments_rppd": (OVERLAP, ["SegmentSpacing = '2u'", "2.54 um wide"]),
    "segments_rppd_touch": (OVERLAP, ["SegmentSpacing = '1.18u'", "1.18 um wide"]),
    "segments_rppd_left": (OVERLAP, ["SegmentSpacing = '-2.54u'", "2.54 um wide"]),
    "segments_rsil": (OVERLAP, ["SegmentSpacing = '0.8u'", "0.8 um wide"]),
    "segments_rhigh": (OVERLAP, ["SegmentSpacing = '1.5u'", "1.5 um wide"]),
    "rppd_widened": (OVERLAP, ["SegmentSpacing = '0.45u'", "0.5 um wide"]),
    "rppd_wide_touch": (OVERLAP, ["SegmentSpacing = '0.6u'", "0.6 um wide"]),
}


@pytest.mark.parametrize("case", sorted(TRAPS))
def test_trap_is_refused_before_drawing(placed, case):
    result = placed[case]
    reason, words = TRAPS[case]
    assert result["refused"] is not None, f"{case} was drawn"
    assert reason in result["refused"]
    for word in words:
        assert word in result["refused"]
    assert result["cells_added"] == 0


def test_each_reason_is_printed_by_its_own_trap_only(placed):
    for case, (reason, _) in TRAPS.items():
        for other, (other_reason, _) in TRAPS.items():
            if other_reason != reason:
                assert reason not in (placed[other]["refused"] or ""), f"{other} prints the reason of {case}"


@pytest.mark.parametrize("case", ["mos_ten_nm", "mos_at_limit", "rfmos_at_limit", "count_one"])
def test_mos_just_inside_is_drawn_with_contacts(placed, case):
    result = placed[case]
    assert result["diffusion_cont"] > 0
    assert result["diffusion_pieces_contacted"] == result["diffusion_pieces"] > 0


@pytest.mark.parametrize("case", ["mos_broken", "rfmos_broken"])
def test_mos_just_past_is_drawn_without_contacts_when_not_refused(placed, case):
    result = placed[case]
    assert result["diffusion_pieces"] > 0
    assert result["diffusion_cont"] == 0


@pytest.mark.parametrize(
    "case, segments",
    [
        ("bends_rhigh_under_limit", 1),
        ("bends_rppd_odd", 1),
        ("bends_rppd_none", 1),
        ("notch_rppd_at_low", 1),
        ("notch_rppd_at_high", 1),
        ("segments_rppd_apart", 2),
        ("segments_rhigh_apart", 2),
        ("rppd_widened_apart", 2),
        ("rppd_wide_apart", 2),
    ],
)
def test_resistor_just_inside_is_drawn_whole(placed, case, segments):
    result = placed[case]
    assert result["body"] > 0
    assert result["cont"] >= 2 * segments
    assert result["body_outside_salblock"] == 0
    assert result["poly_pieces"] == segments


def test_rsil_segments_just_apart_are_drawn_apart(placed):
    result = placed["segments_rsil_apart"]
    assert result["poly_pieces"] == 3
    assert result["cont"] >= 6


def check_unloaded(message):
    assert message is not None
    assert "KLAYOUT_PATH" in message
    assert "klayout -zz -r" in message


def test_place_under_plain_python_names_the_way_to_load():
    if pcell.db.Library.library_by_name(pcell.LIBRARY, pcell.TECHNOLOGY) is not None:
        pytest.fail("SG13_dev is loaded in plain python3")
    with pytest.raises(pcell.PCellError) as error:
        pcell.place(pcell.new_layout(), "nmos", w="1u")
    check_unloaded(str(error.value))


def test_place_under_klayout_without_klayout_path(klayout):
    environment = klayout_environment()
    del environment["KLAYOUT_PATH"]
    check_unloaded(klayout(UNLOADED, environment=environment)["refused"])
