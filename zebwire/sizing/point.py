import json
import math
from dataclasses import fields
from pathlib import Path

from zebwire.sizing import netlist
from zebwire.sizing.netlist import Point

ROOT = Path(__file__).resolve().parents[2]
CHOSEN = ROOT / "schematic" / "lna.point.json"
SCHEMATIC = ROOT / "schematic" / "lna.spice"

GENERATED = """\
* lna, the EGSM LNA from kit devices and the inductor2 model
* Written by `python3 -m zebwire.sizing.lna schematic` from schematic/lna.point.json, which the
* sizing search chose; edit the generator or rerun the search, not this file.
"""


# finger counts of a reference output, one of which may be zero
SHARES = (("replica_ptat", "replica_ctat"), ("tail_ptat", "tail_ctat"))


class PointError(ValueError):
    """A design point file that is missing, garbled or names a variable the LNA does not have."""


def read(path=CHOSEN):
    path = Path(path)
    try:
        data = json.loads(path.read_text(), parse_constant=lambda name: math.nan)
    except FileNotFoundError:
        raise PointError(f"{path}: no design point file") from None
    except json.JSONDecodeError as error:
        raise PointError(f"{path}: not JSON: {error.msg} at line {error.lineno}") from None
    if not isinstance(data, dict) or not isinstance(data.get("point"), dict):
        raise PointError(f"{path}: no 'point' table")
    table = data["point"]
    known = {field.name: field for field in fields(Point)}
    unknown = sorted(set(table) - set(known))
    if unknown:
        raise PointError(f"{path}: unknown design variable(s) {', '.join(unknown)}")
    missing = sorted(set(known) - set(table))
    if missing:
        raise PointError(f"{path}: design variable(s) {', '.join(missing)} missing")
    values = {}
    for name, value in table.items():
        kind = type(getattr(Point(), name))
        if kind is bool:
            if not isinstance(value, bool):
                raise PointError(f"{path}: {name} is {value!r}, not true or false")
        elif kind is int:
            least = 0 if any(name in pair for pair in SHARES) else 1
            if isinstance(value, bool) or not isinstance(value, int) or value < least:
                raise PointError(f"{path}: {name} is {value!r}, not a whole number of at least {least}")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PointError(f"{path}: {name} is {value!r}, not a number above zero")
        values[name] = kind(value)
    for pair in SHARES:
        if not any(values[name] for name in pair):
            raise PointError(f"{path}: {' and '.join(pair)} are both zero")
    return Point(**values), data


def write(point, origin, path=CHOSEN):
    data = {"generated": "by python3 -m zebwire.sizing.lna choose, from the sizing search's results",
            "origin": origin, "point": point.as_dict()}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def schematic_text(point):
    return GENERATED + netlist.schematic(point)
