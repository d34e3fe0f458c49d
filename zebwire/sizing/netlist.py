import functools
import math
from dataclasses import dataclass, fields, replace

from zebwire.primitives import spiral
from zebwire.tech import Tech

# KIT NUMBERS of the passives, typical corner
RPPD_SHEET = 260.0          # ohm/sq, rsh_rppd of res_typ
RPPD_WIDTH_GROWTH = 0.006   # um, xw of res_rppd
RPPD_HEAD = 35e-6           # ohm m, rzspec of rppd: each head adds rzspec/w
MIM_AREA = 1.5e-15          # F/um^2, cap_carea of cap_typ
MIM_EDGE = 40e-18           # F/um, CJSW of cmim_core

LENGTH = 0.45               # um, the least gate length of sg13_hv_nmos
OMEGA0 = 2 * math.pi * 897.5e6
LOADED_Q = 4.0              # of the Ld tank, at most
LS_WIDTH = 8.0              # um of TopMetal2, as spiral_ls
SPIRAL_SPACE = 2.1          # um
SPIRAL_GRID = 0.1           # um, d is kept on a coarser grid than inductor2's own

# REFERENCE OUTPUTS
PMOS_FINGER = 2.5           # um
PMOS_LENGTH = 2.0           # um


@dataclass(frozen=True)
class Point:
    """One design point of the LNA. Currents follow from the mirror ratios, never set directly."""
    m1_fingers: int = 96
    m2_fingers: int = 96
    finger_width: float = 5.0       # um, M1, M2 and the replica
    replica_fingers: int = 2
    replica_ptat: int = 3           # PTAT fingers feeding the replica
    replica_ctat: int = 12          # CTAT fingers feeding the replica
    cex: float = 0.8e-12            # F
    ls_turns: int = 3
    ls_d: float = 160.0             # um
    ld_turns: int = 9
    ld_d: float = 224.3             # um
    ld_width: float = 5.0           # um
    shunt: float = 940.0            # ohm, across Ld
    pair_fingers: int = 16          # per side, 5 um each
    degeneration: float = 250.0     # ohm, each side
    load: float = 400.0             # ohm, each side
    tail_fingers: int = 68          # tail nmos, 5 um by 1 um fingers
    tail_ptat: int = 3
    tail_ctat: int = 12
    coupling: float = 1.0e-12       # F, tank to the pair
    bias_resistor: float = 30e3     # ohm, replica to M1's gate
    gate_resistor: float = 40e3     # ohm, divider to each pair gate
    divider: float = 66e3           # ohm, vdd to vss through the pair's bias divider
    divider_tap: float = 0.55       # of vdd
    lg: float = 15.5e-9             # H, off-chip, in the benches only
    single: bool = False            # M1 and M2 as one multi-finger instance (DR17's bound)

    def changed(self, **values):
        return replace(self, **values)

    def as_dict(self):
        return {field.name: getattr(self, field.name) for field in fields(self)}


# PASSIVES
def rppd_length(resistance, width):
    """Drawn length (um) of an rppd of that width (um) for a resistance at the typical sheet."""
    heads = 2 * RPPD_HEAD / (width * 1e-6)
    body = resistance - heads
    if body <= 0:
        raise ValueError(f"rppd of {resistance:g} ohm at w {width:g} um: its two heads alone give {heads:.3g} ohm")
    return body / RPPD_SHEET * (width + RPPD_WIDTH_GROWTH)


def rppd_resistance(length, width, sheet=RPPD_SHEET):
    return sheet * length / (width + RPPD_WIDTH_GROWTH) + 2 * RPPD_HEAD / (width * 1e-6)


def mim_side(capacitance):
    """Side (um) of a square cmim of that capacitance at the typical corner."""
    if capacitance <= 0:
        raise ValueError(f"cmim of {capacitance:g} F: the capacitance must be above zero")
    # area A s^2 plus edge 4 E s equals C
    a, b = MIM_AREA, 4 * MIM_EDGE
    return (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a)


def mim_capacitance(side):
    return MIM_AREA * side * side + 4 * MIM_EDGE * side


def um(value):
    """A length in um as the kit's schematics write it."""
    return f"{value:.4g}u".replace("e", "E")


def spiral_d(target, turns, w, s=SPIRAL_SPACE):
    """Inner diameter (um, on SPIRAL_GRID) whose model inductance is nearest target (H)."""
    low, high = 20.0, 1000.0
    if spiral.inductance(w, s, low, turns) > target or spiral.inductance(w, s, high, turns) < target:
        raise ValueError(f"{target * 1e9:.3g} nH is out of reach of {turns} turns of w {w:g} um")
    for _ in range(60):
        middle = (low + high) / 2
        if spiral.inductance(w, s, middle, turns) < target:
            low = middle
        else:
            high = middle
    return round(round(high / SPIRAL_GRID) * SPIRAL_GRID, 6)


