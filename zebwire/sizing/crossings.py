import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from zebwire.sizing import spice
from zebwire.sizing.point import SCHEMATIC

ROOT = Path(__file__).resolve().parents[2]
OP = ROOT / "benches" / "op.sp"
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


def body(deck, schematic):
    """The deck's lines after its title, without .end, behind the schematic's subcircuit."""
    lines = [line for line in Path(deck).read_text().splitlines()[1:] if line.strip().lower() != ".end"]
    return Path(schematic).read_text() + "\n".join(lines) + "\n"


def run(schematic=SCHEMATIC, folder="build/sizing/crossings", workers=4):
    text = body(OP, schematic)

    def one(crossing):
        process, passives, temp, vdd = crossing
        run_folder = Path(folder) / f"{process}_{passives}_{temp}C_{vdd:g}V"
        printed = spice.run(run_folder, "LNA operating point at a crossing", text, corner=process, temp=temp,
                            res=passives, cap=passives, vdd=vdd, figures=("idd_ma", "iref_ua"))
        return crossing, printed

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, CROSSINGS))


def judge(results):
    """Lines to print for each crossing and the worst, and the exit status: 1 when any is over the budget."""
    if not results:
        return ["crossings: fail, no crossing was run"], 1
    lines = []
    over = 0
    for (process, passives, temp, vdd), printed in results:
        mark = "" if printed["idd_ma"] <= SUPPLY_MOST else f", over {SUPPLY_MOST:g} mA"
        over += bool(mark)
        lines.append(f"crossings: {process} with {passives} passives, {temp} C, {vdd:g} V: "
                     f"idd {printed['idd_ma']:.4f} mA, iref_test {printed['iref_ua']:.3f} uA{mark}")
    worst = max(results, key=lambda item: item[1]["idd_ma"])
    lines.append(f"crossings: greatest supply current {worst[1]['idd_ma']:.4f} mA at {worst[0][0]} with {worst[0][1]} "
                 f"passives, {worst[0][2]} C, {worst[0][3]:g} V; {over} of {len(results)} over {SUPPLY_MOST:g} mA")
    return lines, 1 if over else 0


def main(arguments):
    schematic = arguments[0] if arguments else SCHEMATIC
    try:
        results = run(schematic)
    except (spice.SpiceError, OSError) as error:
        print(f"crossings: fail, {error}", file=sys.stderr)
        return 1
    lines, status = judge(results)
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
