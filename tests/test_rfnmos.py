import pytest

from conftest import copy_kit, run_klayout
from zebwire import tech as kit_files
from zebwire.primitives.rfnmos import StrapError, check_strap, split, strap_width
from zebwire.tech import Tech


@pytest.fixture(scope="module")
def tech():
    return Tech()


# STRAP SIZING
def test_strap_width_just_inside_and_just_past_the_density(tech):
    density = tech.current_density("Metal3")
    assert strap_width(tech, "Metal3", 2.0 * density, "d", available=2.0) == pytest.approx(2.0)
    with pytest.raises(StrapError, match="net d: .* only 2 um fits"):
        strap_width(tech, "Metal3", 2.0 * density + 0.011, "d", available=2.0)


def test_strap_width_follows_the_current(tech):
    density = tech.current_density("Metal3")
    assert strap_width(tech, "Metal3", 3.0 * density, "s", least=0.5) == pytest.approx(3.0)
    assert strap_width(tech, "Metal3", 0.1, "s", least=0.5) == pytest.approx(0.5)


def test_check_strap_on_a_stripe(tech):
    density = tech.current_density("Metal2")
    check_strap(tech, "Metal2", 0.2, 0.2 * density, "s1")
    with pytest.raises(StrapError, match="net s1"):
        check_strap(tech, "Metal2", 0.2, 0.2 * density + 1e-6, "s1")


def test_split_over_instances():
    assert split(96, 40) == [32, 32, 32]
    assert split(40, 40) == [40]
    assert split(41, 40) == [21, 20]
    assert split(8, 40) == [8]


# DRAWN DEVICES
RECORD_AGAINST_DRAWING = """
import json
from zebwire import pcell
from zebwire.cells import CELLS
from zebwire.geometry import region
from zebwire.tech import Tech

tech = Tech()
found = {}
for name in ("rfnmos_unit", "rfnmos_split", "input_pair"):
    layout = pcell.new_layout()
    cell, record = CELLS[name](layout)
    channels = (region(layout, cell, tech, "Activ") & region(layout, cell, tech, "GatPoly")).merged()
    shapes = sorted({(round(p.bbox().width() * layout.dbu, 4), round(p.bbox().height() * layout.dbu, 4))
                     for p in channels.each()})
    found[name] = {"record": record, "channels": channels.count(), "shapes": shapes}
print(json.dumps(found))
"""


def test_record_against_the_drawn_fingers(klayout):
    found = klayout(RECORD_AGAINST_DRAWING)
    unit = found["rfnmos_unit"]
    device = unit["record"]["devices"][0]
    assert (device["w"], device["l"], device["ng"]) == (40.0, 0.45, 8)
    assert [(i["w"], i["ng"]) for i in device["instances"]] == [(40.0, 8)]
    assert unit["channels"] == 8
    assert unit["shapes"] == [[5.0, 0.45]]

    split_cell = found["rfnmos_split"]
    device = split_cell["record"]["devices"][0]
    assert [(i["w"], i["ng"]) for i in device["instances"]] == [(42.0, 21), (40.0, 20)]
    assert split_cell["channels"] == 41
    assert split_cell["shapes"] == [[2.0, 0.5]]

    pair = found["input_pair"]
    assert pair["record"]["rings"] == ["ptap1"]
    fingers = 0
    for device in pair["record"]["devices"]:
        assert sum(i["ng"] for i in device["instances"]) == device["ng"]
        assert sum(i["w"] for i in device["instances"]) == pytest.approx(device["w"])
        assert all(i["ng"] <= 40 for i in device["instances"])
        fingers += device["ng"]
    assert pair["channels"] == fingers == 192
    assert pair["shapes"] == [[5.0, 0.45]]


CURRENT_PAST_THE_STRAPS = """
import json
from zebwire import pcell
from zebwire.primitives.rfnmos import StrapError, rfnmos

found = {}
cases = {
    "stripe_inside": dict(w=40.0, finger_width=5.0, current_ma=1.6),
    "stripe_past": dict(w=40.0, finger_width=5.0, current_ma=1.61),
    "bar_inside": dict(w=200.0, finger_width=5.0, current_ma=4.3),
    "bar_past": dict(w=200.0, finger_width=5.0, current_ma=4.31),
    "no_room": dict(w=7.2, finger_width=0.36, current_ma=0.1),
}
for case, sizes in cases.items():
    layout = pcell.new_layout()
    try:
        rfnmos(layout, case, l=0.45, nets={"S": "src", "D": "drn"}, **sizes)
        found[case] = "drawn"
    except StrapError as error:
        found[case] = str(error)
print(json.dumps(found))
"""


def test_current_just_inside_and_just_past_what_the_straps_carry(klayout):
    found = klayout(CURRENT_PAST_THE_STRAPS)
    assert found["stripe_inside"] == "drawn"
    assert found["stripe_past"].startswith("net ")
    assert "Metal2" in found["stripe_past"]
    assert found["bar_inside"] == "drawn"
    assert found["bar_past"].startswith("net src:") and "Metal3" in found["bar_past"]
    assert found["no_room"].startswith("net src and drn: stripes of")


# DEVICE LIMITS
WEAK_VIA2 = 0.1   # mA per cut, under the 0.4 mA that the 0.2 um Metal2 stripe carries


