import math
import sys
from fractions import Fraction
from pathlib import Path

from zebwire.checks.common import (CannotRun, cell_of, db, flat, instances_of, is_number, judge_pair, read_json,
                                   record_cell)
from zebwire.checks.common import main as run_checks
from zebwire.tech import KitError, Tech

NAME = "centroid"

# A device's centroid may lie at most one database unit from the array's centre. Moving one of N
# units by one slot shifts its centroid by only pitch/N, so a pitch-sized tolerance would hide it.
# Distances are squared and kept in doubled database units, where every bounding-box centre is an
# integer, so the limit is exact.
TOLERANCE_DBU = 1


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
    for number, instance in enumerate(instances_of(device, where)):
        for key in ("row", "column"):
            if not is_number(instance.get(key)):
                raise CannotRun(f"{where}: device {name} instance {number} has no number '{key}'")
        centre = instance.get("centre")
        if not isinstance(centre, list) or len(centre) != 2 or not all(map(is_number, centre)):
            raise CannotRun(f"{where}: device {name} instance {number} has no centre of two numbers")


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


def _unit_label(device, instance):
    x, y = instance["centre"]
    return f"device {device} unit at row {instance['row']}, column {instance['column']}, centre ({x}, {y}) um"


def judge_array(array, devices, channels, dbu, prefix):
    """(failures, summary) of one array. channels are the cell's merged channel polygons."""
    scale = db.ICplxTrans(2.0)
    doubled = [polygon.transformed(scale) for polygon in channels]
    extent = db.Region(channels).bbox().transformed(scale)

    # array box, clipped to the channels
    left, bottom, right, top = (_doubled(value, dbu) for value in array["box"])
    left, bottom = max(left, extent.left), max(bottom, extent.bottom)
    right, top = min(right, extent.right), min(top, extent.top)
    inside = []
    if left <= right and bottom <= top:
        box = db.Box(left, bottom, right, top)
        inside = [index for index, polygon in enumerate(doubled) if polygon.touches(box)]
    if not inside:
        raise CannotRun(f"array {array['name']}: the box {array['box']} holds no device channel (Activ and GatPoly)")

    # units to channels
    failures = []
    claims = {}
    found = {}
    for device in array["devices"] + array.get("dummies", []):
        found[device] = []
        for instance in devices[device]["instances"]:
            # Merged channels neither overlap nor touch, so at most one of them holds the point.
            x, y = (_doubled(value, dbu) for value in instance["centre"])
            holder = None
            if extent.left <= x <= extent.right and extent.bottom <= y <= extent.top:
                point = db.Point(x, y)
                holder = next((index for index, polygon in enumerate(doubled) if polygon.inside(point)), None)
            if holder is None:
                failures.append(f"{prefix} {_unit_label(device, instance)}: no drawn channel holds it")
                continue
            claims.setdefault(holder, []).append(_unit_label(device, instance))
            found[device].append(holder)

    for index, units in claims.items():
        if len(units) > 1:
            x, y = _centre(channels[index])
            failures.append(
                f"{prefix} drawn channel at ({_microns(x, dbu)}, {_microns(y, dbu)}) um is claimed by "
                f"{len(units)} units: " + "; ".join(units)
            )
    for index in inside:
        if index not in claims:
            x, y = _centre(channels[index])
            failures.append(
                f"{prefix} drawn channel at ({_microns(x, dbu)}, {_microns(y, dbu)}) um in the box "
                "is claimed by no recorded unit"
            )

    # centroids against the array's centre
    claimed = db.Region([channels[index] for index in claims]).bbox()
    middle_x, middle_y = claimed.left + claimed.right, claimed.bottom + claimed.top
    offsets = []
    for device in array["devices"]:
        units = found[device]
        if not units:
            continue
        centres = [_centre(channels[index]) for index in units]
        dx = Fraction(sum(x for x, _ in centres), len(centres)) - middle_x
        dy = Fraction(sum(y for _, y in centres), len(centres)) - middle_y
        offsets.append((dx * dx + dy * dy, device))

    limit = (2 * TOLERANCE_DBU) ** 2
    tolerance = f"{TOLERANCE_DBU} dbu ({TOLERANCE_DBU * dbu * 1000:g} nm)"
    offsets.sort(key=lambda item: -item[0])
    for squared, device in offsets:
        if squared > limit:
            failures.append(
                f"{prefix} device {device}'s centroid is {_nanometres(squared, dbu):.1f} nm "
                f"from the array's centre, more than {tolerance}"
            )

    verdict = "fail" if failures else "pass"
    if not offsets:
        return failures, f"{prefix} {verdict}, no judged device has a drawn unit"
    squared, device = offsets[0]
    return failures, (
        f"{prefix} {verdict}, worst device {device} at {_nanometres(squared, dbu):.1f} nm from the array's centre"
    )


# CHECK
def check(layout, cell, record, tech=None):
    """(failures, summaries) of one cell: failure lines, [] when it passes, and one line per array
    naming its worst device. cell is a klayout Cell of layout or its name; record is the
    generator's record (a dict). Raises CannotRun when the cell cannot be judged.
    """
    record = validate_record(record)
    cell = cell_of(layout, cell)
    name = cell.name
    if record["cell"] != name:
        raise CannotRun(f"the record is of cell {record['cell']}, not of {name}")
    try:
        tech = tech or Tech()
        activ = flat(layout, cell, tech, "Activ")
        gate = flat(layout, cell, tech, "GatPoly")
        resistor = flat(layout, cell, tech, "PolyRes")
        mim = flat(layout, cell, tech, "MIM")
    except KitError as error:
        raise CannotRun(f"cell {name}: {error}") from None

    # A resistor unit's body and a MIM unit's plate stand for its channel. Each kind is merged
    # on its own, so that a unit of one kind never merges into a unit of another.
    channels = [polygon for region in ((activ & gate).merged(), resistor.merged(), mim.merged())
                for polygon in region.each()]
    if not channels:
        raise CannotRun(f"cell {name}: the cell has no device channel (Activ and GatPoly), resistor body "
                        "(PolyRes) or MIM")
    devices = {device["name"]: device for device in record["devices"]}
    failures, summaries = [], []
    for array in record["arrays"]:
        prefix = f"{NAME}: {name}: {array['name']}:"
        found, summary = judge_array(array, devices, channels, layout.dbu, prefix)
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
