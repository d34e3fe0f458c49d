"""Spiral formula gap: modified Wheeler against current sheet for every inductor2 in the netlists.

usage: python3 benches/spiral_formulas.py NETLIST [NETLIST ...]
"""
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from zebwire.primitives.spiral import current_sheet, formula_gap_pct, wheeler  # noqa: E402

DEVICE = "inductor2"
PARAMETERS = ("w", "s", "d", "nr_r")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", re.IGNORECASE)


class BenchError(Exception):
    pass


def spice_number(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise BenchError(f"{where}: '{text}' is not a number")
    value = float(match.group(1)) * SCALE[match.group(2).lower()]
    if not math.isfinite(value):
        raise BenchError(f"{where}: '{text}' is out of range")
    return value


def lines(path):
    """Logical lines of a SPICE netlist, continuations joined and comments dropped, with the
    number of each one's first physical line."""
    try:
        text = Path(path).read_text()
    except (FileNotFoundError, IsADirectoryError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read ({error.__class__.__name__})") from None
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BenchError(f"{path}:{number}: a continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def inductors(path):
    """(instance, w um, s um, d um, nr_r) of every inductor2 instance in the netlist."""
    found = []
    for number, line in lines(path):
        tokens = line.split()
        names = [token.lower() for token in tokens]
        if not names[0].startswith("x") or DEVICE not in names:
            continue
        where = f"{path}:{number}: {tokens[0]}"
        values = {}
        for token in tokens[names.index(DEVICE) + 1:]:
            key, equals, value = token.partition("=")
            if not equals or not value:
                raise BenchError(f"{where}: cannot read '{token}'")
            if key.lower() in values:
                raise BenchError(f"{where}: {key} is given twice")
            values[key.lower()] = value
        missing = [key for key in PARAMETERS if key not in values]
        if missing:
            raise BenchError(f"{where}: no {', '.join(missing)}")
        w, s, d = (spice_number(values[key], where) * 1e6 for key in ("w", "s", "d"))
        turns = spice_number(values["nr_r"], where)
        if turns != int(turns):
            raise BenchError(f"{where}: nr_r = {values['nr_r']} is not a whole number of turns")
        if turns < 1:
            raise BenchError(f"{where}: nr_r = {values['nr_r']}: a spiral needs 1 turn or more")
        for key, size in (("w", w), ("s", s), ("d", d)):
            if not size > 0:
                raise BenchError(f"{where}: {key} = {values[key]}: w, s and d must be above zero")
        found.append((tokens[0], w, s, d, int(turns)))
    return found


def main(paths):
    if not paths:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    worst = None
    try:
        for path in paths:
            spirals = inductors(path)
            if not spirals:
                raise BenchError(f"{path}: no {DEVICE} instance")
            for name, w, s, d, turns in spirals:
                try:
                    figures = [wheeler(w, s, d, turns), current_sheet(w, s, d, turns), formula_gap_pct(w, s, d, turns)]
                except (ArithmeticError, ValueError):
                    figures = [math.nan]
                if not all(math.isfinite(value) for value in figures):
                    raise BenchError(f"{path}: {name}: the formulas give no number for its w, s, d and nr_r")
                first, second, gap = figures
                print(
                    f"spiral: {path} {name} w {w:g} s {s:g} d {d:g} nr_r {turns}: modified Wheeler "
                    f"{first * 1e9:.4g} nH, current sheet {second * 1e9:.4g} nH, gap {gap:.3g} %"
                )
                if worst is None or gap > worst:
                    worst = gap
    except BenchError as error:
        print(f"spiral: {error}", file=sys.stderr)
        return 1
    print(f"formula_gap_pct = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
