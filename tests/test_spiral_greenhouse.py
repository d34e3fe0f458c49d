import math

import pytest

from greenhouse import MU0, greenhouse, loops_inductance, neumann
from zebwire.primitives import spiral
from zebwire.tech import Tech

W, S, D, TURNS = 8.0, 2.1, 124.0, 4  # fill ratio 0.236, and the PCell's least d here is 123.97 um

# Mohan et al. give typical errors of 2 to 3 % for either formula, and we allow about 2 % more
# for the oracle's concentric filament model. A square row of the tables moves either formula
# by about 16 % at this fill ratio.
TOLERANCE = 0.05

SQUARE = {
    "wheeler": ("WHEELER", {"K1": 2.34, "K2": 2.75}),
    "current_sheet": ("CURRENT_SHEET", {"c1": 1.27, "c2": 2.07, "c3": 0.18, "c4": 0.13}),
}


def gap(value, reference):
    return abs(value - reference) / reference


def agrees(value, reference):
    return gap(value, reference) <= TOLERANCE


@pytest.fixture(scope="module")
def oracle():
    return greenhouse(W, S, D, TURNS, Tech().thickness("TopMetal2"))


# ORACLE AGAINST CLOSED FORMS
@pytest.mark.parametrize("length, distance", [(100.0, 10.0), (10.0, 100.0)])
def test_parallel_filaments(length, distance):
    mutual = MU0 / (4 * math.pi) * neumann(((0, 0), (length, 0)), ((0, distance), (length, distance)))
    ratio = length / distance
    grover = MU0 * length / (2 * math.pi) * (
        math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio
    )
    assert mutual == pytest.approx(grover, rel=1e-9, abs=0)


@pytest.mark.parametrize("first, second", [(30.0, 70.0), (70.0, 30.0)])
def test_filaments_meeting_in_line(first, second):
    grover = (first + second) * math.log(first + second) - first * math.log(first) - second * math.log(second)
    forward = neumann(((0, 0), (first, 0)), ((first, 0), (first + second, 0)))
    backward = neumann(((first, 0), (0, 0)), ((first + second, 0), (first, 0)))
    assert forward == pytest.approx(grover, rel=1e-12)
    assert backward == pytest.approx(grover, rel=1e-12)


def test_filaments_meeting_at_an_octagon_corner():
    # The double integral of ds dt / r taken in polar coordinates about the corner, which
    # shares nothing with the atanh form used in the oracle
    angle = 3 * math.pi / 4
    first, second = 40.0, 25.0
    cosine, sine = math.cos(angle), math.sin(angle)
    polar = first * (math.asinh((second / first - cosine) / sine) + math.asinh(cosine / sine)) + second * (
        math.asinh((first / second - cosine) / sine) + math.asinh(cosine / sine)
    )
    corner = neumann(((first, 0), (0, 0)), ((0, 0), (second * cosine, second * sine)))
    assert corner == pytest.approx(-cosine * polar, rel=1e-12)


def test_square_loop():
    side, width, thickness = 1000.0, 8.0, 3.0
    loop = [(0, 0), (side, 0), (side, side), (0, side)]
    section = (width + thickness) / side
    grover = 2 * MU0 * side * 1e-6 / math.pi * (math.log(1 / section) + 0.2235 * section + 0.726)
    assert loops_inductance([loop], width, thickness) == pytest.approx(grover, rel=1e-3, abs=0)


# SPIRAL AGAINST BOTH FORMULAS
# Listed miss: both formulas lie 5.6 to 5.8 % above the Greenhouse sum here. Most of it is the
# 3 um TopMetal2, which the formulas leave out (at 0.01 um the gaps are 2.0 and 2.3 %).
@pytest.mark.xfail(strict=True, reason="listed miss in signoff/pending: zebwire:test:spiral-greenhouse")
@pytest.mark.parametrize("formula", ["wheeler", "current_sheet"])
def test_formula_agrees_with_greenhouse(oracle, formula):
    value = getattr(spiral, formula)(W, S, D, TURNS)
    assert agrees(value, oracle), (
        f"{formula} {value * 1e9:.3f} nH against Greenhouse {oracle * 1e9:.3f} nH, "
        f"{gap(value, oracle):.1%} apart"
    )


# FAULTS THE TOLERANCE MUST CATCH
@pytest.mark.parametrize("formula", ["wheeler", "current_sheet"])
def test_square_coefficients_are_caught(oracle, monkeypatch, formula):
    right = getattr(spiral, formula)(W, S, D, TURNS)
    name, coefficients = SQUARE[formula]
    monkeypatch.setattr(spiral, name, coefficients)
    wrong = getattr(spiral, formula)(W, S, D, TURNS)
    assert wrong != right
    assert not agrees(wrong, oracle), f"{formula} with square coefficients is {gap(wrong, oracle):.1%} apart"


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("formula", ["wheeler", "current_sheet"])
def test_factor_of_two_is_caught(oracle, formula, factor):
    wrong = factor * getattr(spiral, formula)(W, S, D, TURNS)
    assert not agrees(wrong, oracle), f"{formula} times {factor} is {gap(wrong, oracle):.1%} apart"


# GARBLED INPUT
@pytest.mark.parametrize(
    "w, s, d, turns, thickness",
    [
        (W, S, D, 0, 3.0),
        (W, S, D, 2.5, 3.0),
        (W, S, D, True, 3.0),
        (W, S, math.nan, TURNS, 3.0),
        (-W, S, D, TURNS, 3.0),
        (W, math.inf, D, TURNS, 3.0),
        (W, S, D, TURNS, None),
        (W, S, "124", TURNS, 3.0),
    ],
)
def test_garbled_input_is_refused(w, s, d, turns, thickness):
    with pytest.raises(ValueError, match="is not a"):
        greenhouse(w, s, d, turns, thickness)


# OCTAGONS WALKED FROM THEIR FLATS
@pytest.mark.parametrize("turns", [1, 3])
def test_octagons_walked_from_their_flats(turns):
    loops = []
    for k in range(turns):
        across = D + W + 2 * k * (W + S)
        side = across * math.tan(math.pi / 8)
        corner = (-side / 2, -across / 2)
        loop = []
        for i in range(8):
            loop.append(corner)
            corner = (corner[0] + side * math.cos(i * math.pi / 4), corner[1] + side * math.sin(i * math.pi / 4))
        loops.append(loop)
    assert greenhouse(W, S, D, turns, 3.0) == pytest.approx(loops_inductance(loops, W, 3.0), rel=1e-9, abs=0)
