import heapq
import math
import sys
from itertools import combinations, count
from pathlib import Path

from zebwire.checks.common import CannotRun, cell_of, db, flat, judge_pair, read_json, record_cell
from zebwire.checks.common import main as run_checks
from zebwire.tech import KitError, Tech

NAME = "latchup"
RULE = "LU_b"

# The farthest point of an area is searched by branch and bound to this many database units.
# An area passes when its farthest point lies at most twice this past the limit and fails when
# it lies more than once this past, so on a 1 nm grid the verdict is exact to 1 pm.
TOLERANCE_DBU = 0.0005
PIECE_BUDGET = 200_000             # triangles split per N+ area, beyond which the check does not guess

# The part named in a failure is the area less the ties grown by a polygon inscribed in the
# circle of the limit, so it holds the whole part past the limit and a little more. Its edge
# toward the ties lies short of the limit by at most the polygon's sagitta (1.5 nm at 20 um) and
# one database unit, more along an edge that meets that circle at a grazing angle.
CIRCLE_VERTICES = 256


# RECORD
def load_record(path):
    record = read_json(path)
    record_cell(record, str(Path(path)))
    return record


# LAYERS
def derive(layout, cell, tech):
    """(N+ areas, substrate ties, p+ Activ in PWell without a contact), each merged.

    N+ Activ and PWell are derived as the kit's deck derives nactiv, pwell and nact_fet, which
    matches the rule text's N+Activ (Activ and nSD) and PWell (neither NWell nor PWell:block).
    Nothing takes the gate out of N+Activ, so the channel is part of its device's N+ area. Like
    the deck, we leave out the rule text's nSD:drawing and PWell:drawing, which are drawn only in
    the rhigh resistor and for the kit's internal use. The deck also cuts a 1 nm line along the
    edge of DigiSub out of PWell, which we leave out because it moves no distance by more than
    1 nm. Unlike the deck's ptap, a tie must hold a contact, because p+ Activ without one is tied
    to nothing.
    """
    activ = flat(layout, cell, tech, "Activ")
    psd = flat(layout, cell, tech, "pSD")
    nwell = flat(layout, cell, tech, "NWell")
    contact = flat(layout, cell, tech, "Cont")
    nsd_block = flat(layout, cell, tech, "nSD", "block")
    pwell_block = flat(layout, cell, tech, "PWell", "block")

    not_pwell = nwell + pwell_block
    nplus = (activ - psd - nsd_block - not_pwell).merged()
    ptap = ((activ & psd) - not_pwell).merged()
    ties = ptap.interacting(contact & ptap)
    return nplus, ties, ptap.not_interacting(ties)


# DISTANCE
def tie_edges(ties):
    """Every edge of the ties, holes included, as (x1, y1, x2, y2) in database units."""
    return [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for polygon in ties.each() for edge in polygon.each_edge()]


def to_edge(x, y, edge):
    x1, y1, x2, y2 = edge
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else min(1.0, max(0.0, ((x - x1) * dx + (y - y1) * dy) / length))
    return math.hypot(x - x1 - t * dx, y - y1 - t * dy)


def peak(triangle, first, second):
    """(value, point): the greatest of the lesser of two planes over a triangle, each plane given
    by its values at the corners. The lesser of two planes has its ridge where they cross, so it
    peaks at a corner or where that ridge meets a side."""
    best = (-math.inf, None)
    for i in range(3):
        j = (i + 1) % 3
        best = max(best, (min(first[i], second[i]), triangle[i]))
        gap_i, gap_j = first[i] - second[i], first[j] - second[j]
        if gap_i * gap_j < 0:
            t = gap_i / (gap_i - gap_j)
            (xi, yi), (xj, yj) = triangle[i], triangle[j]
            best = max(best, (first[i] + t * (first[j] - first[i]), (xi + t * (xj - xi), yi + t * (yj - yi))))
    return best


def bounds(triangle, edges):
    """(upper, lower, point) of the distance to the ties over a triangle of the area.

    The distance to one edge is convex, so over the triangle it lies under the plane through its
    corner values. The least of these planes therefore bounds the distance to the nearest tie
    from above. Taking the least of two planes at a time keeps the bound tight on the ridge
    midway between two parallel tie edges, where every point is equally far. Every corner, and
    every point where a bound peaks, lies in the area, so the farthest of them bounds it from
    below. The two bounds differ by at most the triangle's longest side.
    """
    rows = [[to_edge(x, y, edge) for edge in edges] for x, y in triangle]
    columns = list(zip(*rows))
    lower, point = max((min(row), corner) for row, corner in zip(rows, triangle))
    upper = min(max(column) for column in columns)

    # An edge at least upper away from every point of the triangle cannot lower the bound.
    side = diameter(triangle)
    near = [column for column in columns if min(column) - side < upper]
    for a, b in combinations(near, 2):
        value, where = peak(triangle, a, b)
        if value < upper:
            upper = value
            distance = min(to_edge(*where, edge) for edge in edges)
            if distance > lower:
                lower, point = distance, where
    return upper, lower, point


def halves(triangle):
    """The two triangles either side of the line from the middle of the longest side to the
    opposite corner."""
    i = max(range(3), key=lambda k: math.dist(triangle[k], triangle[(k + 1) % 3]))
    a, b, c = triangle[i], triangle[(i + 1) % 3], triangle[(i + 2) % 3]
    middle = ((a[0] + b[0]) / 2, (a[1] + b[1]) / 2)
    return [(a, middle, c), (middle, b, c)]


def diameter(triangle):
    return max(math.dist(triangle[k], triangle[(k + 1) % 3]) for k in range(3))


