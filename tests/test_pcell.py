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
    out[key] = {
        "cont": region("Cont").count(),
        "body": body.count(),
        "poly_pieces": (body + region("GatPoly")).merged().count(),
        "body_outside_salblock": (body - region("SalBlock")).area(),
    }


refused("no_pcell", "nosuch")
refused("no_parameter", "nmos", w="1u", wx="1u")
refused("count_float", "nmos", w="1u", ng=2.0)
refused("length_number", "nmos", w=1.0)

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
refused("bends_rhigh", "rhigh", b=4, ps="1u")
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

# an error inside the kit's PCell, with the traps switched off in this script only
traps = pcell.refuse_traps
pcell.refuse_traps = lambda name, params: None
refused("kit_error", "rppd", b=3, ps="0.4u")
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


TRAPS = {
    "kit_error": ["failed part-way through drawing", "NameError"],
    "mos_trap": ["w = '0.295u'", "0.3 um", "10 nm"],
    "mos_trap_fingers": ["w = '0.45u'", "ng = 2", "0.225 um", "0.3 um"],
    "mos_trap_default_w": ["w = '0.15u'", "ng = 4", "0.0375 um", "0.3 um"],
    "rfmos_trap": ["w = '0.71u'", "ng = 2", "0.355 um", "0.36 um"],
    "notch_rppd_low": ["b = 3", "ps = '0.365u'", "0.36 um", "0.67 um"],
    "notch_rppd_high": ["b = 3", "ps = '0.665u'", "0.36 um", "0.67 um"],
    "shrinking_rppd": ["NumberOfSegments = 2", "b = 2"],
    "bends_rppd": ["b = 2", "ps = '0.4u'", "0.4 um"],
    "bends_rhigh": ["b = 4", "ps = '1u'", "0.4 um"],
    "segments_rppd": ["SegmentSpacing = '2u'", "2.54 um"],
    "segments_rppd_touch": ["SegmentSpacing = '1.18u'", "1.18 um"],
    "segments_rppd_left": ["SegmentSpacing = '-2.54u'", "2.54 um"],
    "segments_rsil": ["SegmentSpacing = '0.8u'", "0.8 um"],
    "segments_rhigh": ["SegmentSpacing = '1.5u'", "1.5 um"],
}


@pytest.mark.parametrize("case", sorted(TRAPS))
def test_trap_is_refused_before_drawing(placed, case):
    result = placed[case]
    assert result["refused"] is not None, f"{case} was drawn"
    for words in TRAPS[case]:
        assert words in result["refused"]
    assert result["cells_added"] == 0


@pytest.mark.parametrize("case", ["mos_ten_nm", "mos_at_limit", "rfmos_at_limit"])
def test_mos_just_inside_is_drawn_with_contacts(placed, case):
    assert placed[case]["cont"] > 0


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
