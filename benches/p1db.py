import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from zebwire.sizing import bench  # noqa: E402
from zebwire.sizing.spice import SpiceError  # noqa: E402

DECK = ROOT / "benches" / "p1db.sp"
SCHEMATIC = ROOT / "schematic" / "lna.spice"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
OUT = ROOT / "build" / "p1db"

SWEEP = "p1db_sweep.txt"
SWEEP_HEADER = ["dbm", "tone_hz", "end_s", "file"]
WAVE_HEADER = ["time", "vd", "vsrc"]
COMPRESSION_DB = 1.0
LONG_POWERS = tuple(range(-40, -9))     # dBm, 1 dB steps
LEAST_STEPS = 16                        # samples per period; at 8 the compression read 0.24 dB low
PERIOD_TOLERANCE = 1e-3                 # of a period, for the window's start and length
UNIFORM_TOLERANCE = 1e-3                # of a step
SOURCE_TOLERANCE_DB = 0.25              # dB, source step against the power step; linearize takes up to 0.17
TIMEOUT = 7200                          # s for one run of the deck


class P1dbError(Exception):
    """A sweep or waveform that cannot give a compression figure."""


@dataclass
class Sweep:
    powers: list                        # dBm, in the deck's order
    compressions: list                  # dB against the first power
    ip1db: float = math.nan             # dBm
    problem: str = ""                   # why the sweep does not bracket 1 dB, if it does not


# WAVEFORMS
def read_table(path, header):
    """The numbers of a whitespace table under a fixed header line, one list per row."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise P1dbError(f"cannot read {path}: {error.strerror}") from None
    lines = [line.split() for line in lines if line.strip()]
    if not lines or lines[0] != header:
        raise P1dbError(f"{path.name} does not begin with the header '{' '.join(header)}'")
    return lines[1:]


def number(text, path, row):
    try:
        value = float(text)
    except ValueError:
        raise P1dbError(f"{Path(path).name}, row {row}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise P1dbError(f"{Path(path).name}, row {row}: {text} is not a finite number")
    return value


def read_wave(path):
    """time, vd and vsrc of one amplitude, as wrdata writes them with a single scale."""
    rows = read_table(path, WAVE_HEADER)
    values = []
    for row, fields in enumerate(rows, start=1):
        if len(fields) != len(WAVE_HEADER):
            raise P1dbError(f"{Path(path).name}, row {row}: {len(fields)} columns, not {len(WAVE_HEADER)}")
        values.append([number(text, path, row) for text in fields])
    if len(values) < LEAST_STEPS + 1:
        raise P1dbError(f"{Path(path).name}: {len(values)} samples, too few for a period")
    return np.array(values).T


def read_sweep(folder):
    """(dBm, tone in Hz, the time its tran reached, waveform file) of every amplitude, in the deck's order."""
    path = Path(folder) / SWEEP
    sweep = []
    for row, fields in enumerate(read_table(path, SWEEP_HEADER), start=1):
        if len(fields) != len(SWEEP_HEADER):
            raise P1dbError(f"{SWEEP}, row {row}: {len(fields)} columns, not {len(SWEEP_HEADER)}")
        sweep.append((*(number(text, path, row) for text in fields[:3]), Path(folder) / fields[3]))
    if len(sweep) < 2:
        raise P1dbError(f"{SWEEP} lists {len(sweep)} amplitudes, and a sweep needs a reference and more")
    for (low, *_), (high, *_) in zip(sweep, sweep[1:]):
        if not high > low:
            raise P1dbError(f"{SWEEP}: {high:g} dBm follows {low:g} dBm, and the powers must rise")
    return sweep


def fundamental(times, values, tone):
    """Complex peak amplitude at the tone from the FFT of a window of whole periods."""
    count = len(times) - 1
    step = (times[-1] - times[0]) / count
    if not step > 0 or np.max(np.abs(np.diff(times) - step)) > UNIFORM_TOLERANCE * step:
        raise P1dbError("the samples are not on a uniform rising grid")
    if 1 / (step * tone) < LEAST_STEPS - UNIFORM_TOLERANCE:
        raise P1dbError(f"{1 / (step * tone):.4g} samples per period, fewer than {LEAST_STEPS}")

    # The last sample closes the window on the first one's phase, so it stays out of the FFT.
    periods = (times[-1] - times[0]) * tone
    start = times[0] * tone
    if abs(periods - round(periods)) > PERIOD_TOLERANCE or round(periods) < 1:
        raise P1dbError(f"the window holds {periods:.6g} periods, not a whole number")
    if abs(start - round(start)) > PERIOD_TOLERANCE:
        raise P1dbError(f"the window starts {start:.6g} periods after time 0, not a whole number")
    spectrum = np.fft.rfft(values[:-1])
    return 2 * spectrum[round(periods)] / count


# COMPRESSION
def crossing(powers, compressions, limit=COMPRESSION_DB):
    """(ip1db, problem): interpolated in dB between the bracketing amplitudes, or a bound under the
    true figure with the reason when the sweep does not bracket the limit."""
    for index in range(1, len(powers)):
        if compressions[index] < limit:
            continue
        if index == 1 and compressions[1] > limit:
            return powers[0], (f"compression is already {compressions[1]:.3f} dB at {powers[1]:g} dBm, the lowest "
                               f"power above the {powers[0]:g} dBm reference, and is not extrapolated")
        low, high = powers[index - 1], powers[index]
        below, above = compressions[index - 1], compressions[index]
        return low + (limit - below) * (high - low) / (above - below), ""
    return powers[-1], f"compression reaches only {compressions[-1]:.3f} dB at {powers[-1]:g} dBm, the highest power"