def triangles(area):
    """The area in triangles, from its trapezoids."""
    for trapezoid in area.decompose_trapezoids():
        corners = [(float(p.x), float(p.y)) for p in trapezoid.each_point()]
        for k in range(1, len(corners) - 1):
            triangle = (corners[0], corners[k], corners[k + 1])
            (x0, y0), (x1, y1), (x2, y2) = triangle
            if (x1 - x0) * (y2 - y0) != (x2 - x0) * (y1 - y0):
                yield triangle


def near_edges(box, edges):
    """The edges that can be nearest to some point of box; the rest only cost time."""
    corners = [(box.left, box.bottom), (box.left, box.top), (box.right, box.bottom), (box.right, box.top)]
    reach = min(max(to_edge(x, y, edge) for x, y in corners) for edge in edges)

    def gap(edge):
        x1, y1, x2, y2 = edge
        dx = max(min(x1, x2) - box.right, box.left - max(x1, x2), 0)
        dy = max(min(y1, y2) - box.top, box.bottom - max(y1, y2), 0)
        return math.hypot(dx, dy)

    return [edge for edge in edges if gap(edge) <= reach]


def farthest(area, edges, limit):
    """(distance, point) in database units. When some point of area lies farther than limit from
    every tie edge, it is the farthest point, to TOLERANCE_DBU. Otherwise it is the farthest point
    found before every part of the area was shown to lie within limit.

    Branch and bound over triangles of the area, the triangle of greatest upper bound first.
    """
    edges = near_edges(area.bbox(), edges)
    heap = []
    order = count()
    best, where = -1.0, None

    def push(triangle):
        nonlocal best, where
        upper, lower, point = bounds(triangle, edges)
        if lower > best:
            best, where = lower, point
        heapq.heappush(heap, (-upper, next(order), triangle))

    for triangle in triangles(area):
        push(triangle)

    split = 0
    while heap and -heap[0][0] > max(limit, best) + TOLERANCE_DBU:
        _, _, triangle = heapq.heappop(heap)
        if diameter(triangle) <= TOLERANCE_DBU:
            continue
        split += 1
        if split > PIECE_BUDGET:
            raise CannotRun(f"the farthest point of an N+ area is not found within {PIECE_BUDGET} steps")
        for half in halves(triangle):
            push(half)
    return best, where


def inscribed_circle(radius):
    """A polygon on the grid whose every vertex lies within radius of the origin."""
    points = []
    for index in range(CIRCLE_VERTICES):
        angle = 2 * math.pi * index / CIRCLE_VERTICES
        point = db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle)))
        if not points or point != points[-1]:
            points.append(point)
    return db.Polygon(points)


# CHECK
def box_text(box):
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})"


def judge(layout, cell, record, tech=None):
    """(failures, number of N+ areas, limit in um) of one cell."""
    name = record_cell(record, "record")
    cell = cell_of(layout, cell)
    if name != cell.name:
        raise CannotRun(f"the record is of cell {name}, not of {cell.name}")
    try:
        tech = tech or Tech()
        limit = tech.drc_rule(RULE)
        nplus, ties, bare = derive(layout, cell, tech)
    except KitError as error:
        raise CannotRun(f"cell {cell.name}: {error}") from None

    dbu = layout.dbu
    areas = sorted(nplus.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    prefix = f"{NAME}: {cell.name}: LU.b: N+ area"
    if areas and ties.is_empty():
        why = "the cell has no substrate tie (p+ Activ with a contact in PWell)"
        if not bare.is_empty():
            why += f", and its {bare.count()} p+ Activ area(s) in PWell hold no contact"
        failures = [f"{prefix} {box_text(area.bbox().to_dtype(dbu))} has no tie within {limit:g} um: {why}"
                    for area in areas]
        return failures, len(areas), limit

    edges = tie_edges(ties)
    reach = limit / dbu
    grown = None
    failures = []
    for area in areas:
        distance, point = farthest(area, edges, reach)
        if distance <= reach + TOLERANCE_DBU:
            continue
        if grown is None:
            grown = ties.minkowski_sum(inscribed_circle(reach)).merged()
        part = db.Region(area) - grown
        where = box_text(part.bbox().to_dtype(dbu)) if not part.is_empty() else "a sliver under the grid"
        failures.append(
            f"{prefix} {box_text(area.bbox().to_dtype(dbu))} is more than {limit:g} um from every substrate "
            f"tie in {where}; its farthest point ({point[0] * dbu:.4f}, {point[1] * dbu:.4f}) is "
            f"{distance * dbu:.4f} um from the nearest tie"
        )
    return failures, len(areas), limit


def check(layout, cell, record, tech=None):
    """Failures of one cell, each a line naming the cell; [] when it passes.

    cell is a klayout Cell of layout or its name; record is the generator's record (a dict), of
    which only the cell name is read. Raises CannotRun when the cell cannot be judged.
    """
    return judge(layout, cell, record, tech)[0]


# COMMAND LINE
def run_pair(gds, record_path, tech=None):
    """(status, lines) of one GDS and its record."""
    def verdict(layout, cell, record):
        failures, areas, limit = judge(layout, cell, record, tech)
        if failures:
            return failures, []
        if areas == 0:
            return [], [f"{NAME}: {cell.name}: pass: no N+ area outside NWell and PWell:block"]
        return [], [f"{NAME}: {cell.name}: pass: every part of its {areas} N+ area(s) lies within "
                    f"{limit:g} um of a substrate tie"]
    return judge_pair(NAME, gds, record_path, load_record, verdict)


def main(argv=None):
    return run_checks(NAME, run_pair, argv)


if __name__ == "__main__":
    sys.exit(main())
