from zebwire import pcell
from zebwire.geometry import Box, Drawing, snap
from zebwire.primitives.diffpair import diffpair
from zebwire.primitives.guardring import guardring
from zebwire.primitives.mirror import mirror
from zebwire.primitives.passives import cmim_array, rppd_array
from zebwire.primitives.rfnmos import rfnmos
from zebwire.primitives.ringed import RING_CLEARANCE, ringed
from zebwire.primitives.spiral import spiral
from zebwire.tech import Tech


# LONE RFNMOS CELLS, minimum length unless given
LONE = {
    "rfnmos_unit": {"w": 40.0, "finger_width": 5.0, "current_ma": 1.0},
    "rfnmos_wide": {"w": 400.0, "finger_width": 10.0, "current_ma": 4.0},    # one instance at 40 fingers
    "rfnmos_split": {"w": 82.0, "finger_width": 2.0, "current_ma": 1.0, "l": 0.5, "gate_side": "top"},
}


def lone_rfnmos(name):
    def draw(layout, tech=None):
        tech = tech or Tech()
        sizes = {"l": tech.rule("rfnmosHV_minL"), **LONE[name]}
        cell, built = rfnmos(layout, name, nets={"G": "g", "S": "s", "D": "d", "B": "vss"}, tech=tech, **sizes)
        return cell, {"cell": name, "rings": [], "devices": [built["record"]]}
    return draw


# INPUT PAIR
M1 = {"w": 480.0, "l": 0.45, "finger_width": 5.0}
M2 = {"w": 480.0, "l": 0.45, "finger_width": 5.0}
PAIR_CURRENT_MA = 4.0    # strap rating, above the plan's 2.3 to 3.2 mA for M1


def input_pair(layout, tech=None):
    """M1, the LNA's RF input device, with M2 as its cascode on top, inside a substrate ring.

    M1's drain bus is M2's source bus, so the cascode node never leaves Metal3.
    """
    tech = tech or Tech()
    top = layout.create_cell("input_pair")
    draw = Drawing(layout, top, tech)
    lower, m1 = rfnmos(layout, "input_pair_m1", current_ma=PAIR_CURRENT_MA, gate_side="bottom", labels=False,
                       nets={"G": "g1", "S": "s1", "D": "casc", "B": "vss"}, tech=tech, **M1)
    upper, m2 = rfnmos(layout, "input_pair_m2", current_ma=PAIR_CURRENT_MA, gate_side="top", labels=False,
                       nets={"G": "g2", "S": "casc", "D": "d2", "B": "vss"}, tech=tech, **M2)

    # STACK, M2's source bus on M1's drain bus
    dx = 0.0
    dy = snap(m1["ports"]["casc"][1].bottom - m2["ports"]["casc"][1].bottom)
    top.insert(pcell.db.DCellInstArray(lower.cell_index(), pcell.db.DTrans()))
    top.insert(pcell.db.DCellInstArray(upper.cell_index(), pcell.db.DTrans(pcell.db.DVector(dx, dy))))
    moved = {net: (layer, box.moved(dx, dy)) for net, (layer, box) in m2["ports"].items()}
    rows = [m1["rings"], [ring.moved(dx, dy) for ring in m2["rings"]]]

    # GUARD RING
    content = Box.of(top.dbbox())
    outer = guardring(layout, top, content.grown(RING_CLEARANCE), tech=tech)
    width = snap((outer.width - content.width) / 2 - RING_CLEARANCE)
    for row in rows:
        first, last = row[0], row[-1]
        draw.rect("Metal1", Box(outer.left + width, first.bottom, first.left + m1["ring_width"], first.top))
        draw.rect("Metal1", Box(last.right - m1["ring_width"], last.bottom, outer.right - width, last.top))

    # PORTS at the edges: the RF input side west, the output side east
    west = {"g1": m1["ports"]["g1"], "s1": m1["ports"]["s1"]}
    east = {"d2": moved["d2"], "g2": moved["g2"]}
    for net, (layer, box) in west.items():
        draw.pin(layer, Box(outer.left, box.bottom, box.left + 1.0, box.top), net)
        draw.rect(layer, Box(outer.left, box.bottom, box.right, box.top))
    for net, (layer, box) in east.items():
        draw.pin(layer, Box(box.right - 1.0, box.bottom, outer.right, box.top), net)
        draw.rect(layer, Box(box.left, box.bottom, outer.right, box.top))
    draw.pin("Metal1", Box(outer.left, outer.bottom, outer.right, outer.bottom + width), "vss")

    record = {"cell": "input_pair", "rings": ["ptap1"], "devices": [m1["record"], m2["record"]]}
    return top, record


