import math
import sys
from pathlib import Path

from zebwire import pcell
from zebwire.geometry import Box, boxes, lengths, region
from zebwire.tech import Tech

MU0 = 4e-7 * math.pi            # H/m
EPSILON0 = 8.8541878128e-12     # F/m
SILICON_PERMITTIVITY = 11.9
FREQUENCY = 897.5e6             # Hz, the band centre, where the skin-effect term is taken
NOMINAL = 27.0                  # degC, ngspice's tnom, at which the model's R is given
BYPASS = 1e6                    # R of the ladder's section over the reactance beside it under spiral_dc

# S. S. Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances", the octagonal
# rows of Table I (modified Wheeler) and Table II (current sheet)
WHEELER = {"K1": 2.25, "K2": 3.55}
CURRENT_SHEET = {"c1": 1.07, "c2": 2.29, "c3": 0.0, "c4": 0.19}

# inductor2 as the PCell draws it, in um
LEAD = 31.0             # each port's lead, from the pin's outer edge to the spiral's bottom edge
VIA_PITCH = pcell.INDUCTOR_VIA_PITCH
VIA_MARGIN = pcell.INDUCTOR_VIA_MARGIN
CROSSING = 0.4143       # the PCell's tan(22.5 deg) at the crossings
GRID = 0.01             # the PCell adds this to every crossing and to each turn's diameter


# GEOMETRY
def outer_diameter(w, s, d, turns):
    return d + 2 * turns * w + 2 * (turns - 1) * s


def fill_ratio(w, s, d, turns):
    outer = outer_diameter(w, s, d, turns)
    return (outer - d) / (outer + d)


def average_diameter(w, s, d, turns):
    return (outer_diameter(w, s, d, turns) + d) / 2


def crossing_offset(w, s):
    """x of the vias beside a crossing, from the spiral's axis."""
    return w / math.sqrt(2) + s / 2 + CROSSING * s + 2 * GRID


def via_cuts(w):
    """TopVia2 cuts in each of the PCell's via arrays (a square of them)."""
    return pcell.inductor_via_side(w) ** 2


def track_lengths(w, s, d, turns):
    """Centre-line length of the track on each metal, um.

    Each turn is a closed octagon. One turn has its leads on TopMetal2 and a gap of s between
    them. More turns lead out on TopMetal1 under the outer turns, cross over on TopMetal1 at
    the top, and lose about 2 x crossing_offset of TopMetal2 at each crossing.
    """
    side = math.tan(math.pi / 8)
    turns_length = 8 * side * turns * (d + w + (turns - 1) * (w + s))
    if turns == 1:
        return {"TopMetal2": turns_length + 2 * LEAD - s, "TopMetal1": 0.0}
    offset = crossing_offset(w, s)
    crossings = turns - 1
    leads = 2 * (LEAD + crossings * (w + s) + w)
    under = crossings * (2 * (offset + w) + (w + s) * (math.sqrt(2) - 1))
    return {"TopMetal2": turns_length - 2 * crossings * offset, "TopMetal1": leads + under}


def via_arrays(turns):
    """Via arrays in series along the track: one at each lead and two at each crossing."""
    return 0 if turns == 1 else 2 * turns


# INDUCTANCE
def wheeler(w, s, d, turns):
    """Inductance by the modified Wheeler formula, H; lengths in um."""
    ratio = fill_ratio(w, s, d, turns)
    mean = average_diameter(w, s, d, turns) * 1e-6
    return WHEELER["K1"] * MU0 * turns ** 2 * mean / (1 + WHEELER["K2"] * ratio)


def current_sheet(w, s, d, turns):
    """Inductance by the current-sheet formula, H; lengths in um."""
    ratio = fill_ratio(w, s, d, turns)
    mean = average_diameter(w, s, d, turns) * 1e-6
    c = CURRENT_SHEET
    return MU0 * turns ** 2 * mean * c["c1"] / 2 * (
        math.log(c["c2"] / ratio) + c["c3"] * ratio + c["c4"] * ratio ** 2
    )


