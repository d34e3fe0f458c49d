import math

from zebwire import pcell
from zebwire.geometry import Box, Drawing, boxes, lengths, snap
from zebwire.primitives.rfnmos import StrapError, check_strap, strap_width
from zebwire.tech import Tech

KINDS = {"nmosHV": "sg13_hv_nmos", "pmosHV": "sg13_hv_pmos"}
SIDES = ("west", "east")
DUMMY = "DUMMY"        # the device of every row's end units

UNIT_GAP = 0.6         # um of Activ space between neighbouring units
TRACK = 0.3            # Metal2 gate and drain tracks
TRACK_PITCH = 0.6
FIRST_DRAIN = 0.6      # um from the Activ's bottom down to the first drain track's centre
GATE_GAP = 0.1         # um from the gate contacts' poly up to the first gate track
RAIL_SPACE = 0.25      # um of Metal1 from the drain stubs down to the rail, over M1.e's 0.22
COLUMN_GAP = 0.6       # from the row's end to the first Metal3 column, and between columns
RAIL_TIE = 1.0         # an ntap1 rail is at least 1 um tall, or its nBuLay fails NBL.a
RAIL_LEAST = 0.6       # um, an nmosHV rail
ROW_GAP = 0.4          # Metal1 of a row's gate pads to the next row's rail


class ArrayError(ValueError):
    """A unit array that cannot be drawn as asked."""


class UnitShape:
    """Where the PCell put one unit's Activ, gate, stripes and outline, in the variant's microns."""

    def __init__(self, layout, variant, tech, kind):
        self.outline = Box.of(variant.dbbox())
        actives = boxes(layout, variant, tech, "Activ")
        gates = boxes(layout, variant, tech, "GatPoly")
        stripes = sorted(boxes(layout, variant, tech, "Metal1"), key=lambda box: box.left)
        if len(actives) != 1 or len(gates) != 1 or len(stripes) != 2:
            raise pcell.PCellError(f"{variant.name}: not one Activ, one gate and two Metal1 stripes as expected")
        self.active, self.gate = actives[0], gates[0]
        self.source, self.drain = stripes
        self.implant = None
        if kind == "pmosHV":
            implants = boxes(layout, variant, tech, "pSD")
            if len(implants) != 1:
                raise pcell.PCellError(f"{variant.name}: a pmosHV without one pSD box")
            self.implant = implants[0]


