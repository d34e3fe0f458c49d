import argparse
import json
import math
import os
import random
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from zebwire.sizing import netlist, spice
from zebwire.sizing.netlist import Point

BOLTZMANN = 1.380649e-23
F0 = 897.5e6
BAND = (880e6, 915e6)
RS = 50.0
T0 = 290.0
Q_LG = 30.0
Q_CB = 100.0
CB = 10e-12             # F, the off-chip DC block
CLOAD = 1e-12

# ROWS that the search holds, from the specification's table and the plan's gain window
SUPPLY_MOST = 5.8       # mA, 0.2 mA under the row for extraction and mismatch
GAIN_LEAST = 18.5       # dB at ss and 125 C
COMPRESSION_MOST = 1.0  # dB at -20 dBm available, ff and -40 C
S11_MOST = -10.0        # dB
NF_ROW = 3.5            # dB

NINE = [(corner, temp) for corner in ("tt", "ss", "ff") for temp in (-40, 27, 125)]
HOT = [("tt", 125), ("ss", 125), ("ff", 125)]


# BENCHES
def source(point):
    """The 50 ohm port, the off-chip DC block and Lg with the series loss of their Q, and the loads."""
    w0 = 2 * math.pi * F0
    return f"""Xdut rfin outp outn vdd vss iref_test lna
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Viref iref_test 0 0
Cl1 outp 0 {CLOAD}
Cl2 outn 0 {CLOAD}
Rs src rfport {RS} noisy=0
Cb rfport cb1 {CB}
Rcb cb1 lg1 {1 / (w0 * CB * Q_CB):.6g}
Lg lg1 lg2 {point.lg:.6g}
Rlg lg2 rfin {w0 * point.lg / Q_LG:.6g}
"""


def op_deck(point, dut=None):
    return (dut or netlist.schematic(point)) + source(point) + """Vs src 0 0
.control
op
let idd_ma = -1000 * i(vdd)
let iref_ua = 1e6 * i(viref)
print idd_ma
print iref_ua
.endc
"""


SWEEP = """
let best = 0
let worst = 0
let k = 0
while k < length(tank_mag)
  if tank_mag[k] > tank_mag[best]
    let best = k
  end
  if s11_mag[k] < s11_mag[worst]
    let worst = k
  end
  let k = k + 1
end
let f_tank = real(frequency[best])
let f_match = real(frequency[worst])
print f_tank
print f_match
"""


def tune_deck(point, low=600e6, high=1300e6, points=141, dut=None):
    """Wide sweep for the tank's peak and the input's best match."""
    return (dut or netlist.schematic(point)) + source(point) + f"""Vs src 0 dc 0 ac 1
.control
{sweep(low, high, points)}
.endc
"""


def sweep(low=600e6, high=1300e6, points=141):
    """Control lines that print f_tank, the tank's peak, and f_match, the frequency of the least S11."""
    return f"""ac lin {points} {low} {high}
let tank_mag = mag(v(xdut.tank))
let s11_mag = mag(2 * v(rfport) / v(src) - 1)
{SWEEP}"""


def rf_deck(point, dut=None):
    return (dut or netlist.schematic(point)) + source(point) + f"""Vs src 0 dc 0 ac 1
.control
ac lin 8 {BAND[0]} {BAND[1]}
let gain_db = db((v(outp) - v(outn)) / v(rfport))
let s11_db = db(2 * v(rfport) / v(src) - 1)
let gain_min_db = vecmin(gain_db)
let gain_max_db = vecmax(gain_db)
let ripple_db = gain_max_db - gain_min_db
let s11_max_db = vecmax(s11_db)
let h = mag((v(outp) - v(outn)) / v(src))
noise v(outp,outn) vs lin 8 {BAND[0]} {BAND[1]}
setplot noise1
let nf_db = 10 * log10(1 + onoise_spectrum^2 / (4 * {BOLTZMANN} * {T0} * {RS} * ac1.h^2))
let nf_max_db = vecmax(nf_db)
setplot ac1
print gain_min_db
print gain_max_db
print ripple_db
print s11_max_db
print noise1.nf_max_db
.endc
""".replace("print noise1.nf_max_db", "let nf_max_db = noise1.nf_max_db\nprint nf_max_db")