def formula_gap_pct(w, s, d, turns):
    """The gap between the two inductances, in percent of the larger."""
    first, second = wheeler(w, s, d, turns), current_sheet(w, s, d, turns)
    return abs(first - second) / max(first, second) * 100


def inductance(w, s, d, turns):
    """The model's inductance, the mean of the two formulas, H."""
    return (wheeler(w, s, d, turns) + current_sheet(w, s, d, turns)) / 2


# SERIES RESISTANCE
def positive(value, what):
    if not value > 0:
        raise ValueError(f"{what} {value:g} in the kit's ITF: the spiral model needs it above zero")
    return value


def skin_factor(tech, conductor, frequency=FREQUENCY):
    """AC over DC resistance of a track, by C. P. Yue and S. S. Wong, "Physical Modeling of Spiral
    Inductors on Silicon", section II: the current flows in a depth delta from one face."""
    thickness = positive(tech.thickness(conductor), f"{conductor} thickness") * 1e-6
    resistivity = positive(tech.sheet_resistance(conductor), f"{conductor} sheet resistance") * thickness
    depth = math.sqrt(resistivity / (math.pi * frequency * MU0))
    return thickness / depth / (1 - math.exp(-thickness / depth))


def temperature_coefficients(tech):
    """Per K, of each part of the track."""
    coefficients = {metal: tech.temperature_coefficient(metal) for metal in ("TopMetal2", "TopMetal1")}

    # The specification gives no coefficient for TopVia2, so the vias take the larger of the
    # two metals' coefficients, which errs towards a lossier tank when hot.
    coefficients["TopVia2"] = max(coefficients.values())
    return coefficients


def series_resistance(tech, w, s, d, turns, temperature=None, frequency=FREQUENCY):
    """Ohm at 897.5 MHz unless given (0 for DC) and at temperature (degC, ngspice's tnom unless
    given), by part, with the temperature coefficient of the whole (per K)."""
    temperature = NOMINAL if temperature is None else temperature
    reference = tech.resistance_reference_temperature() - 273.15
    lengths = track_lengths(w, s, d, turns)
    parts = {
        metal: positive(tech.sheet_resistance(metal), f"{metal} sheet resistance") * length / w
        * (skin_factor(tech, metal, frequency) if frequency else 1.0)
        for metal, length in lengths.items()
    }
    arrays = via_arrays(turns)
    cut = positive(tech.via_resistance("TopVia2"), "TopVia2 resistance per cut")
    parts["TopVia2"] = arrays * cut / via_cuts(w) if arrays else 0.0

    coefficients = temperature_coefficients(tech)
    parts = {key: value * (1 + coefficients[key] * (temperature - reference)) for key, value in parts.items()}
    total = sum(parts.values())
    coefficient = sum(parts[key] * coefficients[key] for key in parts) / total
    return {"parts": parts, "total": total, "tc1": coefficient}


def ladder(tech, w, s, d, turns):
    """Elements of the series branch at 27 C: L1, then R1 at the DC value, then Rx beside Lx.

    Rx beside Lx adds the band's skin-effect R at 897.5 MHz and a reactance of that R over the
    ratio of 897.5 MHz to the section's corner, which L1 gives back, so the branch's L there is
    the formulas' L. The corner sits at 897.5 MHz unless that reactance would take over half of
    L, which only a spiral of Q under about 0.7 reaches. Rx and Lx take the same tc1, so the
    section scales as a whole with temperature, and L1's own tc1 takes back the reactance it gains.
    """
    band = series_resistance(tech, w, s, d, turns)
    direct = series_resistance(tech, w, s, d, turns, frequency=0)["total"]
    total = inductance(w, s, d, turns)
    omega = 2 * math.pi * FREQUENCY
    excess = band["total"] - direct
    ratio = max(1.0, 2 * excess / (omega * total))
    section = excess * (1 + ratio ** 2) / ratio ** 2
    reactance = excess / ratio
    first = total - reactance / omega
    return {
        "L1": first,
        "L1_tc1": -band["tc1"] * reactance / (omega * first),
        "R1": direct,
        "Rx": section,
        "Lx": ratio * section / omega,
        "ratio": ratio,
        "band": band["total"],
        "tc1": band["tc1"],
    }


