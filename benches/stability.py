import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from zebwire.sizing import bench  # noqa: E402
from zebwire.sizing.bench import LIMITS, deck, points  # noqa: E402

DECK = ROOT / "benches" / "stability.sp"
INDUCTOR_MODEL = ROOT / "models" / "inductor2.spice"
OUT = ROOT / "build" / "stability"
DATA = "stability.dat"
TABLE = "stability.csv"

FIRST_HZ = 10e6
LAST_HZ = 10e9
PER_DECADE = 50
COUNT = round(math.log10(LAST_HZ / FIRST_HZ)) * PER_DECADE + 1
LIMIT = 1.0
JOBS = 3                    # most ngspice runs at once, on a machine shared with others
TIMEOUT = 600               # s for one point, both runs
COLUMNS = ["frequency", "s11", "s11", "s12", "s12", "s21", "s21", "s22", "s22"]


@dataclass
class Verdict:
    least: tuple = None             # (mu, frequency, K, |Delta|) at the least mu
    least_k: tuple = None           # (K, frequency)
    greatest_delta: tuple = None    # (|Delta|, frequency)
    seconds: float = 0.0
    problems: list = field(default_factory=list)
    under: bool = False


# STABILITY FACTORS
def factors(s11, s12, s21, s22):
    """Edwards-Sinsky mu, Rollett's K and |Delta| of one set of S-parameters."""
    delta = s11 * s22 - s12 * s21
    loop = abs(s12 * s21)
    spread = abs(s22 - s11.conjugate() * delta) + loop
    mu = (1 - abs(s11) ** 2) / spread if spread > 0 else math.nan
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * loop) if loop > 0 else math.nan
    return mu, k, abs(delta)


# DATA
def read_data(path):
    """Frequencies and S-parameters of a wrdata file: (rows, problems)."""
    path = Path(path)
    if not path.is_file():
        return [], [f"no data file {path.name}"]
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != COLUMNS:
        return [], [f"{path.name} does not start with the columns {' '.join(COLUMNS)}"]

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            return [], [f"{path.name} line {number} is not numbers: {' '.join(words)}"]
        if len(values) != len(COLUMNS):
            return [], [f"{path.name} line {number} has {len(values)} numbers, not {len(COLUMNS)}"]
        if not all(math.isfinite(value) for value in values):
            return [], [f"{path.name} line {number} holds a number that is not finite"]
        frequency, *parts = values
        rows.append((frequency, *(complex(parts[index], parts[index + 1]) for index in range(0, 8, 2))))

    frequencies = [row[0] for row in rows]
    if len(rows) != COUNT:
        return [], [f"{path.name} has {len(rows)} frequencies, not {COUNT}"]
    if not (math.isclose(frequencies[0], FIRST_HZ, rel_tol=1e-6)
            and math.isclose(frequencies[-1], LAST_HZ, rel_tol=1e-6)):
        return [], [f"{path.name} runs from {frequencies[0]:.6g} to {frequencies[-1]:.6g} Hz, "
                    f"not {FIRST_HZ:g} to {LAST_HZ:g} Hz"]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        return [], [f"{path.name} has frequencies out of order"]
    return rows, []


def judge(rows, limit=LIMIT):
    """The least mu over the sweep, with K and |Delta| there, and every problem that fails the point."""
    verdict = Verdict()
    if not rows:
        verdict.problems.append("no S-parameters")
        return verdict
    table = [(frequency, *factors(*parameters)) for frequency, *parameters in rows]
    for frequency, mu, k, delta in table:
        if not math.isfinite(mu):
            verdict.problems.append(f"mu is not a finite number at {frequency / 1e6:.6g} MHz")
            return verdict
        # K > 1 with |Delta| < 1 is the same test as mu > 1, so a disagreement is an arithmetic fault.
        if math.isfinite(k) and abs(mu - 1) > 1e-9 and (mu > 1) != (k > 1 and delta < 1):
            verdict.problems.append(f"mu {mu:.9g} and K {k:.6g} with |Delta| {delta:.6g} disagree "
                                    f"at {frequency / 1e6:.6g} MHz")

    frequency, mu, k, delta = min(table, key=lambda row: row[1])
    verdict.least = (mu, frequency, k, delta)
    least_k = min(table, key=lambda row: row[2] if math.isfinite(row[2]) else math.inf)
    greatest_delta = max(table, key=lambda row: row[3])
    verdict.least_k = (least_k[2], least_k[0])
    verdict.greatest_delta = (greatest_delta[3], greatest_delta[0])
    verdict.under = mu <= limit
    return verdict


