import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from zebwire.sizing import noise, spice
from zebwire.sizing.point import SCHEMATIC

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
SUPPLY_MOST = 5.8       # mA, the budget that leaves 0.2 mA of the row for extraction and mismatch

# (process, resistor and capacitor corner, temperature, vdd): the low supply at both ends, the
# transistor corners against the opposite passives, and ss and ff with bcs resistors when hot
CROSSINGS = [
    ("ss", "wcs", -40, 3.0),
    ("ff", "bcs", 125, 3.0),
    *[("ss", "bcs", temp, 3.3) for temp in (-40, 27, 125)],
    *[("ff", "wcs", temp, 3.3) for temp in (-40, 27, 125)],
    ("ff", "bcs", 125, 3.3),
]

# figure: (specification row, unit)
HELD = {
    "idd_ma": ("supply_current", "mA"),
    "gain_min_db": ("gain", "dB"),
    "ripple_db": ("ripple", "dB"),
    "s11_max_db": ("s11", "dB"),
    "nf_max_db": ("nf", "dB"),
}


def body(deck, schematic):
    """The deck's lines after its title, without .end, behind the schematic's subcircuit."""
    lines = [line for line in Path(deck).read_text().splitlines()[1:] if line.strip().lower() != ".end"]
    return Path(schematic).read_text() + "\n".join(lines) + "\n"


def bounds(limits=LIMITS):
    """figure: (least, most) from the specification's rows, the supply held to the budget instead."""
    table = tomllib.loads(Path(limits).read_text())
    rows = {row["name"]: row for row in table.get("spec", [])}
    found = {}
    for figure, (row, _) in HELD.items():
        if row not in rows:
            raise ValueError(f"{limits}: no row {row}")
        found[figure] = (rows[row].get("min", -math.inf), rows[row].get("max", math.inf))
    found["idd_ma"] = (-math.inf, min(found["idd_ma"][1], SUPPLY_MOST))
    return found, table.get("corner", [{}])[0].get("params", {})


def run(schematic=SCHEMATIC, folder="build/sizing/crossings", workers=4):
    _, params = bounds()
    texts = {name: body(BENCHES / f"{name}.sp", schematic) for name in ("op", "rf", "noise")}

    def one(crossing):
        process, passives, temp, vdd = crossing
        run_folder = Path(folder) / f"{process}_{passives}_{temp}C_{vdd:g}V"
        settings = dict(corner=process, temp=temp, res=passives, cap=passives, vdd=vdd)
        printed = spice.run(run_folder / "op", "LNA operating point at a crossing", texts["op"],
                            figures=("idd_ma", "iref_ua"), **settings)
        printed |= spice.run(run_folder / "rf", "LNA gain and match at a crossing", texts["rf"],
                             figures=("gain_min_db", "ripple_db", "s11_max_db"), **settings)
        spice.run(run_folder / "noise", "LNA noise at a crossing", texts["noise"], **settings)
        names, rows = noise.read_raw(run_folder / "noise" / "noise.raw")
        printed["nf_max_db"] = noise.figure(names, rows, params["t0"], params["rs"])["nf_max_db"]
        return crossing, printed

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, CROSSINGS))


def judge(results, held=None):
    """Lines to print for each crossing and the worst of each figure, and the exit status: 1 when any misses."""
    held = held or bounds()[0]
    if not results:
        return ["crossings: fail, no crossing was run"], 1
    lines = []
    misses = 0
    for (process, passives, temp, vdd), printed in results:
        missing = [figure for figure in held if not math.isfinite(printed.get(figure, math.nan))]
        if missing:
            raise ValueError(f"{process} with {passives} passives, {temp} C: no figure {', '.join(missing)}")
        marks = []
        for figure, (least, most) in held.items():
            if printed[figure] < least:
                marks.append(f"{figure} under {least:g}")
            elif printed[figure] > most:
                marks.append(f"{figure} over {most:g}")
        misses += bool(marks)
        values = ", ".join(f"{figure} {printed[figure]:.4f}" for figure in held)
        lines.append(f"crossings: {process} with {passives} passives, {temp} C, {vdd:g} V: {values}"
                     + (f"; {', '.join(marks)}" if marks else ""))
    for figure, (least, _) in held.items():
        pick = min if math.isfinite(least) else max
        worst = pick(results, key=lambda item: item[1][figure])
        (process, passives, temp, vdd), printed = worst
        lines.append(f"crossings: worst {figure} {printed[figure]:.4f} {HELD[figure][1]} at {process} with {passives} "
                     f"passives, {temp} C, {vdd:g} V")
    lines.append(f"crossings: {misses} of {len(results)} crossings miss a row or the supply budget")
    return lines, 1 if misses else 0


def main(arguments):
    schematic = arguments[0] if arguments else SCHEMATIC
    try:
        results = run(schematic)
        lines, status = judge(results)
    except (spice.SpiceError, noise.NoiseError, OSError, ValueError, KeyError) as error:
        print(f"crossings: fail, {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