# CAPACITANCE
def plate_capacitance(tech, upper, lower=None):
    """F/um2 between the bottom of conductor upper and the top of conductor lower, or the
    substrate when lower is None.

    The ITF lists the stack from the top down, and a conductor sits in the dielectric listed
    above it, so the gap is every dielectric listed between the two, less the lower conductor.
    """
    stack = tech.itf
    top = stack["CONDUCTOR"][upper]["line"]
    bottom = stack["CONDUCTOR"][lower]["line"] if lower else math.inf
    layers = [
        (entry["THICKNESS"], entry["ER"])
        for entry in stack["DIELECTRIC"].values()
        if top < entry["line"] < bottom
    ]
    if not layers:
        raise ValueError(f"no dielectric under {upper} in the ITF")
    gap = sum(thickness / permittivity for thickness, permittivity in layers)
    if lower:
        gap -= tech.thickness(lower) / layers[-1][1]
    return EPSILON0 * 1e-6 / gap


def substrate(tech, w, s, d, turns):
    """Resistance and capacitance of the silicon under the spiral to a tie far away.

    The spiral is taken as a disk of its outer octagon's area on a half-space of the bulk
    resistivity, whose spreading resistance is rho/(4a) and capacitance 4 eps a.
    """
    outer = outer_diameter(w, s, d, turns) * 1e-6
    radius = math.sqrt(2 * (math.sqrt(2) - 1) * outer ** 2 / math.pi)
    resistivity = tech.substrate_resistivity() * 1e-2
    return {
        "resistance": resistivity / (4 * radius),
        "capacitance": 4 * SILICON_PERMITTIVITY * EPSILON0 * radius,
    }


def lumped(tech, w, s, d, turns):
    """Element values of the single pi section: L and R in series between the ports (R at 897.5 MHz
    and at DC, and the ladder that joins them), Cs across them, and at each port half of Cox in
    series with twice Rsub beside half of Csub."""
    lengths = track_lengths(w, s, d, turns)
    oxide = sum(plate_capacitance(tech, metal) * length * w for metal, length in lengths.items())
    crossing = turns * w * w * plate_capacitance(tech, "TopMetal2", "TopMetal1") if turns > 1 else 0.0
    silicon = substrate(tech, w, s, d, turns)
    series = ladder(tech, w, s, d, turns)
    return {
        "L": inductance(w, s, d, turns),
        "R": series["band"],
        "Rdc": series["R1"],
        "tc1": series["tc1"],
        "ladder": series,
        "Cs": crossing,
        "Cox": oxide,
        "Rsub": silicon["resistance"],
        "Csub": silicon["capacitance"],
    }


# SPICE MODEL