def available_amplitude(dbm):
    """Peak EMF of the 50 ohm source that makes dbm available."""
    return math.sqrt(8 * RS * 1e-3 * 10 ** (dbm / 10))


def tran_deck(point, dbm, settle=24, window=16, steps=64, dut=None):
    """Coherent tone at F0: window whole periods after settle, no window function, exact bin."""
    period = 1 / F0
    start = settle * period
    stop = (settle + window) * period
    step = period / steps
    return (dut or netlist.schematic(point)) + source(point) + f"""Vs src 0 dc 0 sin(0 {available_amplitude(dbm):.6g} {F0})
.control
tran {step:.6g} {stop:.6g} {start:.6g} {step:.6g}
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
let phase = 2 * pi * {F0} * time
let in_phase = mean(vd * cos(phase))
let quadrature = mean(vd * sin(phase))
let out_amplitude = 2 * sqrt(in_phase^2 + quadrature^2)
print out_amplitude
.endc
"""


# EVALUATION
@dataclass
class Result:
    point: Point
    figures: dict = field(default_factory=dict)
    error: str = ""

    @property
    def meets(self):
        f = self.figures
        return (not self.error and f["idd_worst_ma"] <= SUPPLY_MOST and f["gain_ss_hot_db"] >= GAIN_LEAST
                and f["compression_db"] <= COMPRESSION_MOST
                and f["s11_worst_db"] <= S11_MOST)


def tune(point, folder, rounds=3):
    """Centre the tank on Ld's diameter and the input match on the off-chip Lg, at tt and 27 C."""
    for index in range(rounds):
        found = spice.run(Path(folder) / f"tune{index}", "lna tuning sweep", tune_deck(point),
                          figures=("f_tank", "f_match"))
        ld = netlist.spiral_inductance(point.ld_d, point.ld_turns, point.ld_width)
        ld = ld * (found["f_tank"] / F0) ** 2
        total = point.lg + netlist.spiral_inductance(point.ls_d, point.ls_turns, netlist.LS_WIDTH)
        lg = total * (found["f_match"] / F0) ** 2 - (total - point.lg)
        point = point.changed(ld_d=netlist.spiral_d(ld, point.ld_turns, point.ld_width), lg=round(max(lg, 1e-9), 12))

        # Hold the tank's loaded Q at LOADED_Q or under, because a sharper tank breaks the ripple row
        # once corners move its centre.
        most = netlist.shunt_for(netlist.spiral_inductance(point.ld_d, point.ld_turns, point.ld_width),
                                 netlist.ld_series(point))
        point = point.changed(shunt=round(min(point.shunt, most), 6))
    return point


def evaluate(point, folder, tuned=False):
    folder = Path(folder)
    try:
        if not tuned:
            point = tune(point, folder)
        figures = {}
        supply = {}
        for corner, temp in NINE:
            printed = spice.run(folder / f"op_{corner}_{temp}", "lna op", op_deck(point), corner=corner, temp=temp,
                                figures=("idd_ma",))
            supply[f"{corner} {temp}"] = printed["idd_ma"]
        figures["idd_worst_ma"] = max(supply.values())
        figures["idd_tt_ma"] = supply["tt 27"]
        rf = {}
        for corner, temp in [("ss", 125), ("ff", -40), ("tt", 27), ("tt", 125), ("ff", 125)]:
            rf[(corner, temp)] = spice.run(folder / f"rf_{corner}_{temp}", "lna rf", rf_deck(point), corner=corner,
                                           temp=temp, figures=("gain_min_db", "s11_max_db", "nf_max_db"))
        figures["gain_ss_hot_db"] = rf[("ss", 125)]["gain_min_db"]
        figures["gain_ff_cold_db"] = rf[("ff", -40)]["gain_max_db"]
        figures["s11_worst_db"] = max(r["s11_max_db"] for r in rf.values())
        figures["ripple_worst_db"] = max(r["ripple_db"] for r in rf.values())
        figures["nf_hot_db"] = max(rf[key]["nf_max_db"] for key in HOT)
        figures["nf_tt_db"] = rf[("tt", 27)]["nf_max_db"]
        amplitudes = {}
        for dbm in (-40, -20):
            printed = spice.run(folder / f"tran_{dbm}", "lna compression", tran_deck(point, dbm), corner="ff",
                                temp=-40, figures=("out_amplitude",))
            amplitudes[dbm] = printed["out_amplitude"]
        figures["compression_db"] = 20 * math.log10(amplitudes[-40] * 10 / amplitudes[-20])
        return Result(point, figures)
    except (spice.SpiceError, ValueError) as error:
        return Result(point, {}, str(error))


