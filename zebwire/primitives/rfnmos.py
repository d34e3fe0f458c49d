import math

from zebwire import pcell
from zebwire.geometry import Box, Drawing, boxes, lengths, region, snap
from zebwire.tech import Tech

PCELL = "rfnmosHV"
MODEL = "sg13_hv_nmos"

BAR_MIN = 1.0      # source and drain bars where the stripe has room, and every bus
GATE_BUS = 0.5


class StrapError(ValueError):
    """A strap that cannot carry the current asked of it."""


def capacity(tech, layer, width):
    """mA that a wire of width um may carry on average, from the tech LEF."""
    return tech.current_density(layer) * width


def strap_width(tech, layer, current_ma, net, available=None, least=BAR_MIN):
    """The width of a strap that carries current_ma, or StrapError naming net."""
    width = max(least, snap(current_ma / tech.current_density(layer), up=True))
    if available is not None and width > available + 1e-9:
        raise StrapError(
            f"net {net}: {current_ma:g} mA needs {width:g} um of {layer}, "
            f"only {available:g} um fits"
        )
    return width


def check_strap(tech, layer, width, current_ma, net):
    if capacity(tech, layer, width) < current_ma - 1e-12:
        raise StrapError(
            f"net {net}: {current_ma:g} mA on {width:g} um of {layer}, "
            f"which carries {capacity(tech, layer, width):g} mA"
        )


def split(fingers, most):
    """Fingers over the fewest instances, as even as they go."""
    count = math.ceil(fingers / most)
    base, extra = divmod(fingers, count)
    return [base + 1 if i < extra else base for i in range(count)]


def rfnmos(layout, name, w, l, finger_width, current_ma, nets=None, gate_side="bottom",
           labels=True, tech=None):
    """An rfnmosHV of total width w (um), strapped for a DC drain current (mA).

    Returns the cell and a dict of its device record, port boxes and tie rings. Nets name the
    pins G, S, D and B (the PCell's tie ring).
    """
    tech = tech or Tech()
    lengths(name, w=w, l=l, finger_width=finger_width)
    nets = {"G": "G", "S": "S", "D": "D", "B": "B", **(nets or {})}
    if gate_side not in ("bottom", "top"):
        raise ValueError(f"{name}: gate_side '{gate_side}' is neither bottom nor top")

    # DEVICE LIMITS
    least_finger = tech.rule(f"{PCELL}_minW")
    most_finger = tech.rule(f"{PCELL}_maxW")
    least_length = tech.rule(f"{PCELL}_minL")
    most_length = tech.rule(f"{PCELL}_maxL")
    most_fingers = int(tech.rule(f"{PCELL}_maxNG"))
    if not least_finger <= finger_width <= most_finger:
        raise ValueError(f"{name}: finger width {finger_width:g} um outside {least_finger:g} to {most_finger:g} um")
    if not least_length <= l <= most_length:
        raise ValueError(f"{name}: l {l:g} um outside {least_length:g} to {most_length:g} um")
    fingers = w / finger_width
    if not math.isfinite(fingers) or abs(fingers - round(fingers)) > 1e-6 or round(fingers) < 1:
        raise ValueError(f"{name}: w {w:g} um is no whole number of {finger_width:g} um fingers")
    fingers = round(fingers)
    if not math.isfinite(current_ma):
        raise ValueError(f"{name}: current {current_ma} mA is not a number")
    if current_ma < 0:
        raise ValueError(f"{name}: current {current_ma:g} mA is negative")

    cell = layout.create_cell(name)
    draw = Drawing(layout, cell, tech)
    space = tech.rule("Mn_f")           # wide-metal space, kept between every strap and bus
    gate_strap = tech.rule("Mn_a")      # narrowest Metal2, to clear the stripes beside the gate column
    side_enclosure = tech.rule("Vn_c")
    end_enclosure = tech.rule("Vn_c1")
    narrowest = snap(tech.rule("Vn_a") + 2 * end_enclosure, up=True)    # one Via2 cut and its ends
    counts = split(fingers, most_fingers)

    # INSTANCES, abutted on their thick-oxide boxes
    placed = []
    x = 0.0
    for ng in counts:
        variant = pcell.place(layout, PCELL, w=pcell.length(finger_width * ng), l=pcell.length(l), ng=ng)
        shape = device_shape(layout, variant, tech)
        cell.insert(pcell.db.DCellInstArray(variant.cell_index(), pcell.db.DTrans(pcell.db.DVector(x, 0))))
        placed.append({"ng": ng, "x": x, "shape": shape.moved(x)})
        x = snap(x + shape.outline.width)

    # STRIPES AND BARS
    drain_mouths, source_mouths = [], []
    height = max(item["shape"].outline.top for item in placed)
    source_bus_width = strap_width(tech, "Metal3", current_ma, nets["S"])
    drain_bus_width = strap_width(tech, "Metal3", current_ma, nets["D"])
    source_bus = (-space - source_bus_width, -space)
    drain_bus = (height + space, height + space + drain_bus_width)
    if gate_side == "bottom":
        gate_bus = (source_bus[0] - space - GATE_BUS, source_bus[0] - space)
    else:
        gate_bus = (drain_bus[1] + space, drain_bus[1] + space + GATE_BUS)

    gate_straps = []
    for item in placed:
        shape = item["shape"]
        share = current_ma * item["ng"] / fingers
        finger_current = share / item["ng"]
        stripe_width = shape.stripes[0].height
        room = snap((shape.stripes[0].width - space) / 2)
        if room < narrowest:
            raise StrapError(
                f"net {nets['S']} and {nets['D']}: stripes of {shape.stripes[0].width:g} um leave no room "
                f"for a source bar and a drain bar of {narrowest:g} um each"
            )
        least = max(narrowest, min(BAR_MIN, room))
        source_bar = strap_width(tech, "Metal3", share, nets["S"], available=room, least=least)
        drain_bar = strap_width(tech, "Metal3", share, nets["D"], available=room, least=least)
        left, right = shape.stripes[0].left, shape.stripes[0].right
        bars = {
            "S": Box(left, source_bus[0], snap(left + source_bar), shape.stripes[-1].top),
            "D": Box(snap(right - drain_bar), shape.stripes[0].bottom, right, drain_bus[1]),
        }
        for bar in bars.values():
            draw.rect("Metal3", bar)
        for index, stripe in enumerate(shape.stripes):
            role = "S" if index % 2 == 0 else "D"
            edge = index == 0 or index == len(shape.stripes) - 1
            current = finger_current * (1 if edge else 2)
            check_strap(tech, "Metal2", stripe_width, current, nets[role])
            bar = bars[role]
            room_box = Box(max(bar.left, stripe.left) + end_enclosure, stripe.bottom + side_enclosure,
                           min(bar.right, stripe.right) - end_enclosure, stripe.top - side_enclosure)
            cuts = draw.vias("Via2", room_box)
            if cuts * tech.current_density("Via2") < current - 1e-12:
                raise StrapError(f"net {nets[role]}: {cuts} Via2 cuts carry under {current:g} mA")
        source_mouths.append(bars["S"])
        drain_mouths.append(bars["D"])

        # gate straps on both ends, Metal2 over the PCell's gate columns
        for column in shape.gate_columns:
            middle = (column.left + column.right) / 2
            strap_box = Box(snap(middle - gate_strap / 2), column.bottom, snap(middle + gate_strap / 2), column.top)
            draw.vias("Via1", Box(column.left, column.bottom + end_enclosure, column.right, column.top - end_enclosure))
            if gate_side == "bottom":
                strap = Box(strap_box.left, gate_bus[1], strap_box.right, strap_box.top)
            else:
                strap = Box(strap_box.left, strap_box.bottom, strap_box.right, gate_bus[0])
            draw.rect("Metal2", strap)
            gate_straps.append(strap)

    # BUSES
    source_box = Box(min(b.left for b in source_mouths), source_bus[0], max(b.right for b in source_mouths), source_bus[1])
    drain_box = Box(min(b.left for b in drain_mouths), drain_bus[0], max(b.right for b in drain_mouths), drain_bus[1])
    gate_box = Box(min(s.left for s in gate_straps), gate_bus[0], max(s.right for s in gate_straps), gate_bus[1])
    draw.rect("Metal3", source_box)
    draw.rect("Metal3", drain_box)
    draw.rect("Metal2", gate_box)

    # TIE RINGS, bridged between neighbours
    rings = [item["shape"].ring for item in placed]
    side = placed[0]["shape"].ring_width
    for lower, upper in zip(rings, rings[1:]):
        draw.rect("Metal1", Box(lower.right - side, max(lower.bottom, upper.bottom),
                                upper.left + side, min(lower.top, upper.top)))

    ports = {
        nets["G"]: ("Metal2", gate_box),
        nets["S"]: ("Metal3", source_box),
        nets["D"]: ("Metal3", drain_box),
        nets["B"]: ("Metal1", Box(rings[0].left, rings[0].bottom, rings[-1].right, rings[0].bottom + side)),
    }
    if labels:
        for net, (layer, box) in ports.items():
            draw.pin(layer, box, net)

    record = {
        "name": name,
        "pcell": PCELL,
        "model": MODEL,
        "w": w,
        "l": l,
        "ng": fingers,
        "current_ma": current_ma,
        "nets": nets,
        "instances": [
            {"w": round(finger_width * item["ng"], 6), "l": l, "ng": item["ng"], "x": item["x"], "y": 0.0}
            for item in placed
        ],
    }
    return cell, {"record": record, "ports": ports, "rings": rings, "ring_width": side}