# SPIRALS, each inside a ptap1 ring that taps the substrate under it
SPIRALS = {
    "spiral_ls": {"w": 8.0, "s": 2.1, "d": 160.0, "turns": 3},     # Ls
    "spiral_ld": {"w": 5.0, "s": 2.1, "d": 150.0, "turns": 9},     # Ld
}
SPIRAL_CLEARANCE = 5.0    # um from the IND box to the ring


def spiral_cell(name):
    def draw(layout, tech=None):
        tech = tech or Tech()
        top = layout.create_cell(name)
        drawing = Drawing(layout, top, tech)
        inner, built = spiral(layout, f"{name}_l1", nets={"LA": "la", "LB": "lb", "SUB": "sub"}, tech=tech,
                              **SPIRALS[name])
        top.insert(pcell.db.DCellInstArray(inner.cell_index(), pcell.db.DTrans()))

        # RING
        marker = built["drawn"]["ind"]
        content = marker.grown(SPIRAL_CLEARANCE)
        outer = guardring(layout, top, content, tech=tech)
        width = snap((outer.width - content.width) / 2)

        # PORTS
        # la and lb are labelled on the part of the PCell's pin below the IND box, because the
        # kit's LVS deck takes the metal inside the marker for the device's own.
        for terminal, net in (("LA", "la"), ("LB", "lb")):
            layer, box = built["ports"][terminal]
            drawing.pin(layer, Box(box.left, box.bottom, box.right, marker.bottom), net)
        drawing.pin("Metal1", Box(outer.left, outer.bottom, outer.right, outer.bottom + width), "sub")
        return top, {"cell": name, "rings": [], "devices": [built["record"]]}
    return draw


# MIRRORS AND PAIR, each inside a ptap1 ring
MIRRORS = {
    "mirror_n": {"kind": "nmosHV", "w": 4.0, "l": 2.0, "ratio": (1, 4), "rows": 1, "current_ma": 0.25,
                 "nets": {"in": "in", "out": ["out"], "source": "vss", "body": "vss"}},
    "mirror_p": {"kind": "pmosHV", "w": 4.0, "l": 2.0, "ratio": (1, 1, 2), "rows": 2, "current_ma": 0.4,
                 "nets": {"in": "in", "out": ["out1", "out2"], "source": "vdd", "body": "vdd"}},
}
PAIR = {"w": 4.0, "l": 1.0, "units": 8, "rows": 2, "current_ma": 0.4,
        "nets": {"ga": "ga", "gb": "gb", "da": "da", "db": "db", "source": "s", "body": "vss"}}


def mirror_cell(name):
    def draw(layout, tech=None):
        tech = tech or Tech()
        inner, built = mirror(layout, f"{name}_array", tech=tech, **MIRRORS[name])
        well = MIRRORS[name]["nets"]["body"] if MIRRORS[name]["kind"] == "pmosHV" else None
        return ringed(layout, name, inner, built, well=well, tech=tech)
    return draw


def pair_cell(layout, tech=None):
    tech = tech or Tech()
    inner, built = diffpair(layout, "diffpair_array", tech=tech, **PAIR)
    return ringed(layout, "diffpair", inner, built, tech=tech)


# PASSIVE ARRAYS
RPPD = {"w": 1.0, "l": 5.0, "rows": 2, "tie": "vss", "current_ma": 0.1,
        "resistors": {"RA": {"units": 6, "join": "series", "nets": ["a1", "a2"]},     # 3:1 in units of one size
                      "RB": {"units": 2, "join": "series", "nets": ["b1", "b2"]}}}
CMIM = {"size": 10.0, "rows": 2, "tie": "vss",
        "capacitors": {"CA": {"units": 2, "nets": ["ta", "ba"]},                      # 1:2
                       "CB": {"units": 4, "nets": ["tb", "bb"]}}}


def rppd_cell(layout, tech=None):
    """The resistor array in a ptap1 ring, which also ties the bodies' substrate and the dummies."""
    tech = tech or Tech()
    inner, built = rppd_array(layout, "rppd_array_units", tech=tech, **RPPD)
    return ringed(layout, "rppd_array", inner, built, tech=tech)


def cmim_cell(layout, tech=None):
    """The capacitor array alone: no device of it touches the substrate, so it has no ring."""
    tech = tech or Tech()
    inner, built = cmim_array(layout, "cmim_array_units", tech=tech, **CMIM)
    return ringed(layout, "cmim_array", inner, built, net=None, tech=tech)


CELLS = {
    **{name: lone_rfnmos(name) for name in LONE},
    "input_pair": input_pair,
    **{name: spiral_cell(name) for name in SPIRALS},
    **{name: mirror_cell(name) for name in MIRRORS},
    "diffpair": pair_cell,
    "rppd_array": rppd_cell,
    "cmim_array": cmim_cell,
}