def rppd_width(resistance, widths=(1.0, 2.0, 4.0, 10.0)):
    """The narrowest of widths (um) whose two heads take at most half of the resistance and whose
    length is at least the kit's least rppd length."""
    least = kit().rule("rppd_minL")
    for width in widths:
        if 2 * RPPD_HEAD / (width * 1e-6) <= resistance / 2 and rppd_length(resistance, width) >= least - 1e-9:
            return width
    raise ValueError(f"rppd of {resistance:g} ohm: at every width up to {widths[-1]:g} um its heads take over half "
                     f"of it or it is shorter than {least:g} um")


@functools.cache
def kit():
    return Tech()


def source_match(point):
    """The replica's source resistor: Ls's DC resistance scaled by the mirror ratio, so both sources sit alike."""
    series = spiral.series_resistance(kit(), LS_WIDTH, SPIRAL_SPACE, point.ls_d, point.ls_turns, frequency=0)["total"]
    return series * point.m1_fingers / point.replica_fingers


# NETLIST
def resistor(name, a, b, resistance, width=1.0):
    return f"X{name} {a} {b} vss rppd w={um(width)} l={um(rppd_length(resistance, width))}"


def capacitor(name, a, b, capacitance):
    side = mim_side(capacitance)
    return f"X{name} {a} {b} cap_cmim w={um(side)} l={um(side)}"


def fingers(name, count, drain, gate, source, width, rf=True, single=False):
    """A transistor written finger by finger in the form that signoff extracts an rfnmosHV, or as one instance.

    The LNA design notes (Circuit, Gain stage) say how the fingers' model setting differs from the extraction's.
    """
    mode = " rfmode=1" if rf else ""
    if single:
        return [f"X{name} {drain} {gate} {source} vss sg13_hv_nmos w={um(width * count)} l={um(LENGTH)} ng={count}{mode}"]
    return [f"X{name}_{n} {drain} {gate} {source} vss sg13_hv_nmos w={um(width)} l={um(LENGTH)} ng=1{mode}"
            for n in range(1, count + 1)]


def leg(name, drain, ptat, ctat):
    """An output of the reference: ptat fingers of the PTAT mirror and ctat fingers of the CTAT mirror."""
    lines = []
    for suffix, gate, count in (("p", "pb", ptat), ("c", "pc", ctat)):
        if count:
            lines.append(f"X{name}{suffix} {drain} {gate} vdd vdd sg13_hv_pmos w={um(PMOS_FINGER * count)} "
                         f"l={um(PMOS_LENGTH)} ng={count}")
    if not lines:
        raise ValueError(f"output {name} of the reference has no fingers")
    return lines


REFERENCE = """\
* REFERENCE, PTAT LOOP
XPa a1 pb vdd vdd sg13_hv_pmos w=10u l=2u ng=4
XPb pb pb vdd vdd sg13_hv_pmos w=10u l=2u ng=4
XM3c a1 a1 a2 vss sg13_hv_nmos w=8u l=2u ng=1
XM3 a2 a2 vss vss sg13_hv_nmos w=8u l=2u ng=1
XM4c pb a1 a4 vss sg13_hv_nmos w=32u l=2u ng=4
XM4 a4 a2 s4 vss sg13_hv_nmos w=32u l=2u ng=4
XRs s4 vss vss rppd w=1u l=26u

* START-UP, off once pb and a1 are within a threshold of each other
XS1 pb pb a1 vss sg13_hv_nmos w=4u l=0.5u ng=1

* REFERENCE, CTAT BRANCH
XPc1 g2 pb vdd vdd sg13_hv_pmos w=10u l=2u ng=4
XMc1 g2 x vss vss sg13_hv_nmos w=40u l=1u ng=8
XMc2 pc g2 x vss sg13_hv_nmos w=10u l=1u ng=2
XRc x vss vss rppd w=1u l=200u
XPc pc pc vdd vdd sg13_hv_pmos w=10u l=2u ng=4
"""