class DeviceShape:
    """Where the PCell put its stripes, gate columns and tie ring, in the variant's own microns."""

    def __init__(self, outline, stripes, gate_columns, ring, ring_width):
        self.outline = outline
        self.stripes = stripes
        self.gate_columns = gate_columns
        self.ring = ring
        self.ring_width = ring_width

    def moved(self, dx):
        return DeviceShape(
            self.outline.moved(dx, 0),
            [box.moved(dx, 0) for box in self.stripes],
            [box.moved(dx, 0) for box in self.gate_columns],
            self.ring.moved(dx, 0),
            self.ring_width,
        )


def device_shape(layout, variant, tech):
    outline = Box.of(variant.dbbox())
    stripes = boxes(layout, variant, tech, "Metal2")
    poly = boxes(layout, variant, tech, "GatPoly", merged=False)
    rings = [polygon for polygon in region(layout, variant, tech, "Activ").merged().each() if polygon.holes() == 1]
    if not stripes:
        raise pcell.PCellError(f"{variant.name}: the PCell has no Metal2 stripes")

    # The gate columns are told from the gates by lying beside the stripes, because a gate
    # longer than its finger is wide is also taller than it is wide.
    columns = sorted((box for box in poly if box.right <= stripes[0].left or box.left >= stripes[0].right),
                     key=lambda box: box.left)
    if len(rings) != 1 or len(columns) != 2:
        raise pcell.PCellError(f"{variant.name}: the PCell's stripes, gate columns or tie ring are not where expected")
    ring = Box.of(rings[0].bbox().to_dtype(layout.dbu))
    hole = pcell.db.Polygon(list(rings[0].each_point_hole(0))).bbox().to_dtype(layout.dbu)
    return DeviceShape(outline, stripes, columns, ring, snap(hole.bottom - ring.bottom))