MODEL = """\
* inductor2, lumped model of the SG13_dev octagonal spiral (LA, LB and the substrate under it).
* Written by `python3 -m zebwire.primitives.spiral model` from the kit's ITF and process
* specification; edit the generator, not this file.

* spiral_dc = 1 holds every spiral's series R at its DC value at all frequencies, with the same
* L at {frequency} MHz. A later .param spiral_dc = 1 in the deck sets it.
.param spiral_dc = 0

.subckt inductor2 la lb sub w=2u s=2.1u d=15.48u nr_r=1

* geometry, um
.param wu = {{w*1e6}} su = {{s*1e6}} du = {{d*1e6}} turns = {{nr_r}}
.param outer = {{du + 2*turns*wu + 2*(turns - 1)*su}}
.param fill = {{(outer - du)/(outer + du)}}
.param mean = {{(outer + du)/2*1e-6}}
.param offset = {{wu/sqrt(2) + su/2 + {crossing}*su + {grid2}}}
.param upper = {{{octagon}*turns*(du + wu + (turns - 1)*(wu + su)) + (turns == 1 ? 2*{lead} - su : -2*(turns - 1)*offset)}}
.param lower = {{turns == 1 ? 0 : 2*({lead} + (turns - 1)*(wu + su) + wu) + (turns - 1)*(2*(offset + wu) + (wu + su)*{root2less})}}
.param cuts = {{floor((wu + {via_margin})/{via_pitch})**2}}

* inductance, the mean of modified Wheeler and current sheet
.param wheeler = {{{k1}*{mu0}*turns**2*mean/(1 + {k2}*fill)}}
.param sheet = {{{mu0}*turns**2*mean*{c1}/2*(ln({c2}/fill) + {c3}*fill + {c4}*fill**2)}}

* series resistance at {nominal} C, at DC and at {frequency} MHz
.param rupper = {{{rsq_upper}*upper/wu}}
.param rlower = {{{rsq_lower}*lower/wu}}
.param rvias = {{turns == 1 ? 0 : 2*turns*{rpv}/cuts}}
.param rdc = {{rupper + rlower + rvias}}
.param rband = {{rupper*{skin_upper} + rlower*{skin_lower} + rvias}}
.param coefficient = {{(rupper*{skin_upper}*{tc_upper} + rlower*{skin_lower}*{tc_lower} + rvias*{tc_vias})/rband}}

* ladder, rdc then rsection beside lsection, whose corner lies ratio times below {frequency} MHz
.param inductance = {{(wheeler + sheet)/2}}
.param excess = {{rband - rdc}}
.param ratio = {{max(1, 2*excess/({omega}*inductance))}}
.param rsection = {{excess*(1 + ratio**2)/ratio**2}}
.param lsection = {{ratio*rsection/{omega}}}
.param lband = {{excess/(ratio*{omega})}}

* oxide, crossings and substrate
.param cox = {{({cap_upper}*upper + {cap_lower}*lower)*wu}}
.param cs = {{turns == 1 ? 0 : turns*wu*wu*{cap_crossing}}}
.param radius = {{sqrt({octagon_area}*outer**2/{pi})*1e-6}}
.param rsub = {{{resistivity}/(4*radius)}}
.param csub = {{4*{silicon}*radius}}

L1 la ma {{inductance - lband}} tc1={{-coefficient*lband/(inductance - lband)}}
R1 ma mb {{rdc}} tc1={{coefficient}}
R4 mb lb {{spiral_dc == 0 ? rsection : {bypass}*excess/ratio}} tc1={{coefficient}}
L2 mb lb {{spiral_dc == 0 ? lsection : lband}} tc1={{coefficient}}
C1 la lb {{cs}}
C2 la xa {{cox/2}}
C3 lb xb {{cox/2}}
R2 xa sub {{2*rsub}}
C4 xa sub {{csub/2}}
R3 xb sub {{2*rsub}}
C5 xb sub {{csub/2}}
.ends inductor2
"""