def schematic(point, name="lna"):
    """The LNA subcircuit at one design point, every element a kit device or the inductor2 model."""
    p = point
    lines = [f".subckt {name} rfin outp outn vdd vss iref_test", REFERENCE]

    lines += ["* TEST OUTPUT AND CASCODE BIAS", *leg("Pt", "iref_test", 1, 4), *leg("Pv", "vcas", 1, 4),
              f"XMv1 vcas vcas v1 vss sg13_hv_nmos w={um(p.finger_width * 2)} l={um(LENGTH)} ng=2",
              "XMv2 v1 v1 vss vss sg13_hv_nmos w=20u l=0.5u ng=4",
              capacitor("Cv", "vcas", "vss", 2e-12), ""]

    lines += ["* BIAS REPLICA OF M1, its drain held at M1's drain by its cascode", *leg("Pr", "rtop", p.replica_ptat, p.replica_ctat),
              *fingers("Mr2", p.replica_fingers, "rtop", "vcas", "rcasc", p.finger_width),
              *fingers("Mr1", p.replica_fingers, "rcasc", "rtop", "rsource", p.finger_width),
              resistor("Rr", "rsource", "vss", source_match(p), rppd_width(source_match(p))),
              capacitor("Cr", "rtop", "vss", 2e-12),
              resistor("Rb", "rtop", "rfin", p.bias_resistor), ""]

    lines += ["* GAIN STAGE",
              *fingers("M1", p.m1_fingers, "casc", "rfin", "s1", p.finger_width, single=p.single),
              *fingers("M2", p.m2_fingers, "tank", "vcas", "casc", p.finger_width, single=p.single),
              capacitor("Cex", "rfin", "s1", p.cex),
              f"XLs s1 vss vss inductor2 w={um(LS_WIDTH)} s={um(SPIRAL_SPACE)} d={um(p.ls_d)} nr_r={p.ls_turns}",
              f"XLd vdd tank vss inductor2 w={um(p.ld_width)} s={um(SPIRAL_SPACE)} d={um(p.ld_d)} nr_r={p.ld_turns}",
              resistor("Rsh", "vdd", "tank", p.shunt, 2.0), ""]

    tap = p.divider * p.divider_tap
    lines += ["* CONVERTER",
              capacitor("Cc", "tank", "ga", p.coupling),
              capacitor("Cg", "gb", "vss", 2e-12),
              resistor("Rd1", "vdd", "vb", p.divider - tap),
              resistor("Rd2", "vb", "vss", tap),
              resistor("Rga", "vb", "ga", p.gate_resistor),
              resistor("Rgb", "vb", "gb", p.gate_resistor),
              f"XMa outn ga sa vss sg13_hv_nmos w={um(5 * p.pair_fingers)} l={um(LENGTH)} ng={p.pair_fingers}",
              f"XMb outp gb sb vss sg13_hv_nmos w={um(5 * p.pair_fingers)} l={um(LENGTH)} ng={p.pair_fingers}",
              resistor("Rsa", "sa", "tail", p.degeneration, 4.0),
              resistor("Rsb", "sb", "tail", p.degeneration, 4.0),
              resistor("RLa", "vdd", "outn", p.load, 4.0),
              resistor("RLb", "vdd", "outp", p.load, 4.0),
              *leg("Pn", "nt", p.tail_ptat, p.tail_ctat),
              "XMtd nt nt vss vss sg13_hv_nmos w=10u l=1u ng=2",
              f"XMt tail nt vss vss sg13_hv_nmos w={um(5 * p.tail_fingers)} l=1u ng={p.tail_fingers}",
              f".ends {name}"]
    return "\n".join(lines) + "\n"


def spiral_inductance(d, turns, w, s=SPIRAL_SPACE):
    return spiral.inductance(w, s, d, turns)


# TANK
def spiral_parallel(inductance, resistance, omega=OMEGA0):
    """Parallel loss resistance of a spiral of that series resistance, ohm."""
    return ((omega * inductance) ** 2 + resistance ** 2) / resistance


def shunt_for(inductance, resistance, quality=LOADED_Q, omega=OMEGA0):
    """The largest shunt across Ld that keeps the tank's loaded Q at quality or under, ohm."""
    most = quality * omega * inductance
    parallel = spiral_parallel(inductance, resistance, omega)
    if parallel <= most:
        return math.inf
    return 1 / (1 / most - 1 / parallel)


def loaded_q(inductance, resistance, shunt, omega=OMEGA0):
    return 1 / (1 / spiral_parallel(inductance, resistance, omega) + 1 / shunt) / (omega * inductance)


def ld_series(point):
    """Ld's series resistance at 897.5 MHz and 27 C, ohm."""
    return spiral.series_resistance(kit(), point.ld_width, SPIRAL_SPACE, point.ld_d, point.ld_turns)["total"]
