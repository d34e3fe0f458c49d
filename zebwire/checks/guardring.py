import sys
from pathlib import Path

from zebwire.checks.common import (CannotRun, cell_of, db, flat, instances_of, is_number, judge_pair, read_json,
                                   record_cell)
from zebwire.checks.common import main as run_checks
from zebwire.pcell import MOS
from zebwire.tech import KitError, Tech

NAME = "guardring"

# A stretch of tap ring up to two contact pitches (Cnt_a + Cnt_b each) long may lack contacts.
# That is one lost position of the ptap1 PCell's own row, and two lost side by side leave 2.5
# pitches and fail. The kit's latch-up rules (LU.c1, LU.d1) allow 6 um of tie beyond a contact,
# which would leave a whole side of a small ring bare.
CONTACT_PITCHES = 2

PASSIVES = ("rppd", "cmim")

# RING FORMS, from what each is made and how its failures read
FORMS = {
    "ptap1": {"label": "tap", "strap": "Metal1", "taps": "p+ tap (Activ and pSD outside NWell)",
              "channels": "device channels"},
    "ntap1": {"label": "ntap1", "strap": "ntap1 Metal1", "taps": "n+ tap (Activ in NWell, without pSD)",
              "channels": "pmos channels"},
}


# RECORD
def validate_record(record, where="record"):
    """The record as written by the generators, or CannotRun saying what is wrong with it."""
    cell = record_cell(record, where)
    if "rings" not in record:
        raise CannotRun(f"{where}: cell {cell}: no key 'rings'")
    rings = record["rings"]
    if not isinstance(rings, list):
        raise CannotRun(f"{where}: cell {cell}: 'rings' is {rings!r}, not a list of ring kinds")
    for kind in rings:
        if not isinstance(kind, str) or kind not in FORMS:
            raise CannotRun(f"{where}: cell {cell}: ring kind {kind!r} is none of {', '.join(FORMS)}")
        if rings.count(kind) > 1:
            raise CannotRun(f"{where}: cell {cell}: ring kind {kind} is given {rings.count(kind)} times")
    devices = record.get("devices")
    if not isinstance(devices, list):
        raise CannotRun(f"{where}: cell {cell}: no device list (key 'devices')")
    for index, device in enumerate(devices):
        if not isinstance(device, dict):
            raise CannotRun(f"{where}: cell {cell}: device {index} is not an object")
        for key in ("name", "pcell"):
            if not isinstance(device.get(key), str) or not device.get(key):
                raise CannotRun(f"{where}: cell {cell}: device {index} has no '{key}'")
        name, kind = device["name"], device["pcell"]
        instances = instances_of(device, f"{where}: cell {cell}")

        # sizes, of each MOS, resistor or capacitor instance and of a spiral as a whole
        if kind in MOS or kind in PASSIVES:
            for number, instance in enumerate(instances):
                for key in ("w", "l", "ng") if kind in MOS else ("w", "l"):
                    if not is_number(instance.get(key)):
                        raise CannotRun(f"{where}: cell {cell}: device {name} instance {number} has no number '{key}'")
        elif kind == "inductor2":
            for key in ("w", "s", "d", "nr_r"):
                if not is_number(device.get(key)):
                    raise CannotRun(f"{where}: cell {cell}: device {name} has no number '{key}'")
        else:
            raise CannotRun(f"{where}: cell {cell}: device {name} is a {kind}, which the check does not know")
    if rings and not devices:
        raise CannotRun(f"{where}: cell {cell}: a ring is asked around no devices")
    return record


def load_record(path):
    return validate_record(read_json(path), str(Path(path)))


# GEOMETRY
def holes(polygon):
    """Each hole of a polygon, as a filled region."""
    return [db.Region(db.Polygon(list(polygon.each_point_hole(h)))) for h in range(polygon.holes())]