def unit_array(layout, name, kind, w, l, grid, devices, source, body, gate_nets, drain_nets, exits,
               current_ma, tech=None):
    """Unit devices of one PCell size placed on a grid of rows, with their gates, drains and
    sources routed to columns at the array's sides.

    grid lists each row's device names from west to east, and devices maps each name to its gate
    and drain nets. Every row gets a dummy unit at each end, whose gate and drain join the source
    rail. gate_nets
    and drain_nets give the order of the Metal2 tracks from the active outwards (the order turns
    over on every other row), exits the side of each net's Metal3 column. Returns the cell and a
    dict of its record, ports and rails.
    """
    tech = tech or Tech()
    lengths(name, w=w, l=l)
    if kind not in KINDS:
        raise ArrayError(f"{name}: unit kind {kind} is neither nmosHV nor pmosHV")
    if kind == "pmosHV" and body != source:
        raise ArrayError(f"{name}: body {body} is not the source {source}, which the ntap1 rails tie the NWell to")
    shortest, longest = tech.rule(f"{kind}_minL"), tech.rule(f"{kind}_maxL")
    if not shortest - 1e-9 <= l <= longest + 1e-9:
        raise ArrayError(f"{name}: unit l {l:g} um outside {shortest:g} to {longest:g} um")
    widths = (tech.rule(f"{kind}_minW"), tech.rule(f"{kind}_maxW"))
    if not widths[0] - 1e-9 <= w <= widths[1] + 1e-9:
        raise ArrayError(f"{name}: unit w {w:g} um outside {widths[0]:g} to {widths[1]:g} um")
    if isinstance(current_ma, bool) or not isinstance(current_ma, (int, float)) or not math.isfinite(current_ma):
        raise ArrayError(f"{name}: current {current_ma!r} mA is not a number")
    if current_ma < 0:
        raise ArrayError(f"{name}: current {current_ma:g} mA is negative")
    if not grid or any(not row for row in grid) or len({len(row) for row in grid}) != 1:
        raise ArrayError(f"{name}: the grid must hold rows of equal, non-zero length")
    if DUMMY in devices:
        raise ArrayError(f"{name}: the device name {DUMMY} is kept for the end units")
    for row in grid:
        for unit in row:
            if unit not in devices:
                raise ArrayError(f"{name}: the grid names device {unit}, which is not given")
    for device, spec in devices.items():
        if spec["G"] not in gate_nets or spec["D"] not in drain_nets:
            raise ArrayError(f"{name}: device {device}'s gate or drain net has no track")
    active_units = [unit_name for row in grid for unit_name in row]
    grid = [[DUMMY] + list(row) + [DUMMY] for row in grid]
    devices = {**{device: {**spec, "dummy": False} for device, spec in devices.items()},
               DUMMY: {"G": source, "D": source, "dummy": True}}
    for net in set(gate_nets) | set(drain_nets):
        if exits.get(net) not in SIDES:
            raise ArrayError(f"{name}: net {net} has no exit side (west or east)")

    cell = layout.create_cell(name)
    draw = Drawing(layout, cell, tech)
    variant = pcell.place(layout, kind, w=pcell.length(w), l=pcell.length(l), ng=1)
    unit = UnitShape(layout, variant, tech, kind)

    # CONTACT AND VIA SIZES
    contact, contact_space = tech.rule("Cnt_a"), tech.rule("Cnt_b")
    contact_to_active = tech.rule("Cnt_e")
    poly_over_contact = tech.rule("Cnt_d")
    metal1_end = tech.rule("M1_c1")
    via = tech.rule("V1_a")
    via_end = tech.rule("V1_c1")
    pad = snap(via + 2 * tech.rule("V1_c"), up=True)

    # ROW GEOMETRY, in each row's own frame with the Activ's bottom at y = 0
    active = unit.active.moved(-unit.active.left, -unit.active.bottom)
    gate = unit.gate.moved(-unit.active.left, -unit.active.bottom)
    stripes = {"S": unit.source.moved(-unit.active.left, -unit.active.bottom),
               "D": unit.drain.moved(-unit.active.left, -unit.active.bottom)}
    pitch = snap(active.width + UNIT_GAP)
    contact_low = snap(active.top + contact_to_active)
    poly_top = snap(contact_low + contact + poly_over_contact)
    gate_tracks = [snap(poly_top + GATE_GAP + TRACK / 2 + index * TRACK_PITCH) for index in range(len(gate_nets))]
    drain_tracks = [-snap(FIRST_DRAIN + index * TRACK_PITCH) for index in range(len(drain_nets))]
    rail_top = snap(min(drain_tracks) - via / 2 - via_end - RAIL_SPACE)
    rail_height = strap_width(tech, "Metal1", current_ma, source, least=RAIL_TIE if kind == "pmosHV" else RAIL_LEAST)
    rail_bottom = snap(rail_top - rail_height)
    pad_top = snap(max(gate_tracks, default=poly_top) + via / 2 + via_end)
    row_pitch = snap(pad_top + ROW_GAP - rail_bottom)
    columns = len(grid[0])
    row_length = snap((columns - 1) * pitch + active.width)

    # SIDE COLUMNS
    column_width = strap_width(tech, "Metal3", current_ma, source, least=0.5)
    offsets = {side: [] for side in SIDES}
    for net in dict.fromkeys(list(gate_nets) + list(drain_nets)):
        offsets[exits[net]].append(net)
    column_at = {}
    for side in SIDES:
        for index, net in enumerate(offsets[side]):
            near = snap(COLUMN_GAP + index * (column_width + COLUMN_GAP))
            if side == "west":
                column_at[net] = (snap(-near - column_width), snap(-near))
            else:
                column_at[net] = (snap(row_length + near), snap(row_length + near + column_width))
    reach = snap(COLUMN_GAP + max(len(offsets[side]) for side in SIDES) * (column_width + COLUMN_GAP))
    source_width = strap_width(tech, "Metal2", current_ma, source, least=0.5)
    source_columns = [(snap(-reach - source_width), snap(-reach)),
                      (snap(row_length + reach), snap(row_length + reach + source_width))]

    # CURRENT SHARES, in proportion to each device's units
    net_current = {}
    for unit_name in active_units:
        net = devices[unit_name]["D"]
        net_current[net] = net_current.get(net, 0.0) + current_ma / len(active_units)
    per_unit = current_ma / len(active_units)
    try:
        check_strap(tech, "Metal1", stripes["S"].width, per_unit, source)
    except StrapError as error:
        count = f"{len(active_units)} unit" if len(active_units) == 1 else f"{len(active_units)} units"
        raise StrapError(f"{error}, one unit's share of {current_ma:g} mA over {count}") from None
    for net, share in net_current.items():
        check_strap(tech, "Metal2", TRACK, share, net)
        if share > tech.current_density("Via2") + 1e-12:
            raise StrapError(f"net {net}: {share:g} mA through one Via2 cut, which carries {tech.current_density('Via2'):g} mA")

    # UNITS AND THEIR OWN METAL
    units = {device: [] for device in devices}
    for row_index, row in enumerate(grid):
        y0 = row_index * row_pitch
        order_gates = list(gate_nets) if row_index % 2 == 0 else list(reversed(gate_nets))
        order_drains = list(drain_nets) if row_index % 2 == 0 else list(reversed(drain_nets))
        gate_y = {net: y0 + gate_tracks[index] for index, net in enumerate(order_gates)}
        drain_y = {net: y0 + drain_tracks[index] for index, net in enumerate(order_drains)}
        for column_index, device in enumerate(row):
            x0 = snap(column_index * pitch)
            spec = devices[device]
            place_at = pcell.db.DVector(x0 - unit.active.left, y0 - unit.active.bottom)
            cell.insert(pcell.db.DCellInstArray(variant.cell_index(), pcell.db.DTrans(place_at)))
            here = {key: box.moved(x0, y0) for key, box in stripes.items()}
            poly = gate.moved(x0, y0)
            units[device].append({"row": row_index, "column": column_index,
                                  "centre": [round((poly.left + poly.right) / 2, 6), round(y0 + active.height / 2, 6)]})

            # source down to the rail
            source_stripe = here["S"]
            draw.rect("Metal1", Box(source_stripe.left, y0 + rail_bottom, source_stripe.right, source_stripe.top))
            if spec["dummy"]:
                _dummy_ties(draw, tech, poly, here, y0, rail_bottom, contact, contact_space, contact_to_active,
                            poly_over_contact, metal1_end)
                continue

            # drain down across every drain track
            middle = (here["D"].left + here["D"].right) / 2
            low = min(drain_y.values())
            draw.rect("Metal1", Box(snap(middle - pad / 2), snap(low - via / 2 - via_end),
                                    snap(middle + pad / 2), snap(here["D"].bottom + active.height / 2)))
            _cut(draw, "Via1", middle, drain_y[spec["D"]], via)

            # gate contacts, and Metal1 up across every gate track
            draw.rect("GatPoly", Box(poly.left, poly.top - 0.01, poly.right, y0 + poly_top))
            row_box = Box(poly.left + poly_over_contact, y0 + contact_low, poly.right - poly_over_contact,
                          y0 + contact_low + contact)
            draw_contacts(draw, row_box, contact, contact_space)
            gate_pad = Box(row_box.left, snap(row_box.bottom - metal1_end), row_box.right, y0 + pad_top)
            draw.rect("Metal1", gate_pad)
            _cut(draw, "Via1", (poly.left + poly.right) / 2, gate_y[spec["G"]], via)

        # TRACKS, each over the whole row and on to its column
        for net, y in list(gate_y.items()) + list(drain_y.items()):
            if not any(devices[device][key] == net for device in row if not devices[device]["dummy"]
                       for key in ("G", "D")):
                continue
            left, right = column_at[net]
            track = Box(min(0.0, left), snap(y - TRACK / 2), max(row_length, right), snap(y + TRACK / 2))
            draw.rect("Metal2", track)
            _cut(draw, "Via2", (left + right) / 2, y, tech.rule("Vn_a"))

        # RAIL, joined to both source columns
        rail = Box(source_columns[0][0], y0 + rail_bottom, source_columns[1][1], y0 + rail_top)
        if kind == "pmosHV":
            tie = pcell.place(layout, "ntap1", w=pcell.length(rail.width), l=pcell.length(rail.height))
            cell.insert(pcell.db.DCellInstArray(tie.cell_index(), pcell.db.DTrans(pcell.db.DVector(rail.left, rail.bottom))))
        draw.rect("Metal1", rail)
        for left, right in source_columns:
            draw.vias("Via1", Box(left, rail.bottom, right, rail.top).grown(-via_end))

        # THICK OXIDE AND pSD over the row, since the units' own boxes lie closer than TGO.e and pSD.b
        for layer, box in (("ThickGateOx", unit.outline), ("pSD", unit.implant)):
            if box is None:
                continue
            box = box.moved(-unit.active.left, -unit.active.bottom)
            draw.rect(layer, Box(box.left, y0 + box.bottom, snap((columns - 1) * pitch) + box.right, y0 + box.top))

    # COLUMNS
    bottom = rail_bottom
    top = snap((len(grid) - 1) * row_pitch + pad_top)
    ports = {}
    for net, (left, right) in column_at.items():
        ports[net] = ("Metal3", draw.rect("Metal3", Box(left, bottom, right, top)))
    sides = [draw.rect("Metal2", Box(left, bottom, right, top)) for left, right in source_columns]
    ports[source] = ("Metal2", sides[0])
    for box in sides:
        check_strap(tech, "Metal2", box.width, current_ma, source)

    # WELL
    if kind == "pmosHV":
        enclosure = tech.rule("NW_c1")
        well = Box(source_columns[0][0] - tech.rule("NW_e"), bottom - tech.rule("NW_e"),
                   source_columns[1][1] + tech.rule("NW_e"), top + enclosure)
        draw.rect("NWell", well)

    record_devices = []
    for device, placed in units.items():
        spec = devices[device]
        nets = {"D": source if spec["dummy"] else spec["D"], "G": source if spec["dummy"] else spec["G"],
                "S": source, "B": body}
        record_devices.append({
            "name": device, "pcell": kind, "model": KINDS[kind], "w": w, "l": l, "units": len(placed),
            "dummy": spec["dummy"], "nets": nets,
            "instances": [{"w": w, "l": l, "ng": 1, **item} for item in placed],
        })
    array_box = Box.of(cell.dbbox())
    array = {
        "name": name, "rows": len(grid), "columns": columns,
        "pitch": [pitch, row_pitch],
        "box": [round(value, 6) for value in (array_box.left, array_box.bottom, array_box.right, array_box.top)],
        "devices": [device for device in devices if not devices[device]["dummy"]],
        "dummies": [device for device in devices if devices[device]["dummy"]],
    }
    rails = [Box(source_columns[0][0], index * row_pitch + rail_bottom, source_columns[1][1],
                 index * row_pitch + rail_top) for index in range(len(grid))]
    return cell, {"devices": record_devices, "array": array, "ports": ports, "rails": rails}