def write_table(path, rows):
    lines = ["frequency_hz,mu,k,delta_mag"]
    for frequency, *parameters in rows:
        lines.append(",".join(f"{value:.10g}" for value in (frequency, *factors(*parameters))))
    Path(path).write_text("\n".join(lines) + "\n")


# RUNS
def simulate(point, schematic, text, out, timeout=TIMEOUT):
    """Run one point; the verdict of its data and log."""
    folder = Path(out) / point.folder
    start = time.monotonic()
    finished = bench.run_ngspice(folder, deck(point, schematic, text), timeout)
    seconds = time.monotonic() - start
    if finished is None:
        return Verdict(seconds=seconds, problems=[f"ngspice ran past {timeout:g} s"])

    code, log = finished
    rows, problems = read_data(folder / DATA)
    verdict = judge(rows)
    verdict.seconds = seconds
    verdict.problems[:0] = problems
    if rows:
        write_table(folder / TABLE, rows)
    found = bench.errors(log)
    if found:
        verdict.problems.insert(0, "ngspice error: " + "; ".join(found[:3]))
    if code != 0:
        verdict.problems.insert(0, f"ngspice exited {code}")
    return verdict


def hertz(frequency):
    if frequency >= 1e9:
        return f"{frequency / 1e9:.4g} GHz"
    return f"{frequency / 1e6:.4g} MHz"


def report(point, verdict, limit=LIMIT):
    lines = []
    if verdict.least and not verdict.problems:
        mu, frequency, k, delta = verdict.least
        mark = f", at or under {limit:g}" if verdict.under else ""
        lines.append(f"stability: {point.name}: least mu {mu:.4f} at {hertz(frequency)} "
                     f"(K {k:.4g}, |Delta| {delta:.4f} there){mark}; least K {verdict.least_k[0]:.4g} "
                     f"at {hertz(verdict.least_k[1])}, greatest |Delta| {verdict.greatest_delta[0]:.4f} "
                     f"at {hertz(verdict.greatest_delta[1])}; {verdict.seconds:.1f} s")
    lines += [f"stability: {point.name}: {problem}" for problem in verdict.problems]
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="benches/stability.py")
    parser.add_argument("schematic", nargs="?", default=str(ROOT / "schematic" / "lna.spice"))
    parser.add_argument("--jobs", type=int, choices=range(1, JOBS + 1), default=JOBS)
    parser.add_argument("--out", default=str(OUT))
    options = parser.parse_args(arguments)

    schematic = Path(options.schematic).resolve()
    problem = bench.missing((schematic, DECK, LIMITS, INDUCTOR_MODEL))
    if problem:
        print(f"stability: fail, {problem}")
        return 1
    chosen = points()
    problem = bench.wrong_corners(chosen)
    if problem:
        print(f"stability: fail, {problem}")
        return 1

    # NINE POINTS, ONE NGSPICE THREAD EACH
    out = Path(options.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    text = DECK.read_text()
    start = time.monotonic()
    with ThreadPoolExecutor(options.jobs) as pool:
        verdicts = list(pool.map(lambda point: simulate(point, schematic, text, out), chosen))
    elapsed = time.monotonic() - start

    for point, verdict in zip(chosen, verdicts):
        print("\n".join(report(point, verdict)), flush=True)
    print(f"stability: {len(chosen)} points in {elapsed:.0f} s with {options.jobs} at a time, in {out}")
    broken = sum(bool(verdict.problems) for verdict in verdicts)
    under = [point.name for point, verdict in zip(chosen, verdicts) if verdict.under and not verdict.problems]
    if broken:
        print(f"stability: fail, {broken} of {len(chosen)} points did not give every figure cleanly")
    if under:
        print(f"stability: fail, least mu at or under {LIMIT:g} at {', '.join(under)}")
    if broken or under:
        return 1

    point, verdict = min(zip(chosen, verdicts), key=lambda pair: pair[1].least[0])
    mu, frequency, _, _ = verdict.least
    print(f"stability: pass, least mu {mu:.4f} at {point.name} and {hertz(frequency)}, over {LIMIT:g} "
          f"at {len(chosen)} points from {hertz(FIRST_HZ)} to {hertz(LAST_HZ)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
