import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from zebwire.primitives import spiral
from zebwire.sizing import models, netlist, search, spice
from zebwire.sizing import point as chosen

OMEGA0 = 2 * math.pi * search.F0
RS = search.RS
T0 = search.T0
LENGTH = netlist.LENGTH * 1e-6      # m
GAMMA = 2 / 3                       # long-channel channel-noise factor
PAIR_SHARE = 0.93                   # of its tail that a pair's differential current reaches at 1 dB
RF_SHARE = 0.8                      # of its bias that M1's RF current may reach at -20 dBm
TRANSIT_MARGIN = 3.0                # omega_T over omega_0, at least
PORT_DBM = -20.0                    # the P1dB row
CELSIUS = 273.15

BOUND_CORNERS = {"rf_current": ("ff", -40), "transit": ("ss", 125)}


class SizingError(ValueError):
    """A sizing request that cannot meet one of its bounds; the message names the bound."""


# HAND FORMULAS
def optimum_width(cox, length=LENGTH, rs=RS, omega=OMEGA0):
    """W_opt = 1/(3 omega L Cox Rs), m."""
    return 1 / (3 * omega * length * cox * rs)


def gate_capacitance(width, cox, length=LENGTH):
    """2/3 W L Cox, F."""
    return 2 / 3 * width * length * cox


def square_law_gm(current, width, cox, mobility, length=LENGTH):
    return math.sqrt(2 * mobility * cox * width / length * current)


def transit(gm, cgs, cex):
    """omega_T with Cex, rad/s."""
    return gm / (cgs + cex)


def source_inductance(omega_t, rs=RS):
    """Ls = Rs / omega_T, H."""
    return rs / omega_t


def gate_inductance(cgs, cex, ls, omega=OMEGA0):
    """The Lg that resonates Lg + Ls with Cgs + Cex, H."""
    return 1 / (omega ** 2 * (cgs + cex)) - ls


def tank_inductance(capacitance, omega=OMEGA0):
    return 1 / (omega ** 2 * capacitance)


def emf(dbm, rs=RS):
    """Peak EMF of the 50 ohm source with dbm available, V."""
    return math.sqrt(8 * rs * 1e-3 * 10 ** (dbm / 10))


def rf_current(gm, cgs, cex, dbm=PORT_DBM, rs=RS, omega=OMEGA0):
    """Peak RF drain current of M1 at resonance: gm times the gate-source swing of the series loop."""
    return gm * emf(dbm, rs) / (2 * rs * omega * (cgs + cex))


def cex_bounds(cold, hot, dbm=PORT_DBM):
    """(least, most) Cex in F. cold and hot are dicts of gm, cgs and current of M1 at ff -40 C and ss 125 C."""
    least = cold["gm"] * emf(dbm) / (2 * RS * OMEGA0 * RF_SHARE * cold["current"]) - cold["cgs"]
    most = hot["gm"] / (TRANSIT_MARGIN * OMEGA0) - hot["cgs"]
    return least, most


def cex_window(cold, hot, dbm=PORT_DBM):
    least, most = cex_bounds(cold, hot, dbm)
    if least > most:
        raise SizingError(
            f"the Cex window is empty: M1's RF current under {RF_SHARE:g} of its bias at ff and -40 C needs at least "
            f"{least * 1e12:.3g} pF, and omega_T at least {TRANSIT_MARGIN:g} omega_0 at ss and 125 C allows at most "
            f"{most * 1e12:.3g} pF")
    return max(least, 0.0), most


def output_swing(gain_db, dbm=PORT_DBM, rs=RS):
    """Peak differential output at 1 dB compression, for a gain taken from the matched port, V."""
    return emf(dbm, rs) / 2 * 10 ** ((gain_db - 1) / 20)


def side_current(gain_db, load, capacitance, dbm=PORT_DBM, omega=OMEGA0):
    """Peak current that each side must swing into its load and capacitance, A."""
    return output_swing(gain_db, dbm) / 2 * abs(1 / load + 1j * omega * capacitance)


def tail_for(gain_db, load, capacitance, dbm=PORT_DBM):
    """The least tail that swings both sides at 1 dB compression at dbm, A."""
    return 2 * side_current(gain_db, load, capacitance, dbm) / PAIR_SHARE


def p1db_bound(tail, gain_db, load, capacitance):
    """Available power at which the tail runs out, dBm."""
    need = tail_for(gain_db, load, capacitance, PORT_DBM)
    return PORT_DBM + 20 * math.log10(tail / need)


