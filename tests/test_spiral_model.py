import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT, copy_kit
from zebwire.primitives import spiral
from zebwire.tech import KitError, Tech, parse_process_spec

sys.path.insert(0, str(ROOT / "benches"))
import spiral_formulas  # noqa: E402

CASES = ROOT / "tests" / "cases"
LS = (8.0, 2.1, 160.0, 3)
LD = (5.0, 2.1, 150.0, 9)
BAND = 897.5e6

# ITF and process specification figures as read by hand: sheet R, thickness, R per TopVia2 cut,
# the coefficients of section 2.13 (the vias at the greater) and T0 = 300 K of note A.af
SHEET = {"TopMetal2": 0.011, "TopMetal1": 0.018}
THICKNESS = {"TopMetal2": 3e-6, "TopMetal1": 2e-6}
CUT = 1.1
COEFFICIENT = {"TopMetal2": 3800e-6, "TopMetal1": 3700e-6, "TopVia2": 3800e-6}
REFERENCE = 26.85

# Drawn centre-line lengths in um, the PCell's metal areas over w (tests/test_spiral.py holds
# track_lengths to the drawing)
DRAWN = {
    LS: {"TopMetal2": 1814.26, "TopMetal1": 189.14},
    LD: {"TopMetal2": 6233.95, "TopMetal1": 376.73},
}


@pytest.fixture(scope="module")
def tech():
    return Tech()


def from_case(case):
    """The kit with its process specification read from the text of case."""
    kit = Tech()
    kit.process = parse_process_spec((CASES / case).read_text(encoding="utf-8"), kit.path("process"))
    return kit


def cuts(w):
    """TopVia2 cuts in one array: 0.9 um cuts at 1.06 um space, 0.5 um inside each edge of the track."""
    side = 0
    while (side + 1) * 0.9 + side * 1.06 + 1.0 <= w:
        side += 1
    return side * side


def skin(metal, frequency):
    resistivity = SHEET[metal] * THICKNESS[metal]
    ratio = THICKNESS[metal] / math.sqrt(resistivity / (math.pi * frequency * 4e-7 * math.pi))
    return ratio / (1 - math.exp(-ratio))


def hand_resistance(lengths, w, turns, frequency=0.0, temperature=27.0):
    """Series R by hand, ohm: each metal's squares times the one-sided skin factor, and the via
    arrays in series, each part risen by its coefficient from T0."""
    total = 0.0
    for metal, length in lengths.items():
        heat = 1 + COEFFICIENT[metal] * (temperature - REFERENCE)
        total += SHEET[metal] * heat * length / w * (skin(metal, frequency) if frequency else 1.0)
    if turns > 1:
        total += 2 * turns * CUT / cuts(w) * (1 + COEFFICIENT["TopVia2"] * (temperature - REFERENCE))
    return total


def formula_lengths(geometry):
    return spiral.track_lengths(*geometry)


def limit():
    rows = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "spiral_formulas")


# FORMULA GAP
def test_single_turn_of_small_fill_ratio_is_over_the_limit():
    assert spiral.wheeler(4, 2.1, 240, 1) == pytest.approx(0.652e-9, rel=2e-3, abs=0)
    assert spiral.current_sheet(4, 2.1, 240, 1) == pytest.approx(0.810e-9, rel=2e-3, abs=0)
    assert spiral.formula_gap_pct(4, 2.1, 240, 1) == pytest.approx(19.5, abs=0.1)
    assert spiral.formula_gap_pct(4, 2.1, 240, 1) > limit()


@pytest.mark.parametrize("d, over", [(106.0, True), (105.0, False)])
def test_gap_either_side_of_the_limit(d, over):
    gap = spiral.formula_gap_pct(4, 2.1, d, 1)
    assert abs(gap - limit()) < 0.1
    assert (gap > limit()) is over


def test_gap_is_taken_against_the_larger_in_either_order(monkeypatch):
    for first, second in ((2e-9, 2.5e-9), (2.5e-9, 2e-9)):
        monkeypatch.setattr(spiral, "wheeler", lambda *geometry, value=first: value)
        monkeypatch.setattr(spiral, "current_sheet", lambda *geometry, value=second: value)
        assert spiral.formula_gap_pct(*LS) == pytest.approx(20.0)


