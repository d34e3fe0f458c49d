import math
import sys
from collections import namedtuple
from pathlib import Path

from zebwire.checks.common import CannotRun, cell_of, db, flat, judge_pair, read_json, record_cell
from zebwire.checks.common import main as run_checks
from zebwire.tech import KitError, Tech

NAME = "widemetal"

SHOWN = 20      # failure lines per rule and cell, the first by place; the rest are counted

# SG13G2 layout rules, sections 5.16 Metal1, 5.17 Metaln and 5.25 TopMetal2
RULES = [("M1.e", "Metal1", "M1_e"), ("M1.f", "Metal1", "M1_f")]
RULES += [(f"Mn.{letter}", f"Metal{number}", f"Mn_{letter}") for number in range(2, 6) for letter in "ef"]
RULES += [("TM2.bR", "TopMetal2", "TM2_bR")]
NOT_WITHIN = {"TM2.bR": "IND"}

# The layout is judged on a grid of half a database unit. Opening a line by half the rule's
# width then takes a whole number of steps even for a width of an odd number of units.
SCALE = 2
DEPTH = 2       # steps inside a line at which its edge is tested for width, one database unit

Rule = namedtuple("Rule", "name layer space width run not_within")
Violation = namedtuple("Violation", "rule x y space run")


# RECORD
def load_record(path):
    record = read_json(path)
    record_cell(record, str(Path(path)))
    return record


# RULES
def rules(tech):
    """The judged rules with their values from the kit's DRC rule deck, in um."""
    try:
        return [
            Rule(name, layer, tech.drc_rule(key), tech.drc_rule(f"{key}_w"), tech.drc_rule(f"{key}_cr"),
                 NOT_WITHIN.get(name))
            for name, layer, key in RULES
        ]
    except KitError as error:
        raise CannotRun(str(error)) from None


def steps(value, dbu):
    """A length in um on the judging grid, snapped to a whole step when it is one within rounding."""
    exact = value / dbu * SCALE
    whole = round(exact)
    return whole if abs(exact - whole) < 1e-6 else exact


# GEOMETRY
def wide_part(metal, width, dbu):
    """Every line of metal wider than width (um), by opening. A line of exactly width is dropped
    because it erodes to nothing, and a line one database unit wider keeps one step."""
    half = math.floor(steps(width, dbu) / SCALE)
    return metal.sized(-half).sized(half)


def position(point, edge):
    """Distance of point along edge from its start, in steps."""
    along = edge.d()
    return ((point.x - edge.p1.x) * along.x + (point.y - edge.p1.y) * along.y) / math.hypot(along.x, along.y)


def wide_run(near, far, wide):
    """(run, start, end): the longest stretch of near that bounds a wide line, projected onto far
    and measured along near, or None. wide is a Shapes container of the wide part."""
    inner = near.shifted(-DEPTH)            # polygon edges run clockwise, so the inside is on the right
    strip = db.Polygon([near.p1, near.p2, inner.p2, inner.p1])
    local = db.Region([shape.polygon for shape in wide.each_overlapping(strip.bbox())])
    if local.is_empty():
        return None
    far_start, far_end = sorted((position(far.p1, near), position(far.p2, near)))
    best = None
    for piece in (db.Region(strip) & local).each():
        along = [position(point, near) for point in piece.each_point_hull()]
        start, end = max(min(along), far_start), min(max(along), far_end)
        if end > start and (best is None or end - start > best[0]):
            best = (end - start, start, end)
    return best


def centre(near, far, start, end):
    """The middle of a run of near and its foot on far, as a DPoint in steps."""
    along = near.d()
    middle = (start + end) / 2 / math.hypot(along.x, along.y)
    point = db.DPoint(near.p1.x + along.x * middle, near.p1.y + along.y * middle)
    across = far.d()
    reach = ((point.x - far.p1.x) * across.x + (point.y - far.p1.y) * across.y) / (across.x ** 2 + across.y ** 2)
    foot = db.DPoint(far.p1.x + across.x * reach, far.p1.y + across.y * reach)
    return db.DPoint((point.x + foot.x) / 2, (point.y + foot.y) / 2)


