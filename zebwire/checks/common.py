import json
import math
import sys
from pathlib import Path

try:
    import pya as db
except ImportError:
    import klayout.db as db

from zebwire.tech import Tech

PASS, FAIL, CANNOT_RUN = 0, 1, 2


class CannotRun(Exception):
    """The check cannot judge this cell: its inputs are missing, garbled or hold nothing to judge."""


def is_number(value):
    """A finite int or float of a record, never a bool."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return False
    try:
        return math.isfinite(value)
    except OverflowError:
        return False


def read_json(path):
    """The parsed record at path, or CannotRun saying why it cannot be read."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CannotRun(f"{path}: record is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CannotRun(f"{path}: cannot read the record: {error}") from None

    # Python's JSON reader takes NaN and Infinity unless told otherwise
    def refuse(constant):
        raise CannotRun(f"{path}: record holds {constant}, which is not a number")

    try:
        return json.loads(text, parse_constant=refuse)
    except json.JSONDecodeError as error:
        raise CannotRun(f"{path}:{error.lineno}: record is not JSON: {error.msg}") from None
    except (ValueError, RecursionError) as error:
        raise CannotRun(f"{path}: record cannot be read: {error}") from None


def record_cell(record, where):
    """The cell that a record is of, or CannotRun when it is no object or names no cell."""
    if not isinstance(record, dict):
        raise CannotRun(f"{where}: not a JSON object")
    cell = record.get("cell")
    if not isinstance(cell, str) or not cell:
        raise CannotRun(f"{where}: no cell name (key 'cell')")
    return cell


def instances_of(device, where):
    """A device's list of instance objects, or CannotRun when it has none or one is no object."""
    name = device["name"]
    instances = device.get("instances")
    if not isinstance(instances, list) or not instances:
        raise CannotRun(f"{where}: device {name} has no instances")
    for number, instance in enumerate(instances):
        if not isinstance(instance, dict):
            raise CannotRun(f"{where}: device {name} instance {number} is not an object")
    return instances


def load_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"{path}: layout is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:  # klayout raises RuntimeError for a file it cannot read
        raise CannotRun(f"{path}: cannot read the layout: {error}") from None
    return layout


def cell_of(layout, cell):
    if isinstance(cell, str):
        found = layout.cell(cell)
        if found is None:
            raise CannotRun(f"cell {cell} is not in the layout")
        return found
    if cell is None:
        raise CannotRun("no cell given")
    return cell


def flat(layout, cell, tech, name, purpose="drawing"):
    """Every shape of a kit layer in cell and below it, merged, in the layout's units."""
    layer, datatype = tech.layer(name, purpose)
    region = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer == layer and info.datatype == datatype:
            region += db.Region(cell.begin_shapes_rec(index))
    return region.merged()


def judge_pair(name, gds, record_path, load_record, judge):
    """(status, lines) of one GDS and its record. judge(layout, cell, record) gives the failure lines
    and the lines to print when there are none."""
    try:
        record = load_record(record_path)
    except CannotRun as error:
        return CANNOT_RUN, [f"{name}: {record_path}: cannot run: {error}"]
    cell = record["cell"]
    try:
        layout = load_layout(gds)
        if layout.cell(cell) is None:
            raise CannotRun(f"{gds}: no cell {cell} in the layout")
        failures, lines = judge(layout, layout.cell(cell), record)
    except CannotRun as error:
        return CANNOT_RUN, [f"{name}: {cell}: cannot run: {error}"]
    return (FAIL if failures else PASS), failures + lines


def main(name, run_pair, argv=None):
    """Run a check over GDS and record pairs; the exit status is the worst of them."""
    args = sys.argv[1:] if argv is None else list(argv)
    if not args or len(args) % 2:
        print(f"usage: python3 -m zebwire.checks.{name} GDS RECORD_JSON [GDS RECORD_JSON ...]", file=sys.stderr)
        return CANNOT_RUN
    try:
        tech = Tech()
    except Exception as error:  # a kit that cannot be read, or anything else: the check did not run
        print(f"{name}: cannot run: {error}")
        return CANNOT_RUN
    status = PASS
    for gds, record_path in zip(args[0::2], args[1::2]):
        try:
            result, lines = run_pair(gds, record_path, tech)
        except Exception as error:  # an unforeseen error: the check did not run, so it did not pass
            result, lines = CANNOT_RUN, [f"{name}: {gds}: cannot run: {type(error).__name__}: {error}"]
        for line in lines:
            print(line)
        status = max(status, result)
    return status
