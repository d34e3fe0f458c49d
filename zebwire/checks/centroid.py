import math
import sys
from fractions import Fraction
from itertools import combinations
from pathlib import Path

from zebwire.checks.common import (CannotRun, cell_of, db, flat, instances_of, is_number, judge_pair, read_json,
                                   record_cell)
from zebwire.checks.common import main as run_checks
from zebwire.tech import KitError, Tech

NAME = "centroid"

# The centroids of any two devices of an array may lie at most one database unit apart. Moving
# one of N units by one slot shifts its device's centroid by only pitch/N, so a pitch-sized
# tolerance would hide it. Distances are squared and kept in doubled database units, where every
# bounding-box centre is an integer, so the limit is exact.
TOLERANCE_DBU = 1

# terminals that the record names for each form of unit
FORMS = {"mos": ("G", "D", "S"), "resistor": ("A", "B"), "mim": ("PLUS", "MINUS")}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CONNECTIONS = [
    ("diffusion", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"),
    ("Metal1", "Via1"), ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3"), ("Metal3", "Via3"),
    ("Via3", "Metal4"), ("Metal4", "Via4"), ("Via4", "Metal5"), ("Metal5", "TopVia1"), ("TopVia1", "TopMetal1"),
    ("TopMetal1", "TopVia2"), ("TopVia2", "TopMetal2"), ("MIM", "Vmim"), ("Vmim", "TopMetal1"),
    # A resistor's body conducts between its heads, so a series chain reads as one net from end to end.
    ("PolyRes", "GatPoly"),
]


# RECORD
def _finite_everywhere(value, where):
    """A JSON float of 1e999 reads as infinity, so every number of the record is looked at."""
    if isinstance(value, float) and not math.isfinite(value):
        raise CannotRun(f"{where}: {value} is not a finite number")
    if isinstance(value, dict):
        for key, item in value.items():
            _finite_everywhere(item, f"{where}: {key}")
    elif isinstance(value, list):
        for index, item in enumerate(value):
            _finite_everywhere(item, f"{where}[{index}]")


def _array_names(array, key, known, where):
    names = array.get(key, [])
    if not isinstance(names, list) or not all(isinstance(name, str) and name for name in names):
        raise CannotRun(f"{where}: '{key}' is not a list of device names")
    if len(set(names)) != len(names):
        raise CannotRun(f"{where}: '{key}' names a device twice")
    for name in names:
        if name not in known:
            raise CannotRun(f"{where}: device {name} is not in the record")
    return names


def _validate_instances(device, where):
    name = device["name"]
    instances = instances_of(device, where)
    for number, instance in enumerate(instances):
        for key in ("row", "column"):
            if not is_number(instance.get(key)):
                raise CannotRun(f"{where}: device {name} instance {number} has no number '{key}'")
        centre = instance.get("centre")
        if not isinstance(centre, list) or len(centre) != 2 or not all(map(is_number, centre)):
            raise CannotRun(f"{where}: device {name} instance {number} has no centre of two numbers")
    units = device.get("units", len(instances))
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise CannotRun(f"{where}: device {name} has units = {units!r}, not a whole number of 1 or more")
    if units != len(instances):
        raise CannotRun(f"{where}: device {name} gives {units} units but lists {len(instances)} instances")


def form_of(device, where):
    """The form of unit (mos, resistor or mim) whose terminals the device's nets name."""
    nets = device.get("nets")
    name = device["name"]
    if not isinstance(nets, dict):
        raise CannotRun(f"{where}: device {name} has no nets")
    forms = [form for form, keys in FORMS.items() if all(key in nets for key in keys)]
    if len(forms) != 1:
        raise CannotRun(f"{where}: device {name} has nets {sorted(nets)}, not exactly one of G, D and S; "
                        "A and B; PLUS and MINUS")
    for key in FORMS[forms[0]]:
        if not isinstance(nets[key], str) or not nets[key]:
            raise CannotRun(f"{where}: device {name} net {key} is not a net name")
    return forms[0]


def signature(form, nets):
    """What a unit of the form reaches, in a form that compares equal for the same device: the
    gate and the two sides in either order, the set of a resistor's ends, or top and bottom plate."""
    if form == "mos":
        return nets["G"], tuple(sorted((nets["D"], nets["S"])))
    if form == "resistor":
        return tuple(sorted({nets["A"], nets["B"]}))
    return nets["PLUS"], nets["MINUS"]


def _by_name(items, kind, where):
    """{name: item} of a list of objects that each have a name of their own."""
    found = {}
    for index, item in enumerate(items):
        if not isinstance(item, dict):
            raise CannotRun(f"{where}: {kind} {index} is not an object")
        name = item.get("name")
        if not isinstance(name, str) or not name:
            raise CannotRun(f"{where}: {kind} {index} has no 'name'")
        if name in found:
            raise CannotRun(f"{where}: {kind} {name} is listed twice")
        found[name] = item
    return found


def validate_record(record, where="record"):
    """The record as written by the generators, or CannotRun saying what is wrong with it."""
    cell = record_cell(record, where)
    where = f"{where}: cell {cell}"
    _finite_everywhere(record, where)

    devices = record.get("devices")
    if not isinstance(devices, list):
        raise CannotRun(f"{where}: no device list (key 'devices')")
    known = _by_name(devices, "device", where)

    arrays = record.get("arrays")
    if not isinstance(arrays, list) or not arrays:
        raise CannotRun(f"{where}: no arrays to judge (key 'arrays')")
    for name, array in _by_name(arrays, "array", where).items():
        place = f"{where}: array {name}"

        judged = _array_names(array, "devices", known, place)
        dummies = _array_names(array, "dummies", known, place)
        if not judged:
            raise CannotRun(f"{place}: no devices to judge")
        both = set(judged) & set(dummies)
        if both:
            raise CannotRun(f"{place}: device {sorted(both)[0]} is both judged and a dummy")
        for device in judged + dummies:
            _validate_instances(known[device], where)

        box = array.get("box")
        if not isinstance(box, list) or len(box) != 4 or not all(map(is_number, box)):
            raise CannotRun(f"{place}: box is not four numbers [left, bottom, right, top]")
        left, bottom, right, top = box
        if left > right or bottom > top:
            raise CannotRun(f"{place}: box {box} has left past right or bottom past top")

        # every unit is told from the others by what it reaches
        seen = {}
        for device in judged + dummies:
            form = form_of(known[device], where)
            key = (form, signature(form, known[device]["nets"]))
            if key in seen:
                raise CannotRun(f"{place}: devices {seen[key]} and {device} have the same nets, so their units "
                                "cannot be told apart")
            seen[key] = device
        if len(judged) < 2:
            raise CannotRun(f"{place}: {judged[0]} is the only device to judge, and a centroid is judged "
                            "against another device's")
    return record


def load_record(path):
    return validate_record(read_json(path), str(Path(path)))


# GEOMETRY
def _doubled(value, dbu):
    """um -> doubled database units, on the half-unit grid."""
    return round(Fraction(repr(value)) * 2 / Fraction(repr(dbu)))


def _microns(doubled, dbu):
    text = f"{float(Fraction(doubled, 2) * Fraction(repr(dbu))):.4f}"
    return text[:-1] if text.endswith("0") else text


def _nanometres(squared, dbu):
    return math.sqrt(squared) / 2 * dbu * 1000


def _centre(polygon):
    """Bounding-box centre in doubled database units."""
    box = polygon.bbox()
    return box.left + box.right, box.bottom + box.top


def _inner_point(polygon, dbu):
    """A point well inside polygon, in um: the mean of the corners of its largest trapezoid."""
    pieces = polygon.decompose_trapezoids()
    piece = max(pieces, key=lambda item: item.area()) if pieces else polygon
    corners = list(piece.each_point())
    return db.DPoint(sum(point.x for point in corners) / len(corners) * dbu,
                     sum(point.y for point in corners) / len(corners) * dbu)


# TRACING
class Wiring:
    """The cell's conductors from diffusion and poly to the top metal, extracted flat into nets,
    and the labels on the metals' pin and text purposes that each net reaches.

    It is extracted twice: joined, where a resistor's body conducts between its heads, and open,
    where it does not, so that a resistor unit's own heads can be told apart.
    """

    def __init__(self, layout, cell, tech):
        self.dbu = layout.dbu
        try:
            self.activ = flat(layout, cell, tech, "Activ")
            self.gate = flat(layout, cell, tech, "GatPoly")
            layers = {"GatPoly": self.gate, "PolyRes": flat(layout, cell, tech, "PolyRes")}
            for name in ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2", "Vmim", "MIM") + METALS:
                layers[name] = flat(layout, cell, tech, name)
            texts = {metal: self._texts(layout, cell, tech, metal) for metal in METALS}
        except KitError as error:
            raise CannotRun(f"cell {cell.name}: {error}") from None

        # Diffusion is Activ less the gates, so that the two sides of a channel stay two nets.
        layers["diffusion"] = (self.activ - self.gate).merged()
        self.layers = layers
        self.texts = texts
        self.heads = self.gate.interacting(layers["PolyRes"])
        self.netlists = {}
        for name, connections in (("joined", CONNECTIONS), ("open", CONNECTIONS[:-1])):
            netlist = db.LayoutToNetlist(cell.name, layout.dbu)
            for layer, region in layers.items():
                netlist.register(region, layer)
                netlist.connect(region)
            for metal, labels in texts.items():
                netlist.register(labels, f"{metal}.labels")
                netlist.connect(layers[metal], labels)
            for first, second in connections:
                netlist.connect(layers[first], layers[second])
            netlist.extract_netlist()
            self.netlists[name] = netlist
        self.labels = {}

    @staticmethod
    def _texts(layout, cell, tech, metal):
        found = db.Texts()
        for purpose in ("pin", "text"):
            layer, datatype = tech.layer(metal, purpose)
            for index in layout.layer_indexes():
                info = layout.get_info(index)
                if info.layer == layer and info.datatype == datatype:
                    found += db.Texts(cell.begin_shapes_rec(index))
        return found

    def net(self, layer, polygon, extraction="joined"):
        """The net of the layer's shape under a point well inside polygon, or None."""
        return self.netlists[extraction].probe_net(self.layers[layer], _inner_point(polygon, self.dbu))

    def reached(self, net, extraction="joined"):
        """The sorted label texts that net reaches."""
        if net is None:
            return ()
        key = (extraction, net.cluster_id)
        if key not in self.labels:
            netlist = self.netlists[extraction]
            strings = set()
            for labels in self.texts.values():
                strings |= {text.string for text in netlist.shapes_of_net(net, labels).each()}
            self.labels[key] = tuple(sorted(strings))
        return self.labels[key]

    def heads_on(self, net):
        """How many resistor heads the open extraction's net holds."""
        return self.netlists["open"].shapes_of_net(net, self.gate).interacting(self.heads).count()


def _one_label(labels, what, problems):
    if not labels:
        problems.append(f"its {what} reaches no label")
    elif len(labels) > 1:
        problems.append(f"its {what} reaches {' and '.join(labels)}, a short")
    return labels[0] if len(labels) == 1 else None


def _side(piece, channel):
    (x, y), (cx, cy) = _centre(piece), _centre(channel)
    if abs(x - cx) >= abs(y - cy):
        return "west" if x < cx else "east"
    return "south" if y < cy else "north"


def _count(number, word):
    return f"{number} {word}" + ("" if number == 1 else "s")


def trace_unit(wiring, form, channel):
    """(signature, description, problems) of the unit drawn at channel."""
    problems = []
    if form == "mos":
        gate = _one_label(wiring.reached(wiring.net("GatPoly", channel)), "gate", problems)
        sides = sorted(wiring.layers["diffusion"].interacting(db.Region(channel)).each(), key=_centre)
        if len(sides) != 2:
            problems.append(f"it has {_count(len(sides), 'diffusion side')}, not two")
            return None, None, problems
        ends = [_one_label(wiring.reached(wiring.net("diffusion", side)), f"{_side(side, channel)} side", problems)
                for side in sides]
        if problems:
            return None, None, problems
        return (gate, tuple(sorted(ends))), f"gate {gate}, sides {' and '.join(sorted(ends))}", problems

    if form == "resistor":
        # The joined extraction names the resistor, and the open one finds a head left open or
        # a unit shorted across its heads.
        ends = wiring.reached(wiring.net("PolyRes", channel))
        if not ends:
            problems.append("its body reaches no label")
        heads = sorted(wiring.heads.interacting(db.Region(channel)).each(), key=_centre)
        if len(heads) != 2:
            problems.append(f"it has {_count(len(heads), 'head')}, not two")
            return None, None, problems
        nets = [wiring.net("GatPoly", head, "open") for head in heads]
        for head, net in zip(heads, nets):
            if net is None or not wiring.reached(net, "open") and wiring.heads_on(net) < 2:
                problems.append(f"its {_side(head, channel)} head is open")
        if len(ends) > 1 and nets[0].cluster_id == nets[1].cluster_id:
            problems.append(f"its heads are shorted together, and its body reaches {' and '.join(ends)}")
        if problems:
            return None, None, problems
        return ends, f"a body that reaches {' and '.join(ends)}", problems

    top = _one_label(wiring.reached(wiring.net("MIM", channel)), "top plate", problems)
    bottom_net = wiring.net("Metal5", channel)
    if bottom_net is None:
        problems.append("it has no Metal5 bottom plate")
    else:
        bottom = _one_label(wiring.reached(bottom_net), "bottom plate", problems)
    if problems:
        return None, None, problems
    return (top, bottom), f"top {top}, bottom {bottom}", problems


def _expected(form, nets):
    if form == "mos":
        return f"gate {nets['G']}, sides {' and '.join(sorted((nets['D'], nets['S'])))}"
    if form == "resistor":
        return f"a body that reaches {' and '.join(sorted({nets['A'], nets['B']}))}"
    return f"top {nets['PLUS']}, bottom {nets['MINUS']}"


# JUDGING
def judge_array(array, devices, channels, wiring, dbu, prefix):
    """(failures, summary) of one array. channels are (form, polygon) of every merged channel."""
    scale = db.ICplxTrans(2.0)
    doubled = [polygon.transformed(scale) for _, polygon in channels]
    extent = db.Region([polygon for _, polygon in channels]).bbox().transformed(scale)

    # array box, clipped to the channels
    left, bottom, right, top = (_doubled(value, dbu) for value in array["box"])
    left, bottom = max(left, extent.left), max(bottom, extent.bottom)
    right, top = min(right, extent.right), min(top, extent.top)
    inside = []
    if left <= right and bottom <= top:
        box = db.Box(left, bottom, right, top)
        inside = [index for index, polygon in enumerate(doubled) if polygon.touches(box)]
    if not inside:
        raise CannotRun(f"array {array['name']}: the box {array['box']} holds no device channel (Activ and GatPoly), "
                        "resistor body (PolyRes) or MIM")

    # units to devices, on what each unit reaches
    names = array["devices"] + array.get("dummies", [])
    expected = {}
    for name in names:
        form = form_of(devices[name], "record")
        expected[(form, signature(form, devices[name]["nets"]))] = name
    failures = []
    found = {name: [] for name in names}
    for index in sorted(inside, key=lambda index: (doubled[index].bbox().bottom, doubled[index].bbox().left)):
        form, channel = channels[index]
        x, y = _centre(channel)
        where = f"{prefix} unit at ({_microns(x, dbu)}, {_microns(y, dbu)}) um"
        reached, described, problems = trace_unit(wiring, form, channel)
        if problems:
            failures.append(f"{where}: " + "; ".join(problems))
            continue
        device = expected.get((form, reached))
        if device is None:
            failures.append(f"{where}: {described} matches no expected device")
            continue
        found[device].append((x, y))

    # units of each device against the record
    for name in names:
        count = len(devices[name]["instances"])
        form = form_of(devices[name], "record")
        if not found[name]:
            wanted = _expected(form, devices[name]["nets"])
            failures.append(f"{prefix} device {name}: no drawn unit matches it ({wanted})")
        elif len(found[name]) != count:
            failures.append(f"{prefix} device {name}: the drawing holds {len(found[name])} of its units, "
                            f"the record {count}")

    # centroids against each other, dummies left out
    centroids = {}
    for name in array["devices"]:
        centres = found[name]
        if centres:
            centroids[name] = (Fraction(sum(x for x, _ in centres), len(centres)),
                               Fraction(sum(y for _, y in centres), len(centres)))
    pairs = []
    for first, second in combinations(centroids, 2):
        dx = centroids[first][0] - centroids[second][0]
        dy = centroids[first][1] - centroids[second][1]
        pairs.append((dx * dx + dy * dy, first, second))

    limit = (2 * TOLERANCE_DBU) ** 2
    tolerance = f"{TOLERANCE_DBU} dbu ({TOLERANCE_DBU * dbu * 1000:g} nm)"
    pairs.sort(key=lambda item: -item[0])
    for squared, first, second in pairs:
        if squared > limit:
            failures.append(f"{prefix} devices {first} and {second} have centroids "
                            f"{_nanometres(squared, dbu):.1f} nm apart, more than {tolerance}")

    verdict = "fail" if failures else "pass"
    if not pairs:
        return failures, f"{prefix} fail, fewer than two judged devices have a drawn unit"
    squared, first, second = pairs[0]
    return failures, f"{prefix} {verdict}, worst pair {first} and {second} at {_nanometres(squared, dbu):.1f} nm apart"


# CHECK
def check(layout, cell, record, tech=None):
    """(failures, summaries) of one cell: failure lines, [] when it passes, and one line per array
    naming its worst pair of devices. cell is a klayout Cell of layout or its name; record is the
    generator's record (a dict). Raises CannotRun when the cell cannot be judged.
    """
    record = validate_record(record)
    cell = cell_of(layout, cell)
    name = cell.name
    if record["cell"] != name:
        raise CannotRun(f"the record is of cell {record['cell']}, not of {name}")
    try:
        tech = tech or Tech()
    except KitError as error:
        raise CannotRun(f"cell {name}: {error}") from None
    wiring = Wiring(layout, cell, tech)

    # A resistor unit's body and a MIM unit's plate stand for its channel. Each kind is merged
    # on its own, so that a unit of one kind never merges into a unit of another.
    kinds = (("mos", (wiring.activ & wiring.gate).merged()), ("resistor", wiring.layers["PolyRes"]),
             ("mim", wiring.layers["MIM"]))
    channels = [(form, polygon) for form, region in kinds for polygon in region.each()]
    if not channels:
        raise CannotRun(f"cell {name}: the cell has no device channel (Activ and GatPoly), resistor body "
                        "(PolyRes) or MIM")
    devices = {device["name"]: device for device in record["devices"]}
    failures, summaries = [], []
    for array in record["arrays"]:
        prefix = f"{NAME}: {name}: {array['name']}:"
        found, summary = judge_array(array, devices, channels, wiring, layout.dbu, prefix)
        failures += found
        summaries.append(summary)
    return failures, summaries


# COMMAND LINE
def run_pair(gds, record_path, tech=None):
    """(status, lines) of one GDS and its record."""
    return judge_pair(NAME, gds, record_path, load_record, lambda layout, cell, record: check(layout, cell, record, tech))


def main(argv=None):
    return run_checks(NAME, run_pair, argv)


if __name__ == "__main__":
    sys.exit(main())