def analyse(folder):
    sweep = read_sweep(folder)
    powers, gains, sources = [], [], []
    for dbm, tone, end, path in sweep:
        times, vd, vsrc = read_wave(path)
        if end < times[-1] - PERIOD_TOLERANCE / tone:
            raise P1dbError(f"the tran at {dbm:g} dBm stopped at {end:.6g} s, short of the window's end at "
                            f"{times[-1]:.6g} s")
        try:
            output, source = fundamental(times, vd, tone), fundamental(times, vsrc, tone)
        except P1dbError as error:
            raise P1dbError(f"{path.name}: {error}") from None
        if not abs(output) > 0 or not abs(source) > 0:
            raise P1dbError(f"{path.name}: no tone at {tone:g} Hz")
        # linearize lowers a tone by up to 1 - cos(pi / steps) and by a different amount at each power,
        # so the gain is taken against the source column, which shares the time points.
        powers.append(dbm)
        gains.append(abs(output) / abs(source))
        sources.append(20 * math.log10(abs(source)))

    # A source that did not follow the power list, as when alterparam is not followed by reset
    for dbm, level in zip(powers[1:], sources[1:]):
        step = level - sources[0]
        if abs(step - (dbm - powers[0])) > SOURCE_TOLERANCE_DB:
            raise P1dbError(f"the source at {dbm:g} dBm is {step:.3f} dB above the reference's, "
                            f"not {dbm - powers[0]:g} dB")

    compressions = [20 * math.log10(gains[0] / gain) for gain in gains]
    if not all(math.isfinite(value) for value in compressions):
        raise P1dbError("a compression is not a finite number")
    ip1db, problem = crossing(powers, compressions)
    return Sweep(powers, compressions, ip1db, problem)


def figure_name(dbm):
    text = f"{abs(dbm):g}".replace(".", "_")
    return f"compression_{'m' if dbm < 0 else ''}{text}_db"


def report(sweep):
    lines = [f"{figure_name(dbm)} = {value:.4f}" for dbm, value in zip(sweep.powers, sweep.compressions)]
    lines.append(f"ip1db_dbm = {sweep.ip1db:.4f}")
    if sweep.problem:
        lines.append(f"p1db: fail, {sweep.problem}, so ip1db_dbm is given as {sweep.ip1db:g} dBm, under the true figure")
    return lines


def post(folder):
    try:
        sweep = analyse(folder)
    except P1dbError as error:
        print(f"p1db: fail, {error}")
        return 1
    print("\n".join(report(sweep)))
    return 1 if sweep.problem else 0


# LONG FORM AND OWN RUNS
def replace(text, pattern, line):
    changed, count = re.subn(pattern, line, text, flags=re.M)
    if count != 1:
        raise P1dbError(f"{DECK.name} has {count} lines like '{line}', not one")
    return changed


def deck_text(powers=None, settle=None, window=None, steps=None):
    text = DECK.read_text()
    if powers is not None:
        text = replace(text, r"^foreach dbm .*$", "foreach dbm " + " ".join(f"{dbm:g}" for dbm in powers))
    for name, value in (("settle", settle), ("window", window), ("steps", steps)):
        if value is not None:
            text = replace(text, rf"^let {name} = \d+$", f"let {name} = {value}")
    return text


def powers_option(text):
    if ":" in text:
        low, high, step = (float(part) for part in text.split(":"))
        return [round(low + index * step, 6) for index in range(int(round((high - low) / step)) + 1)]
    return [float(part) for part in text.split(",")]


def simulate(corner, temp, options):
    point = next((point for point in bench.points() if point.corner == corner and point.temp == temp), None)
    if point is None:
        print(f"p1db: fail, no point {corner} {temp} C in {LIMITS.name}")
        return 1
    schematic = Path(options.schematic).resolve()
    if not schematic.is_file():
        print(f"p1db: fail, no file {schematic}")
        return 1
    powers = options.powers if options.powers is not None else (LONG_POWERS if options.long else None)
    try:
        text = deck_text(powers, options.settle, options.window, options.steps)
    except P1dbError as error:
        print(f"p1db: fail, {error}")
        return 1

    folder = Path(options.out).resolve() / f"{'long' if options.long else 'short'}_{point.folder}"
    began = time.monotonic()
    try:
        finished = bench.run_ngspice(folder, bench.deck(point, schematic, text), TIMEOUT)
    except SpiceError as error:
        print(f"p1db: fail, {error}")
        return 1
    seconds = time.monotonic() - began
    if finished is None:
        print(f"p1db: fail, ngspice ran past {TIMEOUT} s in {folder}")
        return 1
    code, log = finished
    if code != 0 or bench.errors(log):
        print(f"p1db: fail, ngspice exited {code} in {folder}: " + "; ".join(bench.errors(log)[:3]))
        return 1
    print(f"p1db: {point.name}, {seconds:.0f} s of ngspice in {folder}")
    return post(folder)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="benches/p1db.py")
    where = parser.add_mutually_exclusive_group()
    where.add_argument("--long", nargs=2, metavar=("CORNER", "TEMP"))
    where.add_argument("--short", nargs=2, metavar=("CORNER", "TEMP"))
    parser.add_argument("--powers", type=powers_option)
    parser.add_argument("--settle", type=int)
    parser.add_argument("--window", type=int)
    parser.add_argument("--steps", type=int)
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--out", default=str(OUT))
    options = parser.parse_args(arguments)

    chosen = options.long or options.short
    if chosen is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("p1db: fail, SIGNOFF_DIR is not set")
            return 1
        return post(folder)
    corner, temp = chosen
    try:
        temp = int(temp)
    except ValueError:
        parser.error(f"TEMP must be a whole number of degrees, not {temp}")
    return simulate(corner, temp, options)


if __name__ == "__main__":
    sys.exit(main())