# SEARCH
# name: (least, most, step); a step of None draws a real number
RANGES = {
    "m1_fingers": (48, 112, 8),
    "finger_width": (3.0, 8.0, 0.5),
    "m1_current": (2.0e-3, 3.8e-3, None),
    "cex": (0.4e-12, 1.2e-12, None),
    "ls_d": (100.0, 220.0, None),
    "shunt": (700.0, 4000.0, None),
    "ld_width": (5.0, 8.0, 0.5),
    "pair_fingers": (8, 40, 4),
    "degeneration": (100.0, 600.0, None),
    "tail_current": (1.4e-3, 2.8e-3, None),
    "load": (300.0, 1000.0, None),
}
# The plan's first two design changes: a partly PTAT current for M1 and for the tail. Each reference
# output is built of five-finger legs, and a pattern is the number of PTAT fingers in each.
PATTERNS = {
    "m1_ptat": (1, 5, 1),
    "tail_ptat": (1, 5, 1),
}
STRIDE = 0.15          # of its range, the most a local step moves a variable
LEG = 18.5e-6          # A, one output leg of the reference at tt and 27 C, one PTAT and four CTAT fingers
LEG_FINGERS = 5
PTAT_FINGER = 1.539    # current of a PTAT finger over a CTAT finger at tt and 27 C (20.27 and 13.17 uA branches)
TAIL_LEGS = 3
TAIL_DIODE = 2         # fingers of the tail mirror's diode

# Shortfall scales: a point short by one scale on any row scores as badly as 1 dB of hot NF.
SCALES = {"idd_worst_ma": 0.1, "gain_ss_hot_db": 0.5, "compression_db": 0.2, "s11_worst_db": 1.0}


def leg_current(ptat):
    """Current of a five-finger leg with ptat fingers from the PTAT mirror, at tt and 27 C."""
    return LEG * (ptat * PTAT_FINGER + LEG_FINGERS - ptat) / (PTAT_FINGER + LEG_FINGERS - 1)


def replica_counts(current, fingers, most_legs=8, most_replica=4, leg=LEG):
    """(legs, replica fingers) whose mirror ratio gives M1 the current nearest to current."""
    options = [(legs, replica) for legs in range(1, most_legs + 1) for replica in range(1, most_replica + 1)]
    return min(options, key=lambda option: (abs(option[0] * leg * fingers / option[1] - current), option))


def legs(point, values, most_legs=8, most_replica=4):
    """A point from drawn values: currents become mirror ratios on legs of the drawn PTAT pattern."""
    values = dict(values)
    ptat = values.pop("m1_ptat", 1)
    count, replica = replica_counts(values.pop("m1_current"), values["m1_fingers"], most_legs, most_replica,
                                    leg_current(ptat))
    values |= {"replica_ptat": ptat * count, "replica_ctat": (LEG_FINGERS - ptat) * count,
               "replica_fingers": replica}
    ptat = values.pop("tail_ptat", 1)
    tail = values.pop("tail_current")
    values |= {"tail_ptat": ptat * TAIL_LEGS, "tail_ctat": (LEG_FINGERS - ptat) * TAIL_LEGS,
               "tail_fingers": max(2, round(tail / (TAIL_LEGS * leg_current(ptat)) * TAIL_DIODE))}
    values["m2_fingers"] = values["m1_fingers"]
    return point.changed(**values)