@pytest.fixture(scope="module")
def weak_via_kit(tmp_path_factory):
    """A copy of the four kit files whose LEF rates a Via2 cut at WEAK_VIA2."""
    root = copy_kit(tmp_path_factory.mktemp("kit"))
    lef = root / kit_files.FILES["lef"]
    lines = lef.read_text().splitlines(keepends=True)
    start = lines.index("LAYER Via2\n")
    end = lines.index("END Via2\n", start)
    rated = [n for n in range(start, end) if lines[n].split()[:1] == ["DCCURRENTDENSITY"]]
    assert len(rated) == 1, "the kit LEF has no single DCCURRENTDENSITY line for Via2"
    lines[rated[0]] = f"  DCCURRENTDENSITY AVERAGE {WEAK_VIA2} ;\n"
    lef.write_text("".join(lines))
    return root


LIMITS = """
import json
from zebwire import pcell
from zebwire.geometry import GRID, region
from zebwire.primitives.rfnmos import rfnmos
from zebwire.tech import Tech

kit = Tech()
weak = Tech(root=WEAK_ROOT)
least_finger, most_finger = kit.rule("rfnmosHV_minW"), kit.rule("rfnmosHV_maxW")
least_length, most_length = kit.rule("rfnmosHV_minL"), kit.rule("rfnmosHV_maxL")
found = {}


def attempt(case, w=5.0, finger_width=5.0, l=least_length, current_ma=0.1, **options):
    layout = pcell.new_layout()
    try:
        cell, _ = rfnmos(layout, case, w=w, l=l, finger_width=finger_width, current_ma=current_ma,
                         nets={"S": "src", "D": "drn"}, **options)
        found[case] = "drawn"
        return layout, cell
    except Exception as error:
        found[case] = f"{type(error).__name__}: {error}"


# finger width
attempt("finger_under", w=least_finger - GRID, finger_width=least_finger - GRID)
attempt("finger_least", w=least_finger, finger_width=least_finger)
attempt("finger_most", w=most_finger, finger_width=most_finger)
attempt("finger_over", w=most_finger + GRID, finger_width=most_finger + GRID)

# length
attempt("length_under", l=least_length - GRID)
attempt("length_least", l=least_length)
attempt("length_most", l=most_length)
attempt("length_over", l=most_length + GRID)

# whole number of fingers
attempt("fingers_whole", w=10.0)
attempt("fingers_over", w=10.0 + GRID)
attempt("fingers_under", w=10.0 - GRID)
attempt("fingers_none", w=0.0)
attempt("fingers_garbled", w=float("nan"))

# current
attempt("current_negative", current_ma=-0.001)
attempt("current_zero", current_ma=0.0)
attempt("current_garbled", current_ma=float("nan"))

# room on the stripe for a source bar and a drain bar
attempt("room_past", w=1.27, finger_width=1.27)
attempt("room_inside", w=1.28, finger_width=1.28)

attempt("gate_side_garbled", gate_side="left")

# Via2 cuts under a kit whose cuts carry less than the stripe. One finger has two stripes,
# both at the ends, so each stripe carries the whole current.
drawing = attempt("via_zero", current_ma=0.0, tech=weak)
if drawing:
    cuts = region(*drawing, weak, "Via2").count() / 2
    found["via_cuts_per_stripe"] = cuts
    found["weak_density"] = weak.current_density("Via2")
    attempt("via_inside", current_ma=cuts * weak.current_density("Via2"), tech=weak)
    attempt("via_past", current_ma=cuts * weak.current_density("Via2") + 0.001, tech=weak)

print(json.dumps(found))
"""


@pytest.fixture(scope="module")
def limits(tmp_path_factory, weak_via_kit):
    code = LIMITS.replace("WEAK_ROOT", repr(str(weak_via_kit)))
    return run_klayout(code, tmp_path_factory.mktemp("limits"))


@pytest.mark.parametrize(
    "case, refusal, words",
    [
        ("finger_under", "ValueError", ["finger_under: finger width", "outside"]),
        ("finger_least", "PCellError", ["the RF PCells draw a finger under"]),   # past rfnmos(), into the RF trap
        ("finger_most", None, []),
        ("finger_over", "ValueError", ["finger_over: finger width", "outside"]),
        ("length_under", "ValueError", ["length_under: l ", "outside"]),
        ("length_least", None, []),
        ("length_most", None, []),
        ("length_over", "ValueError", ["length_over: l ", "outside"]),
        ("fingers_whole", None, []),
        ("fingers_over", "ValueError", ["w 10.005 um is no whole number of 5 um fingers"]),
        ("fingers_under", "ValueError", ["w 9.995 um is no whole number of 5 um fingers"]),
        ("fingers_none", "ValueError", ["w 0 um is no whole number"]),
        ("fingers_garbled", "LengthError", ["w = nan is not a length in um"]),
        ("current_negative", "ValueError", ["current -0.001 mA is negative"]),
        ("current_zero", None, []),
        ("current_garbled", "ValueError", ["current nan mA is not a number"]),
        ("room_past", "StrapError", ["net src and drn: stripes of", "leave no room"]),
        ("room_inside", None, []),
        ("gate_side_garbled", "ValueError", ["gate_side 'left' is neither bottom nor top"]),
        ("via_zero", None, []),
        ("via_inside", None, []),
        ("via_past", "StrapError", ["net src:", "Via2 cuts carry under"]),
    ],
)
def test_limit_just_inside_and_just_past(limits, case, refusal, words):
    if refusal is None:
        assert limits[case] == "drawn"
    else:
        assert limits[case].startswith(f"{refusal}: ")
        for word in words:
            assert word in limits[case]


def test_the_weak_via_kit_is_read(limits):
    assert limits["weak_density"] == pytest.approx(WEAK_VIA2)
    assert limits["via_cuts_per_stripe"] >= 1
    assert limits["via_cuts_per_stripe"] == int(limits["via_cuts_per_stripe"])