# SERIES RESISTANCE
def test_series_resistance_against_a_hand_calculation(tech):
    # Drawn centre-line lengths of spiral_ls, the PCell's metal areas over w (tests/test_spiral.py
    # holds track_lengths to the drawing), and the ITF's 0.011 and 0.018 ohm/sq at 3 and 2 um.
    drawn = {"TopMetal2": 1814.26, "TopMetal1": 189.14}
    w = LS[0]

    def skin(sheet, thickness):
        depth = math.sqrt(sheet * thickness / (math.pi * 897.5e6 * 4e-7 * math.pi))
        return thickness / depth / (1 - math.exp(-thickness / depth))

    hand = 0.011 * drawn["TopMetal2"] / w * skin(0.011, 3e-6) + 0.018 * drawn["TopMetal1"] / w * skin(0.018, 2e-6)
    hand += 6 * 1.1 / 16     # six arrays of 4 x 4 TopVia2 cuts at 1.1 ohm
    hand *= 1 + 0.0038 * (27 - 26.85)
    model = spiral.series_resistance(tech, *LS)["total"]
    assert model == pytest.approx(hand, rel=0.02)


def test_skin_factor_against_a_hand_value(tech):
    # 3 um of 0.011 ohm/sq aluminium: 3.05 um skin depth at 897.5 MHz
    assert spiral.skin_factor(tech, "TopMetal2") == pytest.approx(1.571, rel=1e-3)
    assert spiral.skin_factor(tech, "TopMetal2", frequency=1.0) == pytest.approx(1.0, rel=1e-4)


def test_resistance_rises_with_the_metals_coefficient(tech):
    cold = spiral.series_resistance(tech, *LD, temperature=-40)["total"]
    hot = spiral.series_resistance(tech, *LD, temperature=125)["total"]
    assert hot / cold == pytest.approx((1 + 0.0038 * 98.15) / (1 + 0.0038 * -66.85), rel=2e-3)


def itf_with(folder, old, new):
    root = copy_kit(folder)
    path = root / "libs.tech/parasitics/itf/sg13g2_typ.itf"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return Tech(root=root)


GARBLED = [
    ("RPSQ=0.011 ", "RPSQ=O.011 ", "is not a number"),
    ("RPSQ=0.011 ", "", "has no RPSQ"),
    ("RPSQ=0.011 ", "RPSQ=0 ", "TopMetal2 sheet resistance 0"),
    ("RPV=1.1 ", "RPV=0 ", "TopVia2 resistance per cut 0"),
]


@pytest.mark.parametrize(
    "old, new, says",
    GARBLED + [
        ("CONDUCTOR TopMetal2         {THICKNESS=3.0", "CONDUCTOR TopMetal2         {THICKNESS=0", "TopMetal2 thickness 0"),
    ],
)
def test_garbled_itf_is_an_error_never_a_zero_resistance(tmp_path, old, new, says):
    broken = itf_with(tmp_path, old, new)
    with pytest.raises((KitError, ValueError), match=says):
        spiral.series_resistance(broken, *LS)
    with pytest.raises((KitError, ValueError), match=says):
        spiral.model_text(broken)


@pytest.mark.parametrize("old, new, says", GARBLED)
def test_garbled_itf_is_an_error_at_dc_too(tmp_path, old, new, says):
    broken = itf_with(tmp_path, old, new)
    with pytest.raises((KitError, ValueError), match=says):
        spiral.series_resistance(broken, *LS, frequency=0)


# CAPACITANCE
def test_plate_capacitance_against_the_process_specification(tech):
    # CATOPMET2 is 13 aF/um2 (10 to 16), and TopMetal2 stands 11.63 um over the substrate
    assert spiral.plate_capacitance(tech, "TopMetal2", "TopMetal1") == pytest.approx(13e-18, rel=0.02, abs=0)
    layers = [(4.8 + 1.34 + 3 * 1.03 + 0.92 + 0.64, 4.1), (0.04, 6.5), (0.4, 3.95), (0.4, 8.85)]
    hand = 8.854e-12 * 1e-6 / sum(t / er for t, er in layers)
    assert spiral.plate_capacitance(tech, "TopMetal2") == pytest.approx(hand, rel=1e-3, abs=0)


def test_substrate_against_a_hand_calculation(tech):
    outer = spiral.outer_diameter(*LS)
    assert outer == pytest.approx(216.4)
    radius = math.sqrt(0.8284 * outer ** 2 / math.pi) * 1e-6
    silicon = spiral.substrate(tech, *LS)
    assert silicon["resistance"] == pytest.approx(0.5 / (4 * radius), rel=1e-3)
    assert silicon["resistance"] * silicon["capacitance"] == pytest.approx(0.5 * 11.9 * 8.854e-12, rel=1e-3, abs=0)