def grid(low, step, value):
    return round(low + step * round((value - low) / step), 9)


def draw(generator, centre, ranges=RANGES):
    """One point: each variable uniform over its range, counts on their step."""
    values = {}
    for name, (low, high, size) in ranges.items():
        if size is None:
            values[name] = round(generator.uniform(low, high), 15)
        else:
            values[name] = grid(low, size, low + size * generator.randint(0, round((high - low) / size)))
            values[name] = type(low)(values[name])
    return legs(centre, values)


def pattern(ptat, ctat):
    """PTAT fingers in each leg of an output with these finger counts."""
    count, left = divmod(ptat + ctat, LEG_FINGERS)
    if left or count == 0 or ptat % count:
        raise ValueError(f"{ptat} PTAT and {ctat} CTAT fingers are no whole number of five-finger legs")
    return ptat // count, count


def drawn(point):
    """The drawn variables of a point, as RANGES and PATTERNS name them."""
    values = {name: getattr(point, name) for name in RANGES if hasattr(point, name)}
    ptat, count = pattern(point.replica_ptat, point.replica_ctat)
    values["m1_ptat"] = ptat
    values["m1_current"] = count * leg_current(ptat) * point.m1_fingers / point.replica_fingers
    ptat, count = pattern(point.tail_ptat, point.tail_ctat)
    if count != TAIL_LEGS:
        raise ValueError(f"the tail has {count} legs, not {TAIL_LEGS}")
    values["tail_ptat"] = ptat
    values["tail_current"] = count * leg_current(ptat) * point.tail_fingers / TAIL_DIODE
    return values