def model_text(tech=None):
    """The inductor2 subcircuit, with the kit's numbers written in."""
    tech = tech or Tech()
    reference = tech.resistance_reference_temperature() - 273.15
    coefficients = temperature_coefficients(tech)

    def nominal(value, part):
        return value * (1 + coefficients[part] * (NOMINAL - reference))

    def number(value):
        return f"{value:.10g}"

    return MODEL.format(
        crossing=number(CROSSING),
        grid2=number(2 * GRID),
        octagon=number(8 * math.tan(math.pi / 8)),
        lead=number(LEAD),
        root2less=number(math.sqrt(2) - 1),
        via_margin=number(VIA_MARGIN),
        via_pitch=number(VIA_PITCH),
        mu0=number(MU0),
        k1=number(WHEELER["K1"]), k2=number(WHEELER["K2"]),
        c1=number(CURRENT_SHEET["c1"]), c2=number(CURRENT_SHEET["c2"]),
        c3=number(CURRENT_SHEET["c3"]), c4=number(CURRENT_SHEET["c4"]),
        frequency=number(FREQUENCY / 1e6),
        nominal=number(NOMINAL),
        omega=number(2 * math.pi * FREQUENCY),
        bypass=number(BYPASS),
        rsq_upper=number(nominal(tech.sheet_resistance("TopMetal2"), "TopMetal2")),
        rsq_lower=number(nominal(tech.sheet_resistance("TopMetal1"), "TopMetal1")),
        skin_upper=number(skin_factor(tech, "TopMetal2")),
        skin_lower=number(skin_factor(tech, "TopMetal1")),
        rpv=number(nominal(positive(tech.via_resistance("TopVia2"), "TopVia2 resistance per cut"), "TopVia2")),
        tc_upper=number(coefficients["TopMetal2"]),
        tc_lower=number(coefficients["TopMetal1"]),
        tc_vias=number(coefficients["TopVia2"]),
        cap_upper=number(plate_capacitance(tech, "TopMetal2")),
        cap_lower=number(plate_capacitance(tech, "TopMetal1")),
        cap_crossing=number(plate_capacitance(tech, "TopMetal2", "TopMetal1")),
        octagon_area=number(2 * (math.sqrt(2) - 1)),
        pi=number(math.pi),
        resistivity=number(tech.substrate_resistivity() * 1e-2),
        silicon=number(SILICON_PERMITTIVITY * EPSILON0),
    )


def values(w, s, d, turns, tech=None):
    """The model's element values and Q at 897.5 MHz and 27 C, as lines of text."""
    tech = tech or Tech()
    elements = lumped(tech, w, s, d, turns)
    quality = 2 * math.pi * FREQUENCY * elements["L"] / elements["R"]
    series = elements["ladder"]
    return [
        f"w {w:g} um, s {s:g} um, d {d:g} um, nr_r {turns}, outer diameter {outer_diameter(w, s, d, turns):g} um",
        f"L {elements['L'] * 1e9:.4g} nH (modified Wheeler {wheeler(w, s, d, turns) * 1e9:.4g}, "
        f"current sheet {current_sheet(w, s, d, turns) * 1e9:.4g}, gap {formula_gap_pct(w, s, d, turns):.3g} %)",
        f"R {elements['R']:.4g} ohm at {FREQUENCY / 1e6:g} MHz, {elements['Rdc']:.4g} ohm at DC "
        f"(tc1 {elements['tc1'] * 1e6:.0f} ppm/K), Q {quality:.3g}",
        f"ladder L1 {series['L1'] * 1e9:.4g} nH, R1 {series['R1']:.4g} ohm, Rx {series['Rx']:.4g} ohm beside "
        f"Lx {series['Lx'] * 1e9:.4g} nH (corner ratio {series['ratio']:.3g})",
        f"Cs {elements['Cs'] * 1e15:.4g} fF, Cox {elements['Cox'] * 1e15:.4g} fF, "
        f"Rsub {elements['Rsub']:.4g} ohm, Csub {elements['Csub'] * 1e15:.4g} fF",
    ]


USAGE = """\
usage: python3 -m zebwire.primitives.spiral model FILE
       python3 -m zebwire.primitives.spiral values W S D TURNS   (um)"""


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "model":
        path = Path(arguments[1])
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(model_text())
        print(f"spiral: wrote {path}")
        return 0
    if len(arguments) == 5 and arguments[0] == "values":
        try:
            w, s, d = (float(value) for value in arguments[1:4])
            turns = int(arguments[4])
        except ValueError:
            print(USAGE, file=sys.stderr)
            return 2
        print("\n".join(values(w, s, d, turns)))
        return 0
    print(USAGE, file=sys.stderr)
    return 2


# DRAWING

PCELL = "inductor2"


def length_text(um):
    """um as a PCell length string that keeps every digit to 1 pm, so that the PCell's grid
    checks in zebwire.pcell see a length off its grid."""
    return f"{um:.6f}".rstrip("0").rstrip(".") + "u"