def nf_terms(p, hot):
    """Hand F-1 of each part at one corner. hot holds the corner's temperature and op values."""
    ratio = (hot["temp"] + CELSIUS) / T0
    lg_loss = OMEGA0 * p.lg / search.Q_LG
    ls = netlist.spiral_inductance(p.ls_d, p.ls_turns, netlist.LS_WIDTH)
    ld = netlist.spiral_inductance(p.ld_d, p.ld_turns, p.ld_width)
    omega_t = transit(hot["gm"], hot["cgs"], p.cex)
    stage = omega_t / (2 * OMEGA0 * RS)                  # output current per V of source EMF
    tank = 1 / (1 / netlist.spiral_parallel(ld, hot["ld_r"]) + 1 / hot["shunt_r"])
    source = RS ** 2 + (OMEGA0 * p.lg) ** 2              # seen from M1's gate, for the bias resistor
    pair = 4 * (1 / hot["gm_pair"] + hot["degeneration_r"]) ** 2 / (2 * hot["load_r"])
    converter = 2 * hot["degeneration_r"] + 2 * GAMMA / hot["gm_pair"] + pair
    transfer = stage * tank * hot["coupling"]            # tank volts at the pair's gate per V of EMF
    return {
        "Lg": lg_loss / RS * ratio,
        "Ls": hot["ls_r"] / RS * ratio,
        "M1": GAMMA * hot["gm"] * RS * (OMEGA0 / omega_t) ** 2 * ratio,
        "M2": GAMMA * (OMEGA0 * hot["casc_c"]) ** 2 / hot["gm2"] / (stage ** 2 * RS) * ratio,
        "bias resistor": source / (hot["bias_r"] * RS) * ratio,
        "tank": 1 / (tank * stage ** 2 * RS) * ratio,
        "converter": converter / (transfer ** 2 * RS) * ratio,
    }


# SIMULATED COUNTERPARTS
# op values read from one finger of each device, as name prefix: (instance, parameters)
PROBED = {
    "m1": ("xm1_1", "ids gm cgs cgsol cgg cgdol cdd cjd"),
    "m2": ("xm2_1", "gm cgs cgsol cjs cdd cjd cgdol"),
    "pair": ("xma", "ids gm cgg cgsol cgdol cdd cjd"),
    "tail": ("xmt", "ids"),
    "start": ("xs1", "ids"),
    "ptat": ("xm3", "ids"),
    "ctat": ("xmc2", "ids"),
}


def probe_deck(p):
    """op values of M1, M2, the pair and the reference, and the tank's own figures, in one run."""
    lines = [netlist.schematic(p), search.source(p), "Vs src 0 dc 0 ac 1", ".control", "op"]
    for prefix, (instance, names) in PROBED.items():
        for name in names.split():
            lines += [f"let {prefix}_{name} = @n.xdut.{instance}.nsg13_hv_nmos[{name}]", f"print {prefix}_{name}"]
    lines += ["let idd_ma = -1000 * i(vdd)", "print idd_ma", search.sweep(),
              f"ac lin 1 {search.F0} {search.F0}",
              "let stage_gain = mag(v(xdut.tank) / v(rfport))", "print stage_gain",
              "let coupling = mag(v(xdut.ga) / v(xdut.tank))", "print coupling",
              "let pin_gain = mag(v(rfin) / v(rfport))", "print pin_gain",
              "let gain_db = db((v(outp) - v(outn)) / v(rfport))", "print gain_db",
              ".endc"]
    return "\n".join(lines) + "\n"


def noise_deck(p):
    """Output noise of every generator at 897.5 MHz, with the source's own transfer."""
    return netlist.schematic(p) + search.source(p) + f"""Vs src 0 dc 0 ac 1
.control
ac lin 1 {search.F0} {search.F0}
let transfer = mag((v(outp) - v(outn)) / v(src))
print transfer
noise v(outp,outn) vs lin 1 {search.F0} {search.F0} 1
setplot noise1
print all > noise.txt
.endc
"""


GROUPS = [  # first match wins
    ("M1", ("xdut.xm1_",)), ("M2", ("xdut.xm2_",)), ("Lg", ("rlg",)), ("Ls", ("xdut.xls.",)),
    ("bias resistor", ("xdut.xrb.",)), ("tank", ("xdut.xld.", "xdut.xrsh.")),
    ("converter", ("xdut.xma.", "xdut.xmb.", "xdut.xrsa.", "xdut.xrsb.", "xdut.xrla.", "xdut.xrlb.",
                   "xdut.xrga.", "xdut.xrgb.", "xdut.xmt.", "xdut.xcc.", "xdut.xcg.", "xdut.xrd")),
    ("DC block", ("rcb",)),
]


