import math
from fractions import Fraction

from zebwire.geometry import lengths
from zebwire.primitives.unitarray import ArrayError, unit_array
from zebwire.tech import Tech


def ratio_text(counts):
    return ":".join(str(count) for count in counts)


def units_for(ratio, scale=True):
    """Units of each device for a ratio, and the factor applied to reach them.

    On a point-symmetric array only the centre slot takes a lone unit, so at most one device
    may have an odd number of units. Otherwise every count is doubled, or the ratio is refused.
    """
    if len(ratio) < 2:
        raise ArrayError(f"ratio {ratio_text(ratio)}: a mirror needs an input and at least one output")
    for count in ratio:
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ArrayError(f"ratio {ratio_text(ratio)}: every count must be a whole number of 1 or more")
    odd = sum(count % 2 for count in ratio)
    if odd <= 1:
        return list(ratio), 1
    if not scale:
        raise ArrayError(
            f"ratio {ratio_text(ratio)} cannot be placed on a common centroid: {odd} devices have an odd "
            f"number of units and only one can take the array's centre; give "
            f"{ratio_text([2 * count for count in ratio])}"
        )
    return [2 * count for count in ratio], 2


def choose_rows(total, rows, unit_pitch):
    """Rows for total units: the ones asked, or those that make the array closest to square."""
    if rows is not None:
        if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
            raise ArrayError(f"rows {rows!r}: give a whole number of 1 or more")
        if total % rows:
            fits = [count for count in range(1, total + 1) if total % count == 0]
            raise ArrayError(f"{total} units do not fill {rows} rows evenly; they fill {', '.join(map(str, fits))} rows")
        return rows
    width, height = unit_pitch

    def squareness(count):
        columns = total // count + 2
        return abs(math.log(columns * width / (count * height)))
    return min((count for count in range(1, total + 1) if total % count == 0), key=lambda count: (squareness(count), count))


def pattern(counts, rows):
    """Device indices on a rows x columns grid, point-symmetric about its centre.

    Each device takes pairs of slots that face each other through the centre, and the one with
    an odd count takes the centre. Pairs go in reading order to the device furthest behind its
    share, so every device is spread across the array.
    """
    total = sum(counts)
    columns = total // rows
    slots = [None] * total
    odd = [index for index, count in enumerate(counts) if count % 2]
    if odd:
        slots[total // 2] = odd[0]
    pairs = [count // 2 for count in counts]
    every = sum(pairs)
    given = [0] * len(counts)
    for step in range(every):
        behind = [Fraction((step + 1) * pairs[index], every) - given[index] for index in range(len(counts))]
        chosen = max(range(len(counts)), key=lambda index: (behind[index], -index))
        given[chosen] += 1
        slots[step] = chosen
        slots[total - 1 - step] = chosen
    return [slots[row * columns:(row + 1) * columns] for row in range(rows)]


def mirror(layout, name, kind, w, l, ratio, nets, current_ma, rows=None, scale=True, tech=None):
    """A current mirror of kind (nmosHV or pmosHV) units of w by l um in a common-centroid array.

    ratio counts the units of the input and of each output, for example (1, 4) or (1, 1, 2).
    nets names the input drain (which is also the common gate), each output drain, the source
    rail and the body: {"in": ..., "out": [...], "source": ..., "body": ...}. Each row ends in a
    dummy at each side. Returns the cell and a dict of its record, ports and rails.
    """
    tech = tech or Tech()
    lengths(name, w=w, l=l)
    counts, factor = units_for(tuple(ratio), scale)
    outputs = list(nets.get("out", []))
    if len(outputs) != len(counts) - 1:
        raise ArrayError(f"{name}: ratio {ratio_text(ratio)} has {len(counts) - 1} outputs but {len(outputs)} output nets")
    drains = [nets["in"]] + outputs
    if len(set(drains)) != len(drains) or nets["source"] in drains:
        raise ArrayError(f"{name}: the input, output and source nets must differ")
    rough_pitch = (l + 1.3, w + 3.0)    # um, for the aspect of the rows only
    rows = choose_rows(sum(counts), rows, rough_pitch)

    names = [f"M{index}" for index in range(len(counts))]
    grid = [[names[index] for index in row] for row in pattern(counts, rows)]
    devices = {device: {"G": nets["in"], "D": drain} for device, drain in zip(names, drains)}
    cell, built = unit_array(layout, name, kind, w, l, grid, devices, nets["source"], nets["body"],
                             gate_nets=[nets["in"]], drain_nets=drains,
                             exits={net: "east" for net in drains}, current_ma=current_ma, tech=tech)
    built["array"].update({"ratio": list(ratio), "units": counts, "factor": factor})
    if factor != 1:
        print(f"mirror {name}: ratio {ratio_text(ratio)} placed as {ratio_text(counts)} units for a common centroid")
    return cell, built