# SPICE MODEL
DECK = """\
* inductor2 model against zebwire.primitives.spiral
.include {model}
{instances}
.control
set temp = {temperature}
op
{prints}
{sweeps}
.endc
{setting}
.end
"""

ELEMENTS = ("l1", "inductance"), ("r1", "resistance"), ("r4", "resistance"), ("l2", "inductance"), \
    ("c1", "capacitance"), ("c2", "capacitance"), ("r2", "resistance"), ("c4", "capacitance")


def simulate(folder, geometries, temperature=27.0, frequencies=(), setting="", tech=None):
    """Element values of each instance, then for each frequency and instance the series branch's
    R and L (its impedance over the current through L1, which leaves out Cs, Cox and the substrate)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    model = Path(folder) / "inductor2.spice"
    model.write_text(spiral.model_text(tech))
    instances, prints, sweeps = [], [], []
    for index, (w, s, d, turns) in enumerate(geometries):
        instances.append(f"X{index} a{index} 0 0 inductor2 w={w}u s={s}u d={d}u nr_r={turns}")
        instances.append(f"V{index} a{index} 0 dc 0 ac 1")
        prints.extend(f"print @{name[0]}.x{index}.{name}[{value}]" for name, value in ELEMENTS)
    for frequency in frequencies:
        sweeps.append(f"ac lin 1 {frequency:.10g} {frequency:.10g}")
        for index in range(len(geometries)):
            branch = f"v(a{index})/l.x{index}.l1#branch"
            sweeps.append(f"print real({branch}) imag({branch})/(2*pi*{frequency:.10g})")
    deck = Path(folder) / "deck.sp"
    deck.write_text(DECK.format(model=model, instances="\n".join(instances), temperature=temperature,
                                prints="\n".join(prints), sweeps="\n".join(sweeps), setting=setting))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120,
                            cwd=folder, env={**os.environ, "OMP_NUM_THREADS": "1"})
    if result.returncode != 0 or "error" in result.stdout.lower():
        pytest.fail(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    printed = r"^(?:@\S+|real\(.*|imag\(.*)\s=\s*([-+0-9.e]+)\s*$"
    values = [float(value) for value in re.findall(printed, result.stdout, re.MULTILINE)]
    count = len(geometries)
    if len(values) != len(ELEMENTS) * count + 2 * count * len(frequencies):
        pytest.fail(f"ngspice printed {len(values)} values:\n{result.stdout}")
    elements = [dict(zip((name for name, _ in ELEMENTS), values[len(ELEMENTS) * index:len(ELEMENTS) * (index + 1)]))
                for index in range(count)]
    series = values[len(ELEMENTS) * count:]
    branches = {frequency: [tuple(series[2 * (step * count + index):2 * (step * count + index) + 2])
                            for index in range(count)]
                for step, frequency in enumerate(frequencies)}
    return elements, branches


GEOMETRIES = [(2.0, 2.1, 15.48, 1), (6.0, 3.0, 82.78, 2), LS, LD]
DC = 1e3
DC_SETTING = ".param spiral_dc = 1"


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("nominal"), GEOMETRIES, 27.0, (DC, BAND))[1]


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("direct"), GEOMETRIES, 27.0, (DC, BAND), DC_SETTING)[1]


@pytest.mark.parametrize("temperature", [27.0, 125.0])
def test_spice_model_equals_the_python_model(tech, tmp_path, temperature):
    elements, branches = simulate(tmp_path, GEOMETRIES, temperature, (1e6, BAND))
    for index, geometry in enumerate(GEOMETRIES):
        expected = spiral.lumped(tech, *geometry)
        ladder = expected["ladder"]
        found = elements[index]
        # ngspice prints a resistor at tnom and an inductor at the run's temperature
        heat = 1 + ladder["tc1"] * (temperature - 27.0)
        first = ladder["L1"] * (1 + ladder["L1_tc1"] * (temperature - 27.0))
        assert found["l1"] == pytest.approx(first, rel=1e-6, abs=0)
        assert found["r1"] == pytest.approx(ladder["R1"], rel=1e-6)
        assert found["r4"] == pytest.approx(ladder["Rx"], rel=1e-6)
        assert found["l2"] == pytest.approx(ladder["Lx"] * heat, rel=1e-6, abs=0)
        assert found["c1"] == pytest.approx(expected["Cs"], rel=1e-6, abs=1e-24)
        assert found["c2"] == pytest.approx(expected["Cox"] / 2, rel=1e-6, abs=0)
        assert found["r2"] == pytest.approx(2 * expected["Rsub"], rel=1e-6)
        assert found["c4"] == pytest.approx(expected["Csub"] / 2, rel=1e-6, abs=0)

        # the branch from the Python elements
        for frequency, (resistance, inductance) in ((f, branches[f][index]) for f in (1e6, BAND)):
            omega = 2 * math.pi * frequency
            section = 1 / (1 / (ladder["Rx"] * heat) + 1 / (1j * omega * ladder["Lx"] * heat))
            impedance = ladder["R1"] * heat + 1j * omega * first + section
            assert resistance == pytest.approx(impedance.real, rel=1e-5)
            assert inductance == pytest.approx(impedance.imag / omega, rel=1e-5, abs=0)


# SERIES R AGAINST HAND VALUES
def test_hand_value_of_spiral_ls_at_dc():
    # the figure, from the drawn length
    assert hand_resistance(DRAWN[LS], LS[0], LS[3]) == pytest.approx(3.34, abs=0.01)


@pytest.mark.parametrize("index", [2, 3], ids=["spiral_ls", "spiral_ld"])
def test_resistance_at_dc_is_the_drawn_value(nominal, index):
    geometry = GEOMETRIES[index]
    resistance, _ = nominal[DC][index]
    assert resistance == pytest.approx(hand_resistance(DRAWN[geometry], geometry[0], geometry[3]), rel=0.02)


@pytest.mark.parametrize("index", [2, 3], ids=["spiral_ls", "spiral_ld"])
def test_resistance_in_the_band_is_the_skin_effect_value(nominal, index):
    geometry = GEOMETRIES[index]
    resistance, _ = nominal[BAND][index]
    assert resistance == pytest.approx(hand_resistance(DRAWN[geometry], geometry[0], geometry[3], BAND), rel=0.02)


# With the model's own track lengths the hand values hold to 0.1 %, which also pins the 27 C at
# which the model's R is written.
@pytest.mark.parametrize("index", range(len(GEOMETRIES)))
@pytest.mark.parametrize("frequency", [DC, BAND])
def test_resistance_against_the_hand_value_of_the_model_lengths(nominal, index, frequency):
    geometry = GEOMETRIES[index]
    hand = hand_resistance(formula_lengths(geometry), geometry[0], geometry[3], frequency if frequency == BAND else 0.0)
    assert nominal[frequency][index][0] == pytest.approx(hand, rel=1e-3)


@pytest.mark.parametrize("index", range(len(GEOMETRIES)))
def test_inductance_in_the_band_is_the_formulas(nominal, index):
    geometry = GEOMETRIES[index]
    hand = (spiral.wheeler(*geometry) + spiral.current_sheet(*geometry)) / 2
    assert nominal[BAND][index][1] == pytest.approx(hand, rel=1e-5, abs=0)


# One turn of w 4 um whose excess R in the band is just under and just over half of omega L:
# the first keeps its corner at 897.5 MHz, the second moves it down to hold L1 at half of L.
EDGES = [((4.0, 2.1, 60.0, 1), False), ((4.0, 2.1, 59.9, 1), True)]


def test_corner_moves_only_past_half_of_l(tmp_path):
    geometries = [geometry for geometry, _ in EDGES]
    elements, branches = simulate(tmp_path, geometries, 27.0, (BAND,))
    omega = 2 * math.pi * BAND
    for index, (geometry, moved) in enumerate(EDGES):
        lengths = formula_lengths(geometry)
        excess = hand_resistance(lengths, geometry[0], 1, BAND) - hand_resistance(lengths, geometry[0], 1)
        total = (spiral.wheeler(*geometry) + spiral.current_sheet(*geometry)) / 2
        assert (excess > total * omega / 2) is moved
        first = elements[index]["l1"]
        if moved:
            assert first == pytest.approx(total / 2, rel=1e-5, abs=0)
        else:
            assert first == pytest.approx(total - excess / omega, rel=1e-4, abs=0)
            assert first > total / 2
        assert branches[BAND][index][1] == pytest.approx(total, rel=1e-5, abs=0)


@pytest.mark.parametrize("index", range(len(GEOMETRIES)))
def test_dc_setting_holds_the_dc_value_in_the_band(nominal, direct, index):
    geometry = GEOMETRIES[index]
    hand = hand_resistance(formula_lengths(geometry), geometry[0], geometry[3])
    for frequency in (DC, BAND):
        assert direct[frequency][index][0] == pytest.approx(hand, rel=1e-3)
    assert direct[BAND][index][0] == pytest.approx(nominal[DC][index][0], rel=1e-5)
    assert direct[BAND][index][1] == pytest.approx(nominal[BAND][index][1], rel=1e-5, abs=0)


@pytest.mark.parametrize("index", [2, 3], ids=["spiral_ls", "spiral_ld"])
def test_dc_setting_against_the_drawn_value(direct, index):
    geometry = GEOMETRIES[index]
    resistance, _ = direct[BAND][index]
    assert resistance == pytest.approx(hand_resistance(DRAWN[geometry], geometry[0], geometry[3]), rel=0.02)


@pytest.mark.parametrize("temperature", [-40.0, 125.0])
@pytest.mark.parametrize("setting", ["", DC_SETTING], ids=["band", "dc"])
def test_series_branch_over_temperature(tmp_path, temperature, setting):
    geometries = [LS, LD]
    _, branches = simulate(tmp_path, geometries, temperature, (DC, BAND), setting)
    for index, geometry in enumerate(geometries):
        lengths = formula_lengths(geometry)
        dc = hand_resistance(lengths, geometry[0], geometry[3], temperature=temperature)
        band = hand_resistance(lengths, geometry[0], geometry[3], BAND, temperature) if not setting else dc
        assert branches[DC][index][0] == pytest.approx(dc, rel=5e-4)
        assert branches[BAND][index][0] == pytest.approx(band, rel=5e-4)

        # L at 897.5 MHz stays the formulas' at every temperature
        hand = (spiral.wheeler(*geometry) + spiral.current_sheet(*geometry)) / 2
        assert branches[BAND][index][1] == pytest.approx(hand, rel=1e-5, abs=0)


def test_coefficient_is_weighted_by_each_parts_share(tech):
    lengths = formula_lengths(LD)
    w, turns = LD[0], LD[3]
    parts = {metal: SHEET[metal] * length / w * skin(metal, BAND) for metal, length in lengths.items()}
    parts["TopVia2"] = 2 * turns * CUT / cuts(w)
    hand = sum(parts[key] * COEFFICIENT[key] for key in parts) / sum(parts.values())
    assert spiral.series_resistance(tech, *LD)["tc1"] == pytest.approx(hand, abs=2e-7)
    assert spiral.lumped(tech, *LD)["tc1"] == pytest.approx(hand, abs=2e-7)


@pytest.mark.parametrize(
    "case, greater",
    [(None, 3800e-6), ("process_spec_tm1_above_tm2.txt", 3900e-6)],
    ids=["topmetal2_greater", "topmetal1_greater"],
)
def test_vias_take_the_greater_coefficient(case, greater):
    kit = from_case(case) if case else Tech()
    assert spiral.temperature_coefficients(kit)["TopVia2"] == pytest.approx(greater)
    assert f"rvias*{greater:.10g})/rband" in spiral.model_text(kit)


def test_every_resistor_of_the_series_branch_carries_tc1(tech):
    text = spiral.model_text(tech)
    body = text[text.index(".subckt inductor2"):text.index(".ends inductor2")]
    resistors = []
    for line in body.splitlines():
        if line[:1].upper() == "R":
            fields = re.fullmatch(r"(R\w+)\s+(\S+)\s+(\S+)\s+(\{[^}]*\}|\S+)\s*(.*)", line)
            assert fields, f"cannot read '{line}'"
            resistors.append(fields.groups())
    substrate = {"xa", "xb", "sub"}
    series = [fields for fields in resistors if not {fields[1], fields[2]} & substrate]
    assert len(series) >= 2, "the series branch has no ladder"
    for fields in series:
        assert fields[4] == "tc1={coefficient}", fields

    # the substrate's resistors are silicon and take no metal's coefficient
    silicon = [fields for fields in resistors if fields not in series]
    assert sorted(fields[0] for fields in silicon) == ["R2", "R3"]
    assert all(fields[4] == "" for fields in silicon), silicon


def test_dc_setting_is_a_global_parameter_before_the_subcircuit(tech):
    lines = spiral.model_text(tech).splitlines()
    assert lines.index(".param spiral_dc = 0") < lines.index(".subckt inductor2 la lb sub w=2u s=2.1u d=15.48u nr_r=1")


def test_model_file_says_it_is_generated(tech):
    text = spiral.model_text(tech)
    assert text.startswith("* inductor2")
    assert "python3 -m zebwire.primitives.spiral model" in text
    assert ".subckt inductor2 la lb sub w=2u s=2.1u d=15.48u nr_r=1" in text


# BENCH
def bench(capsys, *paths):
    status = spiral_formulas.main([str(path) for path in paths])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figure(output):
    found = re.findall(r"^formula_gap_pct = (\S+)$", output, re.MULTILINE)
    assert len(found) == 1
    return float(found[0])


def test_bench_on_the_test_cells(capsys):
    status, out, _ = bench(capsys, ROOT / "schematic/spiral_ls.spice", ROOT / "schematic/spiral_ld.spice")
    assert status == 0
    assert figure(out) == pytest.approx(max(spiral.formula_gap_pct(*LS), spiral.formula_gap_pct(*LD)), rel=1e-3)
    assert out.count("spiral: ") == 2

    # stands in for the spiral_formulas row, which signoff cannot judge on a lone spiral
    assert figure(out) < limit()


def test_bench_reports_the_single_turn_over_the_limit(capsys):
    status, out, _ = bench(capsys, CASES / "spiral_single_turn.spice")
    assert status == 0
    assert figure(out) == pytest.approx(19.54, abs=0.01)
    assert figure(out) > limit()


@pytest.mark.parametrize("order", [1, -1])
def test_bench_takes_the_greatest_gap_in_either_order(capsys, order):
    paths = [CASES / "spiral_under_limit.spice", CASES / "spiral_over_limit.spice"][::order]
    status, out, _ = bench(capsys, *paths)
    assert status == 0
    assert figure(out) == pytest.approx(spiral.formula_gap_pct(4, 2.1, 106, 1), rel=1e-3)
    assert figure(out) > limit()


def test_bench_just_under_the_limit(capsys):
    status, out, _ = bench(capsys, CASES / "spiral_under_limit.spice")
    assert status == 0
    assert figure(out) < limit()


def test_bench_reads_continuations_and_suffixes(capsys):
    status, out, _ = bench(capsys, CASES / "spiral_continued.spice")
    assert status == 0
    assert figure(out) == pytest.approx(spiral.formula_gap_pct(*LS), rel=1e-3)


@pytest.mark.parametrize(
    "case, says",
    [
        ("spiral_missing.spice", "cannot read"),
        ("spiral_none.spice", "no inductor2 instance"),
        ("spiral_no_turns.spice", "no nr_r"),
        ("spiral_half_turn.spice", "not a whole number of turns"),
        ("spiral_garbled_width.spice", "'8q' is not a number"),
        ("spiral_twice.spice", "w is given twice"),
        ("spiral_bare_token.spice", "cannot read 'extra'"),
        ("spiral_zero_width.spice", "w = 0: w, s and d must be above zero"),
        ("spiral_negative_space.spice", "s = -2.1u: w, s and d must be above zero"),
        ("spiral_zero_diameter.spice", "d = 0u: w, s and d must be above zero"),
        ("spiral_zero_turns.spice", "nr_r = 0: a spiral needs 1 turn or more"),
        ("spiral_negative_turns.spice", "nr_r = -1: a spiral needs 1 turn or more"),
        ("spiral_width_overflow.spice", "'1e999u' is out of range"),
        ("spiral_turns_overflow.spice", "'1e400' is out of range"),
        ("spiral_turns_huge.spice", "the formulas give no number"),
    ],
)
def test_bench_fails_on_a_missing_or_garbled_netlist(capsys, case, says):
    status, out, err = bench(capsys, CASES / case)
    assert status != 0
    assert says in err
    assert "formula_gap_pct" not in out


@pytest.mark.parametrize("case", ["spiral_zero_width.spice", "spiral_zero_turns.spice", "spiral_turns_overflow.spice"])
def test_bench_refuses_without_a_traceback(case):
    result = subprocess.run([sys.executable, str(ROOT / "benches/spiral_formulas.py"), str(CASES / case)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr.startswith("spiral: ") and "Traceback" not in result.stderr
    assert "formula_gap_pct" not in result.stdout


def test_bench_takes_the_least_width_above_zero(capsys):
    status, out, _ = bench(capsys, CASES / "spiral_least_width.spice")
    assert status == 0
    assert math.isfinite(figure(out))


def test_bench_needs_a_netlist(capsys):
    status, out, _ = bench(capsys)
    assert status == 2
    assert "formula_gap_pct" not in out
