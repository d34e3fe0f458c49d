from zebwire import pcell
from zebwire.geometry import Box, Drawing, boxes, lengths, snap
from zebwire.primitives.mirror import choose_rows, pattern, units_for
from zebwire.primitives.rfnmos import check_strap
from zebwire.primitives.unitarray import DUMMY, ArrayError
from zebwire.tech import Tech

SIDES = ("west", "east")

# RPPD ARRAY
RESISTOR_GAP = 1.0     # um of poly between neighbouring units, above SalBlock's 0.42 um space
TRACK = 0.6            # Metal2 tracks above and below each row, wide enough for two cuts of each via
TRACK_PITCH = 1.0
FIRST_TRACK = 0.4      # um from a head's Metal1 down (or up) to the first track's centre
TRACK_END_SPACE = 0.6  # between two segments that share a track
ROW_GAP = 0.6          # Metal1 stub ends of one row to those of the next
COLUMN = 0.8           # Metal3 side columns
COLUMN_GAP = 0.6
TIE = 0.5              # Metal1 bar from each row's dummies out to the array's edge

# CMIM ARRAY
PLATE_GAP = 2.0        # um of Metal5 between neighbouring bottom plates
TOP_TRACK = 2.0        # TopMetal2 tracks over each row, and TopMetal1 side columns
TOP_SPACE = 2.0
BOTTOM_TRACK = 0.5     # Metal4 tracks under each row
BOTTOM_PITCH = 1.0
SHORT = 2.1            # um that a dummy's plates reach past its MIM to hold the TopVia1 short
SHORT_KEEP = 1.0       # um from the MIM to the nearest TopVia1 of the short
TOP_COLUMN_GAP = 2.0


def _units(name, parts, what):
    """Unit counts of the parts, refused unless they can share one centroid."""
    if len(parts) < 1:
        raise ArrayError(f"{name}: give at least one {what}")
    counts = []
    for part, spec in parts.items():
        units = spec.get("units")
        if part == DUMMY:
            raise ArrayError(f"{name}: the name {DUMMY} is kept for the dummy units")
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise ArrayError(f"{name}: {what} {part} has units = {units!r}; give a whole number of 1 or more")
        nets = spec.get("nets")
        if not isinstance(nets, (list, tuple)) or len(nets) != 2 or nets[0] == nets[1]:
            raise ArrayError(f"{name}: {what} {part} needs two different nets, not {nets!r}")
        counts.append(units)
    if len(parts) > 1:
        units_for(tuple(counts), scale=False)
    return counts


