import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from zebwire.sizing import bench  # noqa: E402
from zebwire.sizing.bench import LIMITS, TEMPS, deck, points, printed_figures  # noqa: E402,F401

DECK = ROOT / "benches" / "startup.sp"
INDUCTOR_MODEL = ROOT / "models" / "inductor2.spice"
OUT = ROOT / "build" / "startup"

RAMPS = ("1us", "1ms")
CURRENTS = ("ptat", "ctat", "sum")
LIMIT_PCT = 5.0
AGREEMENT_PCT = 1e-4        # printed worst against the one taken from the printed ratios
TIMEOUT = 1800              # s for one point, both ramps

RF_MODE = re.compile(r"[ \t]+rfmode[ \t]*=[ \t]*1(?![\w.])", re.I)
OVER = f"startup: fail, a current is more than {LIMIT_PCT:g} % off its operating point"


@dataclass
class Verdict:
    worst: dict = field(default_factory=dict)       # ramp: (current, percent)
    ratios: dict = field(default_factory=dict)      # ramp: {current: ratio}
    problems: list = field(default_factory=list)
    over: bool = False


# FIGURES
def figure_names():
    return [name for ramp in RAMPS
            for name in (f"startup_{ramp}_pct", *(f"{current}_{ramp}_ratio" for current in CURRENTS))]


def judge(printed, limit=LIMIT_PCT):
    """Each ramp's ratios and worst departure, and every problem that fails the point."""
    verdict = Verdict()
    missing = [name for name in figure_names() if name not in printed]
    if missing:
        verdict.problems.append("no figure " + ", ".join(missing))
    values = {}
    for name in figure_names():
        found = printed.get(name, [])
        if len(found) > 1:
            verdict.problems.append(f"{name} printed {len(found)} times")
        elif found and not math.isfinite(found[0]):
            verdict.problems.append(f"{name} is not a finite number")
        elif found:
            values[name] = found[0]

    for ramp in RAMPS:
        names = {current: f"{current}_{ramp}_ratio" for current in CURRENTS}
        stated = f"startup_{ramp}_pct"
        if any(name not in values for name in (*names.values(), stated)):
            continue
        ratios = {current: values[name] for current, name in names.items()}
        departures = {current: 100 * abs(ratio - 1) for current, ratio in ratios.items()}
        worst = max(departures, key=departures.get)
        verdict.ratios[ramp] = ratios
        verdict.worst[ramp] = (worst, departures[worst])
        if abs(values[stated] - departures[worst]) > AGREEMENT_PCT:
            verdict.problems.append(f"{stated} is {values[stated]:.6g} %, but the worst ratio departs "
                                    f"{departures[worst]:.6g} %")
        if departures[worst] > limit:
            verdict.over = True
    return verdict


# RUNS
def quasi_static(schematic):
    """The schematic's text with every rfmode=1 dropped, and how many were dropped."""
    return RF_MODE.subn("", schematic)


def run_ngspice(folder, text, timeout=TIMEOUT):
    return bench.run_ngspice(folder, text, timeout)


errors = bench.errors


def simulate(point, schematic, text, out):
    """Run one point; the verdict of its log."""
    finished = run_ngspice(Path(out) / point.folder, deck(point, schematic, text))
    if finished is None:
        return Verdict(problems=[f"ngspice ran past {TIMEOUT} s"])
    code, log = finished
    verdict = judge(printed_figures(log))
    if code != 0:
        verdict.problems.insert(0, f"ngspice exited {code}")
    if errors(log):
        verdict.problems.insert(0, "ngspice error: " + "; ".join(errors(log)[:3]))
    return verdict


def report(point, verdict, limit=LIMIT_PCT):
    lines = []
    for ramp in RAMPS:
        if ramp not in verdict.worst:
            continue
        current, percent = verdict.worst[ramp]
        ratios = ", ".join(f"{name} {ratio:.6f}" for name, ratio in verdict.ratios[ramp].items())
        mark = f", over {limit:g} %" if percent > limit else ""
        lines.append(f"startup: {point.name}, {ramp} ramp: worst {percent:.3g} % ({current}); ratios {ratios}{mark}")
    lines += [f"startup: {point.name}: {problem}" for problem in verdict.problems]
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="benches/startup.py")
    parser.add_argument("schematic", nargs="?", default=str(ROOT / "schematic" / "lna.spice"))
    parser.add_argument("--jobs", type=int, default=min(9, os.cpu_count() or 1))
    parser.add_argument("--out", default=str(OUT))
    options = parser.parse_args(arguments)

    schematic = Path(options.schematic).resolve()
    problem = bench.missing((schematic, DECK, LIMITS, INDUCTOR_MODEL))
    if problem:
        print(f"startup: fail, {problem}")
        return 1

    # Run the RF transistors on the kit's quasi-static PSP model: with rfmode=1 they take its NQS
    # model, which stopped ramps with a timestep too small at points that moved with every
    # integration setting tried, and took six times as long. Both give the same operating point.
    out = Path(options.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / "lna.spice"
    static, dropped = quasi_static(schematic.read_text())
    netlist.write_text(static)
    print(f"startup: {schematic} with rfmode=1 dropped from {dropped} transistors, in {netlist}")

    # NINE POINTS, ONE NGSPICE THREAD EACH
    text = DECK.read_text()
    chosen = points()
    problem = bench.wrong_corners(chosen)
    if problem:
        print(f"startup: fail, {problem}")
        return 1
    with ThreadPoolExecutor(max(1, options.jobs)) as pool:
        verdicts = list(pool.map(lambda point: simulate(point, netlist, text, out), chosen))

    for point, verdict in zip(chosen, verdicts):
        print("\n".join(report(point, verdict)), flush=True)
    broken = sum(bool(verdict.problems) for verdict in verdicts)
    if broken:
        print(f"startup: fail, {broken} of {len(chosen)} points did not give every figure cleanly")
    if any(verdict.over for verdict in verdicts):
        print(OVER)
    if broken or any(verdict.over for verdict in verdicts):
        return 1
    print(f"startup: pass, every current within {LIMIT_PCT:g} % at {len(chosen)} points and {len(RAMPS)} ramps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
