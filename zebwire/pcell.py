import contextlib
import io
import math
import re
import sys

from zebwire.tech import Tech

try:
    import pya as db
except ImportError:
    import klayout.db as db

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

COUNTS = {"ng", "nr_r", "b", "Nx", "Ny", "NumberOfSegments"}
LEAST_COUNT = {"b": 0}   # bends may be none, every other count is at least 1

HOW_TO_LOAD = (
    "run the generator inside `klayout -zz -r SCRIPT` with "
    "KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout, and set the layout's technology_name to sg13g2"
)


class PCellError(Exception):
    pass


def library():
    found = db.Library.library_by_name(LIBRARY, TECHNOLOGY)
    if found is None:
        raise PCellError(f"the {LIBRARY} library is not loaded: {HOW_TO_LOAD}")
    return found


def new_layout():
    layout = db.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    return layout


def microns(text):
    """'2.5u' -> 2.5; the PCells' own length strings."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+))([munp]?)", str(text))
    if not match:
        raise PCellError(f"'{text}' is not a length such as '2.5u'")
    number = float(match.group(1))
    if not math.isfinite(number):
        raise PCellError(f"'{text}' is too large for a length")
    scale = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}[match.group(2)]
    return number * scale


def length(um):
    """2.5 -> '2.5u', rounded to the 5 nm grid."""
    nanometres = round(um * 1000 / 5) * 5
    return f"{nanometres / 1000:g}u"


def declared(name):
    declaration = library().layout().pcell_declaration(name)
    if declaration is None:
        raise PCellError(f"{LIBRARY} has no PCell '{name}'")
    return {parameter.name: parameter for parameter in declaration.get_parameters()}


def place(layout, name, **params):
    """The PCell variant as a cell of layout. Every parameter must be one that the PCell declares."""
    if layout.technology_name != TECHNOLOGY:
        raise PCellError(f"layout technology is '{layout.technology_name}', not {TECHNOLOGY}")
    specs = declared(name)
    for key, value in params.items():
        if key not in specs:
            raise PCellError(f"{name} has no parameter '{key}'; it declares {', '.join(specs)}")
        if key in COUNTS:
            if isinstance(value, bool) or not isinstance(value, int):
                raise PCellError(f"{name} {key} = {value!r}: a count must be an integer")
            least = LEAST_COUNT.get(key, 1)
            if value < least:
                raise PCellError(f"{name} {key} = {value}: the count must be {least} or more")
        elif specs[key].type == db.PCellParameterDeclaration.TypeString and not isinstance(value, str):
            raise PCellError(f"{name} {key} = {value!r}: give it as a string, such as '2u'")
    refuse_traps(name, params)

    # The kit's PCell wrapper prints a Python error raised part-way through drawing and keeps the
    # half-drawn cell, so its printout is caught here and the cell is refused.
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed), freed_once():
        cell = layout.create_cell(name, LIBRARY, params)
    text = printed.getvalue()
    if "ERROR" in text:
        if cell is not None:
            layout.delete_cell(cell.cell_index())
        last = re.sub(r"\x1b\[[0-9;]*m", "", text).strip().splitlines()[-1].strip()
        raise PCellError(f"{LIBRARY} {name} failed part-way through drawing with {params}: {last}")
    sys.stdout.write(text)
    if cell is None:
        raise PCellError(f"{LIBRARY} did not draw {name} with {params}")
    return cell


@contextlib.contextmanager
def freed_once():
    """The kit's cni Box.destroy made silent for a box that is already destroyed.

    The kit's rf MOS PCells merge each of their shape lists with dbLayerOrList, which destroys
    the list's first shape, and then destroy every shape of the list again. The second call does
    nothing but print "Box.destroy: already destroyed!" through KLayout's logger, four times for
    every rfnmosHV variant that we draw, so it is skipped here.
    """
    try:
        from cni.box import Box as KitBox
    except ImportError as error:
        raise PCellError(f"cannot load the kit's cni module ({error}): {HOW_TO_LOAD}") from None
    destroy = KitBox.destroy

    def once(box):
        if not box.box._destroyed():
            destroy(box)

    KitBox.destroy = once
    try:
        yield
    finally:
        KitBox.destroy = destroy


# KIT TRAPS
def refuse_traps(name, params):
    """Refuse the inputs for which the kit's PCells draw a broken device.

    Some of these are drawn broken without a word, and the rest stop part-way with a Python
    error that place() would also catch. Each limit was found by drawing the kit PCell in
    klayout -zz on both sides of it. A parameter that the caller leaves out takes the PCell's
    declared default.
    """
    specs = declared(name)

    def value(key):
        return params[key] if key in params else specs[key].default

    if name in MOS:
        # the MOS PCells draw a finger under 0.3 um that is no multiple of 10 nm without any contact
        w, ng = value("w"), int(value("ng"))
        finger = microns(w) / ng
        nanometres = round(finger * 1000, 6)
        if finger < 0.3 and abs(nanometres / 10 - round(nanometres / 10)) > 1e-6:
            raise PCellError(
                f"{name} w = {w!r} with ng = {ng} is a finger width of {finger:g} um: under 0.3 um "
                "a finger must be a multiple of 10 nm, or the PCell draws it without contacts"
            )
        if name.startswith("rf") and finger < RF_FINGER - 1e-9:
            raise PCellError(
                f"{name} w = {w!r} with ng = {ng} is a finger width of {finger:g} um: the RF PCells "
                f"draw a finger under {RF_FINGER:g} um without source and drain contacts"
            )

    if name in ("rppd", "rsil", "rhigh"):
        w = microns(value("w"))
        b = int(value("b")) if "b" in specs else 0
        ps = microns(value("ps"))
        # rppd and rhigh compare ps, floored to the 5 nm grid, with Sal_c + Sal_d. rppd then
        # stops with a Python error before its body, and rhigh draws its bends without SalBlock.
        rules = Tech()
        bend_space = rules.rule("Sal_c") + rules.rule("Sal_d")
        ps_grid = (ps / 0.005 + 0.001) // 1 * 0.005
        if b >= 2 and b % 2 == 0 and ps_grid >= bend_space - 1e-9:
            broken = {
                "rppd": "stops part-way with no resistor body and no second contact",
                "rhigh": "draws the bends without SalBlock",
            }
            raise PCellError(
                f"{name} b = {b} with ps = {value('ps')!r} ({ps:g} um): with an even b of 2 or more, "
                f"ps must be under {bend_space:g} um, or the PCell {broken[name]}"
            )
        segments = int(value("NumberOfSegments"))
        if segments >= 2:
            if name == "rppd":
                w = max(w, rules.rule("rppd_minW"))  # rppd widens a narrower body to its minimum
            width = (b + 1) * w + b * ps
            spacing = microns(value("SegmentSpacing"))
            if abs(spacing) <= width + 1e-6:
                formula = "(b+1)*w + b*ps" if "b" in specs else "w"
                if name == "rppd":
                    formula += f", w at least {rules.rule('rppd_minW'):g} um"
                raise PCellError(
                    f"{name} SegmentSpacing = {value('SegmentSpacing')!r} ({spacing:g} um) with "
                    f"NumberOfSegments = {segments}: a segment is {width:g} um wide ({formula}), so "
                    f"SegmentSpacing must be more than {width:g} um (or less than -{width:g} um), "
                    "or the segments' poly overlaps"
                )

        if name == "rppd" and b >= 2:
            # rppd stops with a Python error part-way through its pSD notch fill here
            if 0.36 + 1e-9 < ps_grid < 0.67 - 1e-9:
                raise PCellError(
                    f"rppd b = {b} with ps = {value('ps')!r} ({ps:g} um): with b of 2 or more, ps must "
                    "be at most 0.36 um or at least 0.67 um, or the PCell stops before its pSD fill"
                )
            if segments >= 2:
                raise PCellError(
                    f"rppd NumberOfSegments = {segments} with b = {b}: the PCell draws each further "
                    "segment shorter than the one before when b is 2 or more, so use one segment"
                )

    if name == "inductor2":
        refuse_inductor_traps(name, value, specs)


def refuse_inductor_traps(name, value, specs):
    """inductor2 snaps w, s and d down to its grid, silently raises d to its own minimum, and
    draws w and s under its declared Wmin and Smin without a word."""
    texts = {key: value(key) for key in ("w", "s", "d")}
    asked = {key: microns(text) for key, text in texts.items()}
    turns = int(value("nr_r"))

    # The kit's own snapping and minimum, called as genLayout calls them
    try:
        from cni.dlo import Numeric
        from sg13g2_pycell_lib.ihp.utility_functions import GridFix, inductor_minD
    except ImportError as error:
        raise PCellError(f"cannot load the kit's inductor functions ({error}): {HOW_TO_LOAD}") from None
    drawn = {
        "w": GridFix(Numeric(texts["w"]) * 5e5) * 2,
        "s": GridFix(Numeric(texts["s"]) * 1e6),
        "d": GridFix(Numeric(texts["d"]) * 5e5) * 2,
    }

    # GRID
    for key, grid in (("w", INDUCTOR_GRID), ("s", INDUCTOR_GRID / 2), ("d", INDUCTOR_GRID)):
        if abs(asked[key] - drawn[key]) > 1e-6:
            raise PCellError(
                f"{name} {key} = {texts[key]!r} ({asked[key]:g} um) is off the PCell's {grid * 1000:g} nm grid "
                f"for {key}: it would draw {key} = {drawn[key]:g} um"
            )

    # LEAST WIDTH AND SPACE
    breaks = {"w": "TopMetal2 under 2 um fails TM2.a", "s": "at 2 um the crossings fail TM2.b"}
    for key, least_key in (("w", "Wmin"), ("s", "Smin")):
        least = microns(specs[least_key].default)
        if drawn[key] < least - 1e-9:
            raise PCellError(
                f"{name} {key} = {texts[key]!r} ({asked[key]:g} um) is under the PCell's {least_key} of "
                f"{least:g} um, which the PCell declares but does not enforce ({breaks[key]})"
            )

    # With one or two turns the PCell places the pins and the TopVia2 cuts at s/2.
    spaces = round(drawn["s"] / (INDUCTOR_GRID / 2))
    if turns <= 2 and spaces % 2:
        raise PCellError(
            f"{name} s = {texts['s']!r} ({asked['s']:g} um) with nr_r = {turns}: with one or two turns s must be "
            f"a multiple of {INDUCTOR_GRID * 1000:g} nm, or the pins and TopVia2 cuts fall off the 5 nm grid"
        )

    # TOPVIA2 ARRAYS
    # One array of each pair sits 10 nm off the track's centre, so an array that leaves less
    # than VIA_SPARE of the width free loses its 0.5 um TopMetal1 and TopMetal2 enclosure.
    cuts = inductor_via_side(drawn["w"])
    spare = drawn["w"] + INDUCTOR_VIA_MARGIN - INDUCTOR_VIA_PITCH * cuts
    if turns >= 2 and spare < VIA_SPARE - 1e-6:
        raise PCellError(
            f"{name} w = {texts['w']!r} ({asked['w']:g} um) with nr_r = {turns}: the PCell puts {cuts} x {cuts} "
            f"TopVia2 cuts across the track and leaves {spare:.2f} um of w spare; under {VIA_SPARE:g} um its "
            "off-centre arrays lose their 0.5 um enclosure (TV2.c, TV2.d)"
        )

    # LEAST INNER DIAMETER, compared as the PCell compares it
    least = inductor_minD(drawn["w"], drawn["s"], turns, INDUCTOR_GRID)
    if drawn["d"] < least:
        steps = math.ceil(round(least / INDUCTOR_GRID, 6))
        while GridFix(steps * INDUCTOR_GRID / 2) * 2 < least:
            steps += 1
        raise PCellError(
            f"{name} d = {texts['d']!r} ({asked['d']:g} um) is under the least d for w = {texts['w']!r}, "
            f"s = {texts['s']!r} and nr_r = {turns}: d must be at least {steps * INDUCTOR_GRID:.2f} um "
            f"(inductor_minD gives {least:g} um), or the PCell silently draws that minimum instead"
        )


MOS = {"nmos", "pmos", "nmosHV", "pmosHV", "rfnmos", "rfpmos", "rfnmosHV", "rfpmosHV"}
RF_FINGER = 0.36   # um, the least RF MOS finger that gets contacts
INDUCTOR_GRID = 0.01   # um, inductor2's grid for w and d, and the grid it passes to inductor_minD
VIA_SPARE = 0.04   # um of the track width that inductor2's TopVia2 arrays must leave free
INDUCTOR_VIA_PITCH = 1.96    # um, inductor2's TopVia2 cut of 0.9 um at 1.06 um space
INDUCTOR_VIA_MARGIN = 0.06   # um


def inductor_via_side(w):
    """TopVia2 cuts along each side of inductor2's square via arrays on a track of w um, as the
    PCell counts them."""
    return round((w + INDUCTOR_VIA_MARGIN) / INDUCTOR_VIA_PITCH - 0.5)