def best_hole(region, channels):
    """(polygon, held): the polygon of region with one hole that holds all channels (None if there
    is none), and the most channels any one hole holds.

    A hole holds a channel when the channel lies inside it and touches the polygon nowhere. One
    hole must hold all of them, so small rings around each instance, merged or not, never close.
    """
    total = channels.count()
    most = 0
    for polygon in region.each():
        if polygon.holes() == 0:
            continue
        body = db.Region(polygon)
        for hole in holes(polygon):
            held = channels.inside(hole).not_interacting(body).count()
            if held == total and (channels - hole).is_empty() and channels.interacting(body).is_empty():
                return polygon, total
            most = max(most, held)
    return None, most


def lies_inside(inner, outer):
    """True when polygon inner lies wholly in one hole of polygon outer."""
    piece = db.Region(inner)
    return any((piece - hole).is_empty() for hole in holes(outer))


def contact_bound(tech):
    """um: the longest stretch of tap ring that may lie between two contacts."""
    return CONTACT_PITCHES * (tech.rule("Cnt_a") + tech.rule("Cnt_b"))


def contact_stretches(ring, contacts, bound):
    """Stretches of ring farther than bound/2 (in x and in y) from every contact, longest first,
    each as (length, polygon) in the ring's units.

    Growing each contact by bound/2 covers the ring between two contacts up to bound apart, so
    what is left of the ring lies in a longer stretch. The length is the mean of what is left
    along the ring's inner and outer edges, plus the bound.
    """
    half = bound // 2
    left = (ring - contacts.sized(half, half, 2)).merged()
    outline = ring.edges()
    found = []
    for polygon in left.each():
        along = (db.Region(polygon).edges() & outline).length() / 2
        found.append((along + 2 * half, polygon))
    return sorted(found, key=lambda item: -item[0])


# CHECK
def check(layout, cell, record, tech=None):
    """Failures of one cell, each a line naming the cell; [] when it passes.

    cell is a klayout Cell of layout or its name; record is the generator's record (a dict).
    Raises CannotRun when the cell cannot be judged.
    """
    record = validate_record(record)
    cell = cell_of(layout, cell)
    name = cell.name
    if record["cell"] != name:
        raise CannotRun(f"the record is of cell {record['cell']}, not of {name}")
    rings = record["rings"]
    if not rings:
        return []
    try:
        tech = tech or Tech()
        activ = flat(layout, cell, tech, "Activ")
        gate = flat(layout, cell, tech, "GatPoly")
        psd = flat(layout, cell, tech, "pSD")
        nwell = flat(layout, cell, tech, "NWell")
        metal1 = flat(layout, cell, tech, "Metal1")
        contact = flat(layout, cell, tech, "Cont")
        resistor = flat(layout, cell, tech, "PolyRes")
        mim = flat(layout, cell, tech, "MIM")
        nsd_block = flat(layout, cell, tech, "nSD", "block")
        diode = flat(layout, cell, tech, "Recog", "diode")
        bound = contact_bound(tech)
    except KitError as error:
        raise CannotRun(f"cell {name}: {error}") from None

    # A resistor's body and a MIM plate are held by the ring as a channel is.
    channels = (activ & gate).merged() + resistor.merged() + mim.merged()
    if channels.is_empty():
        raise CannotRun(f"cell {name}: a ring is asked but the cell has no device channel (Activ and GatPoly), "
                        "resistor body (PolyRes) or MIM")

    # TAPS OF EACH FORM, the n+ taps as the kit's LVS deck derives ntap
    n_active = (activ - psd - nsd_block - diode - gate).merged()
    judged = {"ptap1": (((activ & psd) - nwell).merged(), channels)}
    if "ntap1" in rings:
        pmos = (channels & psd).merged()
        if pmos.is_empty():
            raise CannotRun(f"cell {name}: an ntap1 ring is asked but the cell has no pmos channel "
                            "(Activ, GatPoly and pSD)")
        judged["ntap1"] = ((n_active & nwell).merged(), pmos)

    failures = []
    found = {}
    for kind in rings:
        taps, around = judged[kind]
        ring_failures, found[kind] = _ring_failures(layout, name, FORMS[kind], taps, around, metal1,
                                                    contact & metal1, bound)
        failures += ring_failures
        if kind == "ntap1":
            failures += _well_failures(layout, name, n_active, around, nwell)

    # NESTING, from the inside out
    for inner, outer in zip(rings, rings[1:]):
        if found[inner] is not None and found[outer] is not None and not lies_inside(found[inner], found[outer]):
            failures.append(f"{NAME}: {name}: {inner} ring is not inside the {outer} ring")
    return failures