def step(generator, point, ranges=RANGES, stride=STRIDE):
    """A point near another: each variable moved by at most stride of its range, kept inside it."""
    values = drawn(point)
    for name, (low, high, size) in ranges.items():
        reach = stride * (high - low)
        if size is None:
            values[name] = round(min(high, max(low, values[name] + generator.uniform(-reach, reach))), 15)
        else:
            moves = max(1, int(reach // size))
            moved = min(high, max(low, values[name] + size * generator.randint(-moves, moves)))
            values[name] = type(low)(grid(low, size, moved))
    return legs(point, values)


def shortfall(figures):
    """Sum over the held rows of how far a point misses each, in units of SCALES."""
    misses = {
        "idd_worst_ma": figures["idd_worst_ma"] - SUPPLY_MOST,
        "gain_ss_hot_db": GAIN_LEAST - figures["gain_ss_hot_db"],
        "compression_db": figures["compression_db"] - COMPRESSION_MOST,
        "s11_worst_db": figures["s11_worst_db"] - S11_MOST,
    }
    return sum(max(0.0, miss) / SCALES[name] for name, miss in misses.items())


def score(result):
    """Smaller is better: a failed simulation last, then shortfall, then hot NF."""
    if result.error:
        return (math.inf, math.inf)
    return (shortfall(result.figures), result.figures["nf_hot_db"])


def _evaluate(arguments):
    index, point, folder = arguments
    return index, evaluate(point, Path(folder) / f"point{index:03d}")


def run_batch(points, first, folder, workers, results):
    with ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = [(first + index, point, str(folder)) for index, point in enumerate(points)]
        for index, result in pool.map(_evaluate, jobs):
            results[index] = result
            figures = {k: round(v, 3) for k, v in result.figures.items()}
            print(f"search: point {index}: " + (result.error or json.dumps(figures)), flush=True)


def search(wide, local, seed, folder, workers, ranges=RANGES, centre=None, stride=STRIDE):
    """wide points drawn over ranges, then local points stepped from the best so far, in rounds of workers."""
    generator = random.Random(seed)
    centre = centre or Point()
    results = {}
    run_batch([centre] + [draw(generator, centre, ranges) for _ in range(wide - 1)], 0, folder, workers, results)
    done = wide
    while done < wide + local:
        best = min(results.values(), key=score)
        count = min(workers, wide + local - done)
        run_batch([step(generator, best.point, ranges, stride) for _ in range(count)], done, folder, workers, results)
        done += count
    return [results[index] for index in sorted(results)]


# The plan's third design change: M1's gate and bulk resistance move in opposite directions with the
# number of fingers, so the same total width is tried as fewer wide fingers and more narrow ones.
FINGER_WIDTHS = (3.0, 4.0, 5.0, 6.0, 8.0)
FINE_LEGS = 16          # the finger study's mirror choices, finer than the search's so that M1's current holds
FINE_REPLICA = 8


def finger_points(point, widths=FINGER_WIDTHS):
    """The point at each finger width: M1 and M2 keep their total width and M1 its current, to whole fingers."""
    total = point.m1_fingers * point.finger_width
    values = drawn(point)
    points = []
    for width in widths:
        count = max(1, round(total / width))
        points.append(legs(point, values | {"finger_width": width, "m1_fingers": count}, FINE_LEGS, FINE_REPLICA))
    return points


def fingers(point, folder, workers):
    """Evaluate the finger study of one point, each width in its own folder."""
    results = {}
    run_batch(finger_points(point), 0, folder, workers, results)
    return [results[index] for index in sorted(results)]


def front(results):
    """Points that no other beats on hot NF, compression and supply current together."""
    good = [r for r in results if not r.error]
    keys = ("nf_hot_db", "compression_db", "idd_worst_ma")
    return [r for r in good if not any(
        all(o.figures[k] <= r.figures[k] for k in keys) and any(o.figures[k] < r.figures[k] for k in keys)
        for o in good)]


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m zebwire.sizing.search")
    parser.add_argument("wide", type=int)
    parser.add_argument("local", type=int)
    parser.add_argument("seed", type=int)
    parser.add_argument("folder", nargs="?", default="build/sizing/search")
    parser.add_argument("workers", nargs="?", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--start", help="a design point file whose point is the centre, instead of the default")
    parser.add_argument("--ptat", action="store_true", help="also vary the PTAT share of M1's and the tail's legs")
    parser.add_argument("--stride", type=float, default=STRIDE, help="the most a local step moves a variable, "
                        f"as a share of its range (default {STRIDE:g})")
    parser.add_argument("--fingers", action="store_true",
                        help="only the finger study of the --start point: the same width in fingers of each of "
                             + ", ".join(f"{width:g}" for width in FINGER_WIDTHS) + " um")
    try:
        options = parser.parse_args(arguments)
        if options.wide < 1 or options.local < 0 or options.workers < 1:
            parser.error("WIDE and WORKERS must be at least 1, LOCAL at least 0")
        if not 0 < options.stride <= 1:
            parser.error("the stride must lie above 0 and at most 1")
    except SystemExit as stop:
        return stop.code

    from zebwire.sizing import point as design
    centre = design.read(options.start)[0] if options.start else None
    ranges = RANGES | PATTERNS if options.ptat else RANGES
    folder = Path(options.folder)
    if options.fingers:
        if centre is None:
            print("search: the finger study needs --start", file=sys.stderr)
            return 2
        results = fingers(centre, folder, options.workers)
    else:
        results = search(options.wide, options.local, options.seed, folder, options.workers, ranges, centre,
                         options.stride)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "results.json").write_text(json.dumps(
        [{"point": r.point.as_dict(), "figures": r.figures, "error": r.error} for r in results], indent=1))
    for r in sorted(front(results), key=lambda r: r.figures["nf_hot_db"]):
        print("front:", json.dumps({k: round(v, 3) for k, v in r.figures.items()}), "meets" if r.meets else "")
    best = min(results, key=score)
    print("search: best", json.dumps({k: round(v, 3) for k, v in best.figures.items()}), "meets" if best.meets else "")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