def _cut(draw, layer, x, y, size):
    draw.rect(layer, Box(snap(x - size / 2), snap(y - size / 2), snap(x - size / 2) + size, snap(y - size / 2) + size))


def draw_contacts(draw, box, size, space):
    """A row of Cont squares centred in box, as many as fit."""
    count = max(1, int((box.width + space + 1e-9) // (size + space)))
    used = count * size + (count - 1) * space
    x0 = snap(box.left + (box.width - used) / 2)
    for index in range(count):
        x = snap(x0 + index * (size + space))
        draw.rect("Cont", Box(x, box.bottom, x + size, box.bottom + size))


def _dummy_ties(draw, tech, poly, here, y0, rail_bottom, contact, contact_space, contact_to_active,
                poly_over_contact, metal1_end):
    """The dummy's gate is contacted below its Activ and joined with its drain and source to the rail."""
    contact_top = snap(y0 - contact_to_active)
    draw.rect("GatPoly", Box(poly.left, snap(contact_top - contact - poly_over_contact), poly.right, poly.bottom + 0.01))
    row_box = Box(poly.left + poly_over_contact, contact_top - contact, poly.right - poly_over_contact, contact_top)
    draw_contacts(draw, row_box, contact, contact_space)
    draw.rect("Metal1", Box(here["S"].left, y0 + rail_bottom, here["D"].right, y0))
    for key in ("S", "D"):
        draw.rect("Metal1", Box(here[key].left, y0 - 0.01, here[key].right, here[key].bottom + 0.2))