def labels(layout, cell, tech, name, purpose):
    """Texts of a layer in cell and below it, as (text, x, y) in um."""
    layer, datatype = tech.layer(name, purpose)
    index = layout.find_layer(layer, datatype)
    found = []
    if index is None:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.shape().is_text():
            text = shapes.shape().text.transformed(shapes.trans())
            found.append((text.string, text.x * layout.dbu, text.y * layout.dbu))
        shapes.next()
    return found


def spiral(layout, name, w, s, d, turns, nets=None, tech=None):
    """An inductor2 of track width w, space s and inner diameter d (um, flat to flat) with the
    given number of turns, placed at the origin of a new cell.

    Returns the cell and a dict of its device record, the LA and LB port boxes and what the
    PCell drew. Nets name the terminals LA, LB and SUB (the substrate under the spiral).
    """
    tech = tech or Tech()
    nets = {"LA": "LA", "LB": "LB", "SUB": "SUB", **(nets or {})}

    # LIMITS
    if isinstance(turns, bool) or not isinstance(turns, int):
        raise ValueError(f"{name}: turns = {turns!r}: the number of turns must be an integer")
    if turns < 1:
        raise ValueError(f"{name}: turns = {turns}: a spiral needs 1 turn or more")
    lengths(name, w=w, s=s, d=d)
    ratio = (w + VIA_MARGIN) / VIA_PITCH
    if turns > 1 and abs(ratio - round(ratio)) < 1e-6:
        raise ValueError(
            f"{name}: w = {w:g} um makes (w + {VIA_MARGIN:g})/{VIA_PITCH:g} the whole number {round(ratio)}: the "
            "PCell counts its TopVia2 cuts with Python's round, which takes such a tie to the even side, and the "
            f"model does not, so (w + {VIA_MARGIN:g})/{VIA_PITCH:g} must not be a whole number"
        )

    # PCELL
    variant = pcell.place(layout, PCELL, w=length_text(w), s=length_text(s), d=length_text(d), nr_r=turns)
    cell = layout.create_cell(name)
    cell.insert(pcell.db.DCellInstArray(variant.cell_index(), pcell.db.DTrans()))

    # PORTS, the PCell's pins under its LA and LB texts
    metal = "TopMetal2" if turns == 1 else "TopMetal1"
    pins = boxes(layout, variant, tech, metal, "pin")
    ports = {}
    for text, x, y in labels(layout, variant, tech, "IND", "text"):
        under = [box for box in pins if box.left <= x <= box.right and box.bottom <= y <= box.top]
        if text in ("LA", "LB") and len(under) == 1 and text not in ports:
            ports[text] = (metal, under[0])
    if len(pins) != 2 or set(ports) != {"LA", "LB"}:
        raise pcell.PCellError(f"{name}: the PCell's LA and LB pins are not on {metal} where expected")

    # DRAWN, the track lengths as area over w, which miscounts the corners and crossings a little
    dbu = layout.dbu
    upper = region(layout, variant, tech, "TopMetal2").merged()
    lower = region(layout, variant, tech, "TopMetal1").merged()
    marker = region(layout, variant, tech, "IND").merged()
    if upper.is_empty() or marker.is_empty():
        raise pcell.PCellError(f"{name}: the PCell drew no TopMetal2 or no IND marker")
    drawn = {
        "outer_diameter": round(upper.bbox().width() * dbu, 6),
        "lengths": {
            "TopMetal2": upper.area() * dbu * dbu / w,
            "TopMetal1": lower.area() * dbu * dbu / w,
        },
        "via_cuts": region(layout, variant, tech, "TopVia2").merged().count(),
        "ind": Box.of(marker.bbox().to_dtype(dbu)),
    }

    record = {
        "name": name,
        "pcell": PCELL,
        "model": PCELL,
        "w": float(w),
        "s": float(s),
        "d": float(d),
        "nr_r": turns,
        "nets": {terminal: nets[terminal] for terminal in ("LA", "LB", "SUB")},
        "instances": [{"x": 0.0, "y": 0.0}],
    }
    return cell, {"record": record, "ports": ports, "drawn": drawn}


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
