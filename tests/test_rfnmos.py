import pytest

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
    assert pair["record"]["ring"] is True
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