def _ring_failures(layout, name, form, taps, channels, metal1, contacts, bound):
    """(failures, the closed tap ring's polygon or None) of one ring form.

    The strap is judged only where it lies on the closed tap ring, because Metal1 that bridges
    the PCells' own tie rings or the rails to the ring splits any hole of the merged Metal1.
    """
    count = channels.count()
    failures = []
    ring, held = best_hole(taps, channels)
    judged = [(form["label"], form["taps"], taps, ring, held)]
    if ring is not None:
        strap = (metal1 & db.Region(ring)).merged()
        what = f"Metal1 over the closed {form['label']} ring"
        judged.append((form["strap"], what, strap, *best_hole(strap, channels)))
    for label, what, region, closed, held in judged:
        if closed is not None:
            continue
        if region.is_empty():
            why = f"the cell has no {what}"
        elif held == 0:
            why = f"no {what} polygon has a hole that holds a device channel"
        else:
            why = f"the best {what} hole holds {held} of them"
        failures.append(
            f"{NAME}: {name}: {label} ring not closed around all {count} {form['channels']}: {why}"
        )
    if ring is not None:
        failures += _contact_failures(layout, name, form["label"], db.Region(ring), contacts, bound)
    return failures, ring


def _well_failures(layout, name, n_active, channels, nwell):
    """The NWell must cover the whole n+ Activ ring, or the ring does not tie the well all round."""
    ring, _ = best_hole(n_active, channels)
    if ring is None:
        return []
    outside = db.Region(ring) - nwell
    if outside.is_empty():
        return []
    largest = max(outside.each(), key=lambda polygon: polygon.area())
    where = largest.bbox().center().to_dtype(layout.dbu)
    area = outside.area() * layout.dbu ** 2
    return [
        f"{NAME}: {name}: ntap1 NWell not closed under the ring: {area:.3f} um2 of its n+ Activ lies "
        f"outside NWell, near ({where.x:.3f}, {where.y:.3f})"
    ]


def _contact_failures(layout, name, label, ring, contacts, bound):
    """A tap ties only where a contact joins it to the Metal1 strap."""
    joined = (contacts & ring).merged()
    if joined.is_empty():
        return [f"{NAME}: {name}: {label} ring has no contact to its Metal1 strap"]
    bound_dbu = int(round(bound / layout.dbu))
    stretches = contact_stretches(ring, joined, bound_dbu)
    if not stretches:
        return []
    length, polygon = stretches[0]
    where = polygon.bbox().center().to_dtype(layout.dbu)
    return [
        f"{NAME}: {name}: {label} ring has {len(stretches)} stretch(es) without contacts longer than "
        f"{bound:g} um ({CONTACT_PITCHES} contact pitches); the longest is at least "
        f"{length * layout.dbu:.3f} um, near ({where.x:.3f}, {where.y:.3f})"
    ]


# COMMAND LINE
def run_pair(gds, record_path, tech=None):
    """(status, lines) of one GDS and its record."""
    def judge(layout, cell, record):
        failures = check(layout, cell, record, tech)
        verdict = "pass" if record["rings"] else "no ring asked"
        return failures, [] if failures else [f"{NAME}: {cell.name}: {verdict}"]
    return judge_pair(NAME, gds, record_path, load_record, judge)


def main(argv=None):
    return run_checks(NAME, run_pair, argv)


if __name__ == "__main__":
    sys.exit(main())