def grouped_noise(text, transfer):
    """F-1 of each group of generators and in all, from ngspice's noise summary at one frequency."""
    values = {}
    total = None
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip().lower()
        if not equals or not name.startswith("onoise_"):
            continue
        number = spice.number(value.split()[0]) if value.split() else math.nan
        if not math.isfinite(number):
            raise spice.SpiceError(f"noise summary: cannot read '{line.strip()}'")
        if name == "onoise_spectrum":
            total = number ** 2
        else:
            values[name[len("onoise_"):]] = number ** 2
    if total is None:
        raise spice.SpiceError("noise summary: no onoise_spectrum")

    # A device's total comes first and its parts follow under its name and an underscore.
    names = sorted(values)
    devices = []
    for name in names:
        if devices and name.startswith(devices[-1] + "_"):
            continue
        devices.append(name)

    source = 4 * search.BOLTZMANN * T0 * RS * transfer ** 2
    terms = {name: 0.0 for name, _ in GROUPS} | {"other": 0.0}
    for device in devices:
        instance = device.split(".", 1)[1] if device[:2] in ("n.", "r.", "c.") else device
        group = next((name for name, prefixes in GROUPS if instance.startswith(prefixes)), "other")
        terms[group] += values[device] / source
    return {"total": total / source, "terms": terms}


# TABLE
def _probe(p, corner, temp, folder):
    return spice.run(Path(folder) / f"probe_{corner}_{temp}", "lna sizing probe", probe_deck(p), corner=corner,
                     temp=temp, figures=("m1_gm", "m1_ids", "f_tank", "stage_gain", "idd_ma"))


def _noise(p, corner, temp, folder):
    run = Path(folder) / f"noise_{corner}_{temp}"
    printed = spice.run(run, "lna noise by generator", noise_deck(p), corner=corner, temp=temp,
                        figures=("transfer",))
    return grouped_noise((run / "noise.txt").read_text(), printed["transfer"])


def _rf(p, corner, temp, folder):
    return spice.run(Path(folder) / f"rf_{corner}_{temp}", "lna rf", search.rf_deck(p), corner=corner, temp=temp,
                     figures=("gain_min_db", "s11_max_db", "nf_max_db", "ripple_db"))


def operating(probe, p):
    """Whole-device values of M1, M2 and the pair from one finger's op values."""
    n1, n2 = p.m1_fingers, p.m2_fingers
    return {
        "current": probe["m1_ids"] * n1,
        "gm": probe["m1_gm"] * n1,
        "cgs": (probe["m1_cgs"] + probe["m1_cgsol"]) * n1,
        "cgg": (probe["m1_cgg"] + probe["m1_cgsol"] + probe["m1_cgdol"]) * n1,
        "gm2": probe["m2_gm"] * n2,
        "casc_c": (probe["m1_cdd"] + probe["m1_cjd"] + probe["m1_cgdol"]) * n1
                  + (probe["m2_cgs"] + probe["m2_cgsol"] + probe["m2_cjs"]) * n2,
        "gm_pair": probe["pair_gm"],
        "pair_current": probe["pair_ids"],
        "tail": probe["tail_ids"],
        "drain_c": (probe["m2_cdd"] + probe["m2_cjd"] + probe["m2_cgdol"]) * n2,
        "pair_gate_c": probe["pair_cgg"] + probe["pair_cgsol"] + probe["pair_cgdol"],
        "pair_drain_c": probe["pair_cdd"] + probe["pair_cjd"] + probe["pair_cgdol"],
    }


