from zebwire.primitives.unitarray import ArrayError, unit_array
from zebwire.tech import Tech


def pattern(units, rows):
    """ABBA groups along each row, turned to BAAB on every other row, so each row is symmetric."""
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ArrayError(f"units {units!r}: give a whole number of units for each side")
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise ArrayError(f"rows {rows!r}: give a whole number of 1 or more")
    if units % rows or (units // rows) % 2:
        fits = [count for count in range(1, units + 1) if units % count == 0 and (units // count) % 2 == 0]
        works = f"{units} units fill {', '.join(map(str, fits))} rows" if fits else "an odd count fills no row"
        raise ArrayError(
            f"{units} units of each side in {rows} rows: each row must hold an even number of each side "
            f"for ABBA groups; {works}"
        )
    groups = units // rows // 2
    rows_out = []
    for row in range(rows):
        group = ["A", "B", "B", "A"] if row % 2 == 0 else ["B", "A", "A", "B"]
        rows_out.append(group * groups)
    return rows_out


def diffpair(layout, name, w, l, units, nets, current_ma, rows=1, tech=None):
    """An nmosHV differential pair of two devices of units each, interdigitated ABBA with a dummy at
    each end of every row.

    nets names {"ga", "gb", "da", "db", "source", "body"}. Side A leaves on the west and side B on
    the east, so both drains and both gates run the same length and cross the same wires.
    """
    tech = tech or Tech()
    for key in ("ga", "gb", "da", "db", "source", "body"):
        if key not in nets:
            raise ArrayError(f"{name}: no net for {key}")
    signals = [nets[key] for key in ("ga", "gb", "da", "db", "source")]
    if len(set(signals)) != len(signals):
        raise ArrayError(f"{name}: the gate, drain and source nets must all differ")
    grid = [[f"M{side}" for side in row] for row in pattern(units, rows)]
    devices = {"MA": {"G": nets["ga"], "D": nets["da"]}, "MB": {"G": nets["gb"], "D": nets["db"]}}
    exits = {nets["ga"]: "west", nets["da"]: "west", nets["gb"]: "east", nets["db"]: "east"}
    cell, built = unit_array(layout, name, "nmosHV", w, l, grid, devices, nets["source"], nets["body"],
                             gate_nets=[nets["ga"], nets["gb"]], drain_nets=[nets["da"], nets["db"]],
                             exits=exits, current_ma=current_ma, tech=tech)
    built["array"]["units"] = [units, units]
    return cell, built