def _grid(name, parts, counts, rows, pitch):
    """Part names on rows x columns, point-symmetric, and the rows chosen."""
    total = sum(counts)
    rows = choose_rows(total, rows, pitch)
    names = list(parts)
    if len(names) == 1:
        return [[names[0]] * (total // rows) for _ in range(rows)], rows
    return [[names[index] for index in row] for row in pattern(counts, rows)], rows


def _cut(draw, layer, x, y, size):
    left, bottom = snap(x - size / 2), snap(y - size / 2)
    draw.rect(layer, Box(left, bottom, left + size, bottom + size))


def _pack(segments, gap):
    """Greedy tracks for (left, right, key) segments: {key: track index}, and the count."""
    ends = []
    placed = {}
    for left, right, key in sorted(segments):
        for index, end in enumerate(ends):
            if end + gap <= left + 1e-9:
                ends[index] = right
                placed[key] = index
                break
        else:
            placed[key] = len(ends)
            ends.append(right)
    return placed, len(ends)


def _columns(nets, exits, near, width, gap, row_left, row_right):
    """{net: (left, right)} of side columns, nearest the array first, in the order given."""
    found = {}
    counts = {side: 0 for side in SIDES}
    for net in nets:
        side = exits[net]
        offset = snap(near + counts[side] * (width + gap))
        counts[side] += 1
        if side == "west":
            found[net] = (snap(row_left - offset - width), snap(row_left - offset))
        else:
            found[net] = (snap(row_right + offset), snap(row_right + offset + width))
    return found


def _exits(name, parts, exits, terminals):
    """Each terminal net's side: the caller's, else a part's first net west and second east."""
    chosen = {}
    for spec in parts.values():
        for net, side in zip(spec["nets"], SIDES):
            chosen.setdefault(net, side)
    chosen.update(exits or {})
    for net in terminals:
        if chosen.get(net) not in SIDES:
            raise ArrayError(f"{name}: net {net} has no exit side (west or east)")
    return chosen


# RPPD
class ResistorShape:
    """Where the rppd PCell put its body, heads and outline, in the variant's microns."""

    def __init__(self, layout, variant, tech):
        self.outline = Box.of(variant.dbbox())
        bodies = boxes(layout, variant, tech, "PolyRes")
        heads = boxes(layout, variant, tech, "Metal1")
        if len(bodies) != 1 or len(heads) != 2:
            raise pcell.PCellError(f"{variant.name}: not one PolyRes body and two Metal1 heads as expected")
        self.body = bodies[0]
        self.heads = {"bottom": heads[0], "top": heads[1]}


def _chain(units, join):
    """(entry side, exit side) of each unit in order: series units alternate, parallel ones do not."""
    if join == "parallel":
        return [("bottom", "top")] * len(units)
    sides = []
    entry = "bottom"
    for _ in units:
        leave = "top" if entry == "bottom" else "bottom"
        sides.append((entry, leave))
        entry = leave
    return sides


def rppd_array(layout, name, w, l, resistors, tie, rows=None, current_ma=0.1, exits=None, tech=None):
    """Resistors of rppd units, each unit w by l um, interleaved in rows with a dummy at each row end.

    resistors maps each name to {"units": N, "join": "series" or "parallel", "nets": [a, b]}. A
    series resistor runs through its units in reading order (every other row from east to west),
    and a parallel one joins every unit's bottom head to a and top head to b. Heads are joined on
    Metal2 tracks above and below each row, and each terminal net leaves on a Metal3 column at the
    west or east side (exits, by default a resistor's a west and b east). The dummies' heads and
    the bodies' substrate go to tie, whose Metal1 bars reach the array's west and east edges.
    current_ma is the most that any resistor carries. Returns the cell and a dict of its record,
    ports, tie bars and array.
    """
    tech = tech or Tech()
    lengths(name, w=w, l=l)
    least_w, least_l = tech.rule("rppd_minW"), tech.rule("rppd_minL")
    if w < least_w - 1e-9 or l < least_l - 1e-9:
        raise ArrayError(f"{name}: unit w {w:g} um and l {l:g} um must be at least {least_w:g} and {least_l:g} um")
    counts = _units(name, resistors, "resistor")
    for resistor, spec in resistors.items():
        if spec.get("join") not in ("series", "parallel"):
            raise ArrayError(f"{name}: resistor {resistor} join is {spec.get('join')!r}, not series or parallel")
    terminals = [net for spec in resistors.values() for net in spec["nets"]]
    if len(set(terminals)) != len(terminals) or tie in terminals:
        raise ArrayError(f"{name}: every resistor needs nets of its own, apart from the tie net {tie}")

    cell = layout.create_cell(name)
    draw = Drawing(layout, cell, tech)
    variant = pcell.place(layout, "rppd", w=pcell.length(w), l=pcell.length(l))
    shape = ResistorShape(layout, variant, tech)
    body = shape.body
    pitch = snap(body.width + RESISTOR_GAP)
    grid, rows = _grid(name, resistors, counts, rows, (pitch, l + 4.0))
    grid = [[DUMMY] + row + [DUMMY] for row in grid]
    columns = len(grid[0])
    row_length = snap((columns - 1) * pitch + body.width)

    # NODES: every head belongs to a terminal net, a series link or the tie
    via_end = max(tech.rule("V1_c1"), tech.rule("Vn_c1"))
    reach = shape.heads["bottom"].width / 2 + via_end     # of a track past the middle of a head
    placed = {resistor: [] for resistor in resistors}
    placed[DUMMY] = []
    for row_index, row in enumerate(grid):
        order = range(columns) if row_index % 2 == 0 else range(columns - 1, -1, -1)
        for column in order:
            placed[row[column]].append((row_index, column))
    heads = {}          # (row, column, side) -> node
    for resistor, spec in resistors.items():
        units = placed[resistor]
        sides = _chain(units, spec["join"])
        first, last = spec["nets"]
        for index, ((row_index, column), (entry, leave)) in enumerate(zip(units, sides)):
            if spec["join"] == "parallel":
                heads[(row_index, column, entry)] = first
                heads[(row_index, column, leave)] = last
                continue
            heads[(row_index, column, entry)] = first if index == 0 else f"{resistor}_{index - 1}"
            heads[(row_index, column, leave)] = last if index == len(units) - 1 else f"{resistor}_{index}"

    groups = {}         # (row, side) -> {node: [x of each head]}
    for (row_index, column, side), node in heads.items():
        x = column * pitch + body.width / 2
        groups.setdefault((row_index, side), {}).setdefault(node, []).append(x)
    spans = {}
    for (row_index, side), nodes in groups.items():
        for node in nodes:
            spans.setdefault(node, set()).add((row_index, side))
    columned = [net for net in terminals] + sorted(node for node, where in spans.items()
                                                   if node not in terminals and len(where) > 1)
    exits = _exits(name, resistors, exits, terminals)
    for node in columned:
        exits.setdefault(node, "east")

    # SIDE COLUMNS, then tracks that run out to them
    column_at = _columns(columned, exits, COLUMN_GAP, COLUMN, COLUMN_GAP, 0.0, row_length)
    tracks = {}
    for key, nodes in groups.items():
        segments = []
        for node, xs in nodes.items():
            left, right = min(xs), max(xs)
            if node in column_at:
                left, right = min(left, column_at[node][0]), max(right, column_at[node][1])
            segments.append((snap(left - reach), snap(right + reach), node))
        tracks[key] = _pack(segments, TRACK_END_SPACE)

    # ROW FRAMES, each row's body from y0 to y0 + l
    head_box = {side: shape.heads[side].moved(-body.left, -body.bottom) for side in ("bottom", "top")}
    count = {key: value[1] for key, value in tracks.items()}
    origins = []
    y0 = 0.0
    for row_index in range(rows):
        below = count.get((row_index, "bottom"), 0)
        low = min(shape.outline.bottom - body.bottom,
                  head_box["bottom"].bottom - FIRST_TRACK - (below - 1) * TRACK_PITCH - TRACK / 2)
        if row_index:
            y0 = snap(ceiling + ROW_GAP - low)
        origins.append(y0)
        above = count.get((row_index, "top"), 0)
        high = max(shape.outline.top - body.bottom,
                   head_box["top"].top + FIRST_TRACK + (above - 1) * TRACK_PITCH + TRACK / 2)
        ceiling = y0 + high

    def track_y(row_index, side, index):
        if side == "bottom":
            return snap(origins[row_index] + head_box["bottom"].bottom - FIRST_TRACK - index * TRACK_PITCH)
        return snap(origins[row_index] + head_box["top"].top + FIRST_TRACK + index * TRACK_PITCH)

    # CURRENT
    for node in set(heads.values()):
        check_strap(tech, "Metal2", TRACK, current_ma, node)
        check_strap(tech, "Metal3", COLUMN, current_ma, node)

    # UNITS
    outer_left = min([left for left, _ in column_at.values()] + [0.0]) - COLUMN_GAP
    outer_right = max([right for _, right in column_at.values()] + [row_length]) + COLUMN_GAP
    record_units = {part: [] for part in placed}
    ties = []
    for row_index, row in enumerate(grid):
        y0 = origins[row_index]
        for column, part in enumerate(row):
            x0 = snap(column * pitch)
            cell.insert(pcell.db.DCellInstArray(variant.cell_index(),
                                                pcell.db.DTrans(pcell.db.DVector(x0 - body.left, y0 - body.bottom))))
            record_units[part].append({"row": row_index, "column": column, "slot": row_index * columns + column,
                                       "centre": [round(x0 + body.width / 2, 6), round(y0 + body.height / 2, 6)]})
            pads = {side: box.moved(x0, y0) for side, box in head_box.items()}
            if part == DUMMY:
                strip = draw.rect("Metal1", Box(pads["bottom"].left, pads["bottom"].bottom, pads["top"].right, pads["top"].top))
                middle = y0 + body.height / 2
                if column == 0:
                    ties.append(draw.rect("Metal1", Box(snap(outer_left), snap(middle - TIE / 2), strip.right, snap(middle + TIE / 2))))
                else:
                    ties.append(draw.rect("Metal1", Box(strip.left, snap(middle - TIE / 2), snap(outer_right), snap(middle + TIE / 2))))
                continue

            # stub from each head out across its tracks, cut at its own
            for side in ("bottom", "top"):
                node = heads[(row_index, column, side)]
                index = tracks[(row_index, side)][0][node]
                y = track_y(row_index, side, index)
                pad = pads[side]
                if side == "bottom":
                    stub = Box(pad.left, snap(y - TRACK / 2), pad.right, pad.top)
                else:
                    stub = Box(pad.left, pad.bottom, pad.right, snap(y + TRACK / 2))
                draw.rect("Metal1", stub)
                draw.vias("Via1", Box(pad.left, snap(y - TRACK / 2), pad.right, snap(y + TRACK / 2)).grown(-via_end))

    # TRACKS
    for (row_index, side), nodes in groups.items():
        for node, xs in nodes.items():
            index = tracks[(row_index, side)][0][node]
            y = track_y(row_index, side, index)
            left, right = min(xs), max(xs)
            if node in column_at:
                left, right = min(left, column_at[node][0]), max(right, column_at[node][1])
                draw.vias("Via2", Box(column_at[node][0], snap(y - TRACK / 2), column_at[node][1],
                                      snap(y + TRACK / 2)).grown(-via_end))
            draw.rect("Metal2", Box(snap(left - reach), snap(y - TRACK / 2), snap(right + reach), snap(y + TRACK / 2)))

    # COLUMNS, a terminal's over the whole array and a link's from its lowest track to its highest
    ports = {}
    every = [track_y(row_index, side, index) for (row_index, side), (_, used) in tracks.items() for index in range(used)]
    for node, (left, right) in column_at.items():
        ys = every if node in terminals else [track_y(row_index, side, tracks[(row_index, side)][0][node])
                                              for (row_index, side), nodes in groups.items() if node in nodes]
        box = draw.rect("Metal3", Box(left, snap(min(ys) - TRACK / 2), right, snap(max(ys) + TRACK / 2)))
        if node in terminals:
            ports[node] = ("Metal3", box)

    devices = []
    for resistor, spec in resistors.items():
        devices.append({
            "name": resistor, "pcell": "rppd", "model": "rppd", "w": w, "l": l, "units": len(record_units[resistor]),
            "join": spec["join"], "dummy": False, "nets": {"A": spec["nets"][0], "B": spec["nets"][1], "BN": tie},
            "instances": [{"w": w, "l": l, **unit} for unit in record_units[resistor]],
        })
    devices.append({
        "name": DUMMY, "pcell": "rppd", "model": "rppd", "w": w, "l": l, "units": len(record_units[DUMMY]),
        "dummy": True, "nets": {"A": tie, "B": tie, "BN": tie},
        "instances": [{"w": w, "l": l, **unit} for unit in record_units[DUMMY]],
    })
    array_box = Box.of(cell.dbbox())
    array = {
        "name": name, "rows": rows, "columns": columns, "pitch": [pitch, snap(origins[1] - origins[0]) if rows > 1 else 0.0],
        "box": [round(value, 6) for value in (array_box.left, array_box.bottom, array_box.right, array_box.top)],
        "devices": list(resistors), "dummies": [DUMMY],
    }
    return cell, {"devices": devices, "array": array, "ports": ports, "ties": ties}


# CMIM
class CapacitorShape:
    """Where the cmim PCell put its MIM, bottom plate and top plate, in the variant's microns."""

    def __init__(self, layout, variant, tech):
        found = {layer: boxes(layout, variant, tech, layer) for layer in ("MIM", "Metal5", "TopMetal1")}
        if any(len(shapes) != 1 for shapes in found.values()):
            raise pcell.PCellError(f"{variant.name}: not one MIM, one Metal5 and one TopMetal1 box as expected")
        self.mim, self.bottom, self.top = found["MIM"][0], found["Metal5"][0], found["TopMetal1"][0]


def _even_tracks(count, width, space, low, high):
    """Centres of count tracks of width, space apart, centred between low and high."""
    used = count * width + (count - 1) * space
    start = (low + high - used) / 2 + width / 2
    return [snap(start + index * (width + space)) for index in range(count)]


def cmim_array(layout, name, size, capacitors, tie, rows=None, exits=None, tech=None):
    """Capacitors of square cmim units of size um, interleaved on a grid inside a ring of dummy units.

    capacitors maps each name to {"units": N, "nets": [top, bottom]}. Every unit of a capacitor
    joins its top plate to a TopMetal2 track over its row and its bottom plate to a Metal4 track
    under it, and the tracks run out to TopMetal1 (top) and Metal3 (bottom) columns at the west or
    east side (exits, by default top west and bottom east). Each dummy's plates are shorted through
    TopVia1 past its outer edge and go to tie on a Metal3 column. Returns the cell and a dict of
    its record, ports and array.
    """
    tech = tech or Tech()
    lengths(name, size=size)
    least, most = tech.rule("cmim_minLW"), tech.drc_rule("Mim_g")
    if size < least - 1e-9 or size * size > most + 1e-9:
        raise ArrayError(f"{name}: unit size {size:g} um must be at least {least:g} um and at most {most:g} um2 in area")
    counts = _units(name, capacitors, "capacitor")
    tops = [spec["nets"][0] for spec in capacitors.values()]
    bottoms = [spec["nets"][1] for spec in capacitors.values()]
    if len(set(tops)) != len(tops) or set(tops) & set(bottoms) or tie in tops:
        raise ArrayError(f"{name}: each capacitor needs a top net of its own, apart from every bottom net and {tie}")

    cell = layout.create_cell(name)
    draw = Drawing(layout, cell, tech)
    variant = pcell.place(layout, "cmim", w=pcell.length(size), l=pcell.length(size))
    shape = CapacitorShape(layout, variant, tech)
    plate = shape.bottom
    pitch = snap(plate.width + PLATE_GAP)
    grid, rows = _grid(name, capacitors, counts, rows, (pitch, pitch))
    columns = len(grid[0]) + 2
    grid = [[DUMMY] * columns] + [[DUMMY] + row + [DUMMY] for row in grid] + [[DUMMY] * columns]
    rows = len(grid)

    # frames: unit (row, column) has its MIM from (column, row) * pitch
    mim = shape.mim.moved(-shape.mim.left, -shape.mim.bottom)
    bottom = shape.bottom.moved(-shape.mim.left, -shape.mim.bottom)
    top = shape.top.moved(-shape.mim.left, -shape.mim.bottom)
    span = snap((columns - 1) * pitch)

    # TRACKS IN EACH ROW
    top_nets = [[net for net in tops if any(capacitors[part]["nets"][0] == net for part in row if part != DUMMY)]
                for row in grid]
    bottom_nets = [[net for net in dict.fromkeys(bottoms + [tie])
                    if any((capacitors[part]["nets"][1] if part != DUMMY else tie) == net for part in row)]
                   for row in grid]
    most_top = max(len(nets) for nets in top_nets)
    if most_top * TOP_TRACK + (most_top - 1) * TOP_SPACE > top.height + 1e-9:
        raise ArrayError(f"{name}: {most_top} TopMetal2 tracks do not fit over a unit of {size:g} um; use larger units")
    # The Metal4 tracks need 1 um each under a bottom plate taller than the top one, so they fit
    # wherever the 4 um TopMetal2 tracks do, with one more for the tie.

    # SIDE COLUMNS
    exits = {**{net: "west" for net in tops}, **{net: "east" for net in bottoms + [tie]}, **(exits or {})}
    for net in tops + bottoms + [tie]:
        if exits.get(net) not in SIDES:
            raise ArrayError(f"{name}: net {net} has no exit side (west or east)")
    edge_left, edge_right = snap(bottom.left - SHORT), snap(span + bottom.right + SHORT)
    top_at = _columns(tops, exits, TOP_COLUMN_GAP, TOP_TRACK, TOP_COLUMN_GAP, edge_left, edge_right)
    bottom_at = _columns(list(dict.fromkeys(bottoms + [tie])), exits, COLUMN_GAP, COLUMN, COLUMN_GAP,
                         edge_left, edge_right)

    # UNITS
    via4, via4_end = tech.rule("Vn_a"), tech.rule("Vn_c1")
    short_metal = tech.drc_rule("TV1_d")
    record_units = {part: [] for part in list(capacitors) + [DUMMY]}
    top_y, bottom_y = {}, {}
    for row_index, row in enumerate(grid):
        y0 = snap(row_index * pitch)
        top_y[row_index] = dict(zip(top_nets[row_index], _even_tracks(len(top_nets[row_index]), TOP_TRACK, TOP_SPACE,
                                                                       y0 + top.bottom, y0 + top.top)))
        bottom_y[row_index] = dict(zip(bottom_nets[row_index],
                                       _even_tracks(len(bottom_nets[row_index]), BOTTOM_TRACK,
                                                    BOTTOM_PITCH - BOTTOM_TRACK, y0 + bottom.bottom, y0 + bottom.top)))
        for column, part in enumerate(row):
            x0 = snap(column * pitch)
            cell.insert(pcell.db.DCellInstArray(
                variant.cell_index(), pcell.db.DTrans(pcell.db.DVector(x0 - shape.mim.left, y0 - shape.mim.bottom))))
            record_units[part].append({"row": row_index, "column": column, "slot": row_index * columns + column,
                                       "centre": [round(x0 + mim.width / 2, 6), round(y0 + mim.height / 2, 6)]})
            here_top, here_bottom, here_mim = top.moved(x0, y0), bottom.moved(x0, y0), mim.moved(x0, y0)
            top_net = capacitors[part]["nets"][0] if part != DUMMY else None
            bottom_net = capacitors[part]["nets"][1] if part != DUMMY else tie

            # bottom plate down to its Metal4 track
            y = bottom_y[row_index][bottom_net]
            draw.vias("Via4", Box(here_bottom.left + via4_end, snap(y - BOTTOM_TRACK / 2 + via4_end),
                                  here_bottom.right - via4_end, snap(y + BOTTOM_TRACK / 2 - via4_end)))

            if part != DUMMY:
                y = top_y[row_index][top_net]
                draw.vias("TopVia2", Box(here_top.left, snap(y - TOP_TRACK / 2), here_top.right,
                                         snap(y + TOP_TRACK / 2)).grown(-tech.drc_rule("TV2_c")))
                continue

            # dummy: both plates reach outwards past the array, where TopVia1 shorts them
            if column == 0:
                reach = Box(snap(here_mim.left - SHORT), here_bottom.bottom, here_mim.left, here_bottom.top)
            elif column == columns - 1:
                reach = Box(here_mim.right, here_bottom.bottom, snap(here_mim.right + SHORT), here_bottom.top)
            elif row_index == 0:
                reach = Box(here_bottom.left, snap(here_mim.bottom - SHORT), here_bottom.right, here_mim.bottom)
            else:
                reach = Box(here_bottom.left, here_mim.top, here_bottom.right, snap(here_mim.top + SHORT))
            draw.rect("Metal5", reach)
            if column in (0, columns - 1):
                metal = draw.rect("TopMetal1", Box(reach.left, here_top.bottom, reach.right, here_top.top))
            else:
                metal = draw.rect("TopMetal1", Box(here_top.left, reach.bottom, here_top.right, reach.top))
            hole = metal.grown(-short_metal)
            if column == 0:
                hole = Box(hole.left, hole.bottom, snap(here_mim.left - SHORT_KEEP), hole.top)
            elif column == columns - 1:
                hole = Box(snap(here_mim.right + SHORT_KEEP), hole.bottom, hole.right, hole.top)
            elif row_index == 0:
                hole = Box(hole.left, hole.bottom, hole.right, snap(here_mim.bottom - SHORT_KEEP))
            else:
                hole = Box(hole.left, snap(here_mim.top + SHORT_KEEP), hole.right, hole.top)
            draw.vias("TopVia1", hole)

    # TRACKS, each over its whole row and out to its column
    for row_index in range(rows):
        for net, y in top_y[row_index].items():
            left, right = top_at[net]
            draw.rect("TopMetal2", Box(min(left, edge_left), snap(y - TOP_TRACK / 2), max(right, edge_right),
                                       snap(y + TOP_TRACK / 2)))
            draw.vias("TopVia2", Box(left, snap(y - TOP_TRACK / 2), right, snap(y + TOP_TRACK / 2)).grown(-tech.drc_rule("TV2_c")))
        for net, y in bottom_y[row_index].items():
            left, right = bottom_at[net]
            draw.rect("Metal4", Box(min(left, edge_left), snap(y - BOTTOM_TRACK / 2), max(right, edge_right),
                                    snap(y + BOTTOM_TRACK / 2)))
            _cut(draw, "Via3", (left + right) / 2, y, tech.rule("Vn_a"))

    # COLUMNS
    ports = {}
    for found, layer, width, height in ((top_at, "TopMetal1", TOP_TRACK, top_y), (bottom_at, "Metal3", COLUMN, bottom_y)):
        for net, (left, right) in found.items():
            ys = [y for row_index in range(rows) for key, y in height[row_index].items() if key == net]
            if not ys:
                continue
            ports[net] = (layer, draw.rect(layer, Box(left, snap(min(ys) - width / 2), right, snap(max(ys) + width / 2))))

    devices = []
    for part in list(capacitors) + [DUMMY]:
        nets = capacitors[part]["nets"] if part != DUMMY else [tie, tie]
        devices.append({
            "name": part, "pcell": "cmim", "model": "cap_cmim", "w": size, "l": size, "units": len(record_units[part]),
            "dummy": part == DUMMY, "nets": {"PLUS": nets[0], "MINUS": nets[1]},
            "instances": [{"w": size, "l": size, **unit} for unit in record_units[part]],
        })
    array_box = Box.of(cell.dbbox())
    array = {
        "name": name, "rows": rows, "columns": columns, "pitch": [pitch, pitch],
        "box": [round(value, 6) for value in (array_box.left, array_box.bottom, array_box.right, array_box.top)],
        "devices": list(capacitors), "dummies": [DUMMY],
    }
    return cell, {"devices": devices, "array": array, "ports": ports}