def table(p, folder, workers=4):
    """Rows of (quantity, hand, simulated, unit), with the runs that made them."""
    folder = Path(folder)
    corners = [("tt", 27), ("ff", -40), ("ss", 125), ("tt", 125), ("ff", 125)]
    half = p.changed(m1_fingers=p.m1_fingers // 2)
    single = p.changed(single=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        probes = {key: pool.submit(_probe, p, *key, folder) for key in corners}
        noises = {key: pool.submit(_noise, p, *key, folder) for key in search.HOT}
        singles = {key: pool.submit(_rf, single, *key, folder / "single") for key in search.HOT}
        halves = {key: pool.submit(_rf, half, *key, folder / "half") for key in [("tt", 27), ("ss", 125), ("ff", -40)]}
        wholes = {key: pool.submit(_rf, p, *key, folder / "whole") for key in search.HOT + [("ff", -40)]}
        probes = {key: job.result() for key, job in probes.items()}
        noises = {key: job.result() for key, job in noises.items()}
        singles = {key: job.result() for key, job in singles.items()}
        halves = {key: job.result() for key, job in halves.items()}
        wholes = {key: job.result() for key, job in wholes.items()}

    rows = []

    def row(quantity, hand, simulated, unit, note=""):
        rows.append({"quantity": quantity, "hand": hand, "simulated": simulated, "unit": unit, "note": note})

    # INPUT DEVICE
    cox = models.oxide_capacitance("sg13g2_hv_nmos_psp_rf", "tt")
    mobility = models.card("sg13g2_hv_nmos_psp_rf", "tt")["uo"]
    width = p.m1_fingers * p.finger_width * 1e-6
    typical = operating(probes[("tt", 27)], p)
    row("Cox of sg13g2_hv_nmos_psp_rf", cox * 1e3, None, "fF/um^2", "epsroxo e0 / toxo of the model card")
    row("W_opt, 1/(3 w0 L Cox Rs)", optimum_width(cox) * 1e6, None, "um", f"M1 is {width * 1e6:g} um")
    row("M1 current", None, typical["current"] * 1e3, "mA", "set by the replica's mirror ratio")
    row("M1 Cgs, 2/3 W L Cox", gate_capacitance(width, cox) * 1e15, typical["cgs"] * 1e15, "fF",
        "simulated: cgs and cgsol of every finger")
    row("M1 gm", square_law_gm(typical["current"], width, cox, mobility) * 1e3, typical["gm"] * 1e3, "mS",
        "hand: square law with uo of the card at the simulated current")
    hand_wt = transit(typical["gm"], gate_capacitance(width, cox), p.cex)
    sim_wt = transit(typical["gm"], typical["cgs"], p.cex)
    row("omega_T / omega_0 with Cex", hand_wt / OMEGA0, sim_wt / OMEGA0, "", "simulated gm in both")
    ls = netlist.spiral_inductance(p.ls_d, p.ls_turns, netlist.LS_WIDTH)
    row("Ls = Rs / omega_T", source_inductance(sim_wt) * 1e9, ls * 1e9, "nH",
        "simulated column: the drawn spiral's model inductance")
    row("Lg + Ls resonant with Cgs + Cex", (gate_inductance(typical["cgs"], p.cex, ls)) * 1e9, p.lg * 1e9, "nH",
        "simulated column: the off-chip Lg tuned for the best S11 at tt")
    row("v(rfin)/v(rfport) at 897.5 MHz", 1 / (OMEGA0 * (typical["cgs"] + p.cex) * 2 * RS), probes[("tt", 27)]["pin_gain"],
        "", "hand: 1/(w0 (Cgs + Cex) 2 Rs) at resonance")

    # TANK
    ld = netlist.spiral_inductance(p.ld_d, p.ld_turns, p.ld_width)
    ld_r = spiral.series_resistance(_tech(), p.ld_width, netlist.SPIRAL_SPACE, p.ld_d, p.ld_turns)["total"]
    node = typical["drain_c"] + _spiral_node_c(p) + 1 / (1 / p.coupling + 1 / typical["pair_gate_c"])
    f_tank = probes[("tt", 27)]["f_tank"]
    row("tank node capacitance", node * 1e15, tank_inductance(1, 2 * math.pi * f_tank) / ld * 1e15, "fF",
        "simulated: 1/(w_peak^2 Ld) from the tank's peak")
    row("Ld for 897.5 MHz", tank_inductance(node) * 1e9, ld * 1e9, "nH", "simulated column: the tuned spiral")
    row("Ld series R at 897.5 MHz", ld_r, None, "ohm", "the inductor2 model")
    row("largest shunt for a loaded Q of 4", netlist.shunt_for(ld, ld_r), p.shunt, "ohm", "simulated column: the chosen shunt")
    row("loaded Q of the tank", netlist.loaded_q(ld, ld_r, p.shunt), None, "", "")
    row("first stage gain, port to tank", 20 * math.log10(sim_wt / (OMEGA0 * RS) * 1 / (1 / netlist.spiral_parallel(ld, ld_r) + 1 / p.shunt)),
        20 * math.log10(probes[("tt", 27)]["stage_gain"]), "dB", "hand: omega_T/(omega_0 Rs) times the tank's R")

    # CEX WINDOW
    cold = operating(probes[BOUND_CORNERS["rf_current"]], p)
    hot = operating(probes[BOUND_CORNERS["transit"]], p)
    least, most = cex_bounds(cold, hot)
    row("Cex, least for RF current under 0.8 of bias at ff -40 C", least * 1e12, p.cex * 1e12, "pF",
        f"M1's RF current at -20 dBm {rf_current(cold['gm'], cold['cgs'], p.cex) * 1e3:.3g} mA against "
        f"{cold['current'] * 1e3:.3g} mA of bias")
    row("Cex, most for omega_T at least 3 omega_0 at ss 125 C", most * 1e12, p.cex * 1e12, "pF",
        f"omega_T/omega_0 {transit(hot['gm'], hot['cgs'], p.cex) / OMEGA0:.3g} there")
    for key in [("tt", 27), ("ff", -40), ("ss", 125)]:
        values = operating(probes[key], p)
        row(f"M1 gm at {key[0]} {key[1]} C", None, values["gm"] * 1e3, "mS", "")
        row(f"omega_T/omega_0 and RF current share at {key[0]} {key[1]} C",
            transit(values["gm"], values["cgs"], p.cex) / OMEGA0,
            rf_current(values["gm"], values["cgs"], p.cex) / values["current"], "", "hand column: omega_T ratio, "
            "simulated column: RF current over bias, both from that corner's op values")

    # REFERENCE AND START-UP
    for key in [("tt", 27), ("ff", -40), ("ss", 125)]:
        row(f"PTAT branch current, {key[0]} {key[1]} C", None, probes[key]["ptat_ids"] * 1e6, "uA", "XM3's drain")
        row(f"CTAT branch current, {key[0]} {key[1]} C", None, probes[key]["ctat_ids"] * 1e6, "uA", "XMc2's drain")
    for key in [("tt", 27), ("ff", -40), ("ss", 125), ("ff", 125)]:
        row(f"start-up device current once running, {key[0]} {key[1]} C", None, probes[key]["start_ids"] * 1e12, "pA",
            "XS1's drain current at the operating point")

    # CONVERTER
    greatest = probes[("ff", -40)]["gain_db"]
    out_c = search.CLOAD + operating(probes[("ff", -40)], p)["pair_drain_c"]
    need = tail_for(greatest, p.load, out_c)
    tail = operating(probes[("ff", -40)], p)["tail"]
    row("tail from the swing at the greatest gain", need * 1e3, tail * 1e3, "mA",
        f"greatest gain {greatest:.2f} dB at ff -40 C into 1 pF plus {(out_c - search.CLOAD) * 1e15:.0f} fF")
    row("P1dB bound from the tail", p1db_bound(tail, greatest, p.load, out_c), None, "dBm", "at ff -40 C")

    # NOISE BUDGET
    for key in search.HOT:
        values = operating(probes[key], p) if key in probes else None
        if values is None:
            continue
        values |= {"temp": key[1], "ld_r": spiral.series_resistance(_tech(), p.ld_width, netlist.SPIRAL_SPACE,
                                                                     p.ld_d, p.ld_turns, temperature=key[1])["total"],
                   "ls_r": spiral.series_resistance(_tech(), netlist.LS_WIDTH, netlist.SPIRAL_SPACE, p.ls_d,
                                                    p.ls_turns, temperature=key[1])["total"],
                   "shunt_r": p.shunt, "degeneration_r": p.degeneration, "load_r": p.load, "bias_r": p.bias_resistor,
                   "coupling": probes[key]["coupling"]}
        hand = nf_terms(p, values)
        simulated = noises[key]["terms"]
        for term in hand:
            row(f"F-1, {term}, {key[0]} {key[1]} C", hand[term], simulated[term], "", "")
        row(f"F-1, other, {key[0]} {key[1]} C", None, simulated["other"] + simulated["DC block"], "",
            "the reference, mirrors and DC block")
        row(f"NF at 897.5 MHz, {key[0]} {key[1]} C", 10 * math.log10(1 + sum(hand.values())),
            10 * math.log10(1 + noises[key]["total"]), "dB", "")

    # FINGERS AND HALF WIDTH
    for key in search.HOT:
        row(f"NF over the band, {key[0]} {key[1]} C, M1 and M2 as one instance", None, singles[key]["nf_max_db"], "dB",
            f"finger by finger {wholes[key]['nf_max_db']:.3f} dB")
    for key, figures in halves.items():
        row(f"M1 at half width, {key[0]} {key[1]} C: S11, NF, ripple", None, None, "",
            f"S11 {figures['s11_max_db']:.2f} dB, NF {figures['nf_max_db']:.2f} dB, ripple {figures['ripple_db']:.2f} dB")

    # SPIRALS
    for name, turns, d, w in (("Ls", p.ls_turns, p.ls_d, netlist.LS_WIDTH), ("Ld", p.ld_turns, p.ld_d, p.ld_width)):
        row(f"{name} formula gap, {turns} turns of w {w:g} um, d {d:g} um",
            spiral.formula_gap_pct(w, netlist.SPIRAL_SPACE, d, turns), None, "%",
            f"fill ratio {spiral.fill_ratio(w, netlist.SPIRAL_SPACE, d, turns):.3f}")
    return rows


def _tech():
    return netlist.kit()


def _spiral_node_c(p):
    """Ld's own capacitance at the tank side: half its oxide and its crossing capacitance."""
    elements = spiral.lumped(_tech(), p.ld_width, netlist.SPIRAL_SPACE, p.ld_d, p.ld_turns)
    return elements["Cox"] / 2 + elements["Cs"]


def divergence(hand, simulated):
    if hand is None or simulated is None or simulated == 0:
        return None
    return (hand - simulated) / abs(simulated) * 100


def format_table(rows):
    lines = [f"{'quantity':62s} {'hand':>11s} {'simulated':>11s} {'unit':8s} {'diverges':>9s}  note"]
    for r in rows:
        def cell(value):
            return f"{value:11.4g}" if value is not None else f"{'':11s}"
        gap = divergence(r["hand"], r["simulated"])
        lines.append(f"{r['quantity']:62s} {cell(r['hand'])} {cell(r['simulated'])} {r['unit']:8s} "
                     f"{(f'{gap:+8.1f}%' if gap is not None else ''):>9s}  {r['note']}")
    return "\n".join(lines)


# CHOICE
def choose(results):
    """The point that meets every held row with the least hot NF; else the front's point nearest to meeting them."""
    good = [r for r in results if not r["error"]]
    if not good:
        raise SizingError("no point of the search was simulated without an error")

    def shortfall(r):
        f = r["figures"]
        return search.shortfall(r["figures"])

    return min(good, key=lambda r: (shortfall(r), r["figures"]["nf_hot_db"]))


USAGE = """\
usage: python3 -m zebwire.sizing.lna schematic [POINT.json [OUT.spice]]
       python3 -m zebwire.sizing.lna choose RESULTS.json
       python3 -m zebwire.sizing.lna table [POINT.json [FOLDER]]"""


def main(arguments):
    command = arguments[0] if arguments else ""
    try:
        if command == "schematic" and len(arguments) <= 3:
            source = arguments[1] if len(arguments) > 1 else chosen.CHOSEN
            target = arguments[2] if len(arguments) > 2 else chosen.SCHEMATIC
            point, _ = chosen.read(source)
            Path(target).write_text(chosen.schematic_text(point))
            print(f"lna: wrote {target}")
            return 0
        if command == "choose" and len(arguments) == 2:
            results = json.loads(Path(arguments[1]).read_text())
            best = choose(results)
            values = netlist.Point().as_dict() | best["point"]
            values.setdefault("m2_fingers", values["m1_fingers"])
            point = netlist.Point(**values)
            chosen.write(point, {"results": str(arguments[1]), "figures": best["figures"]})
            Path(chosen.SCHEMATIC).write_text(chosen.schematic_text(point))
            print(f"lna: chose {json.dumps(best['figures'])}")
            return 0
        if command == "table" and len(arguments) <= 3:
            point, _ = chosen.read(arguments[1] if len(arguments) > 1 else chosen.CHOSEN)
            folder = Path(arguments[2] if len(arguments) > 2 else "build/sizing/table")
            rows = table(point, folder)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "table.json").write_text(json.dumps(rows, indent=1))
            print(format_table(rows))
            return 0
    except (chosen.PointError, SizingError, spice.SpiceError, OSError, ValueError) as error:
        print(f"lna: {error}", file=sys.stderr)
        return 1
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