def rule_violations(rule, metal, not_within, dbu):
    """Violations of one rule on metal (merged, on the judging grid), places and lengths in um."""
    wide = wide_part(metal, rule.width, dbu)
    if not_within is not None:
        wide -= not_within
    if wide.is_empty():
        return []
    index = db.Shapes()
    index.insert(wide)

    limit, run = steps(rule.space, dbu), steps(rule.run, dbu)
    pairs = metal.space_check(math.ceil(limit), False, db.Metrics.Projection)

    # A pair of facing edges fails once, with the longer of its two runs when both lines are wide.
    found = []
    for pair in pairs.each():
        space = pair.distance()
        if space >= limit:
            continue
        best = None
        for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
            if math.hypot(near.dx(), near.dy()) <= run:
                continue
            stretch = wide_run(near, far, index)
            if stretch is not None and (best is None or stretch[0] > best[0][0]):
                best = (stretch, near, far)
        if best is None or best[0][0] <= run:
            continue
        (length, start, end), near, far = best
        place = centre(near, far, start, end)
        unit = dbu / SCALE
        found.append(Violation(rule, place.x * unit, place.y * unit, space * unit, length * unit))
    return found


def measure(layout, cell, tech):
    """(violations, judged layers) of a cell; CannotRun when it holds none of the judged layers."""
    grow = db.ICplxTrans(float(SCALE))
    judged = rules(tech)
    regions = {}
    try:
        for rule in judged:
            for name in (rule.layer, rule.not_within):
                if name is not None and name not in regions:
                    regions[name] = flat(layout, cell, tech, name).transformed(grow)
    except KitError as error:
        raise CannotRun(f"cell {cell.name}: {error}") from None
    layers = [name for name in dict.fromkeys(rule.layer for rule in judged) if not regions[name].is_empty()]
    if not layers:
        every = ", ".join(dict.fromkeys(rule.layer for rule in judged))
        raise CannotRun(f"cell {cell.name}: no drawn shapes on any judged layer ({every})")
    found = []
    for rule in judged:
        if not regions[rule.layer].is_empty():
            not_within = regions[rule.not_within] if rule.not_within else None
            found += rule_violations(rule, regions[rule.layer], not_within, layout.dbu)
    return found, layers


# REPORT
def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def report(name, found):
    """Failure lines, at most SHOWN a rule and layer, in the order of RULES and then by place."""
    groups = {}
    for violation in sorted(found, key=lambda v: (v.x, v.y)):
        groups.setdefault((violation.rule.name, violation.rule.layer), []).append(violation)
    lines = []
    for rule, layer, _ in RULES:
        group = groups.get((rule, layer), [])
        for violation in group[:SHOWN]:
            lines.append(
                f"{NAME}: {name}: {rule} on {layer} at ({violation.x:.4f}, {violation.y:.4f}): "
                f"space {um(violation.space)} um, under {violation.rule.space:g} um, "
                f"over a run of {um(violation.run)} um"
            )
        if len(group) > SHOWN:
            lines.append(f"{NAME}: {name}: {rule} on {layer}: {len(group) - SHOWN} more violations not shown")
    return lines


# CHECK
def judge_cell(layout, cell, record, tech=None):
    """(failure lines, judged layers) of one cell."""
    record_cell(record, "record")
    cell = cell_of(layout, cell)
    if record["cell"] != cell.name:
        raise CannotRun(f"the record is of cell {record['cell']}, not of {cell.name}")
    try:
        tech = tech or Tech()
    except KitError as error:
        raise CannotRun(str(error)) from None
    found, layers = measure(layout, cell, tech)
    return report(cell.name, found), layers


def check(layout, cell, record, tech=None):
    """Failures of one cell, each a line naming the cell; [] when it passes.

    cell is a klayout Cell of layout or its name; record is the generator's record (a dict).
    Raises CannotRun when the cell cannot be judged.
    """
    return judge_cell(layout, cell, record, tech)[0]


# COMMAND LINE
def run_pair(gds, record_path, tech=None):
    """(status, lines) of one GDS and its record."""
    def judge(layout, cell, record):
        failures, layers = judge_cell(layout, cell, record, tech)
        return failures, [] if failures else [f"{NAME}: {cell.name}: pass ({', '.join(layers)} judged)"]
    return judge_pair(NAME, gds, record_path, load_record, judge)


def main(argv=None):
    return run_checks(NAME, run_pair, argv)


if __name__ == "__main__":
    sys.exit(main())
