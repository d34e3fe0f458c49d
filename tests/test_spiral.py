import pytest

from conftest import run_klayout
from zebwire.pcell import microns
from zebwire.primitives.spiral import GRID, inductance, outer_diameter, series_resistance, track_lengths, via_arrays, via_cuts
from zebwire.tech import Tech

# One klayout start: every spiral, every refusal and both test cells, one JSON dict back.
SCRIPT = r"""
import json
from zebwire import pcell
from zebwire.cells import CELLS
from zebwire.geometry import region
from zebwire.primitives.spiral import spiral
from zebwire.tech import Tech

db = pcell.db
tech = Tech()
layout = pcell.new_layout()
out = {"spirals": {}, "spiral_refused": {}, "traps": {}, "cells": {}}


def box(found):
    return [found.left, found.bottom, found.right, found.top]


def faults(cell):
    # The deck's rules that the PCell breaks near its limits, as quick region checks
    def shapes(name):
        return region(layout, cell, tech, name).merged()

    def dbu(rule):
        return round(tech.rule(rule) / layout.dbu)

    upper, lower, cuts = shapes("TopMetal2"), shapes("TopMetal1"), shapes("TopVia2")
    offgrid = 0
    for index in layout.layer_indexes():
        for polygon in db.Region(cell.begin_shapes_rec(index)).each():
            offgrid += sum(1 for point in polygon.each_point_hull() if point.x % 5 or point.y % 5)
    return {
        "outer": upper.bbox().width() * layout.dbu,
        "cuts": cuts.count(),
        "offgrid": offgrid,
        "narrow": upper.width_check(dbu("TM2_a")).count(),
        "close": upper.space_check(dbu("TM2_b")).count(),
        "enclosure": sum(metal.enclosing_check(cuts, dbu(rule)).count() + cuts.not_inside(metal).count()
                         for metal, rule in ((lower, "TV2_c"), (upper, "TV2_d"))),
    }


# DRAWN SPIRALS
for turns, (w, s, d) in SIZES.items():
    cell, built = spiral(layout, f"turns_{turns}", w, s, d, turns, nets={"LA": "a", "LB": "b", "SUB": "sub"})
    drawn = built["drawn"]
    out["spirals"][turns] = {
        "record": built["record"],
        "ports": {terminal: [metal, box(found)] for terminal, (metal, found) in built["ports"].items()},
        "outer": drawn["outer_diameter"],
        "lengths": drawn["lengths"],
        "cuts": drawn["via_cuts"],
        "ind": box(drawn["ind"]),
        "faults": faults(cell),
        "metal_box": box(region(layout, cell, tech, "TopMetal2").bbox().to_dtype(layout.dbu)),
    }


# REFUSALS OF spiral()
def attempt(case, w=8.0, s=2.1, d=160.0, turns=3):
    try:
        cell, _ = spiral(layout, case, w, s, d, turns)
        out["spiral_refused"][case] = {"refused": None, "faults": faults(cell)}
    except (ValueError, pcell.PCellError) as error:
        out["spiral_refused"][case] = {"refused": f"{type(error).__name__}: {error}"}


attempt("turns_none", turns=0)
attempt("turns_one", turns=1)
attempt("turns_float", turns=3.0)
attempt("turns_text", turns="3")
attempt("turns_true", turns=True)
attempt("w_garbled", w=float("nan"))
attempt("d_garbled", d=float("inf"))
attempt("tie_odd", w=5.82, d=200.0)            # (5.82 + 0.06)/1.96 = 3
attempt("tie_odd_one_turn", w=5.82, d=200.0, turns=1)
attempt("tie_odd_two_turns", w=5.82, d=200.0, turns=2)
attempt("tie_even", w=3.86, d=200.0)           # (3.86 + 0.06)/1.96 = 2
attempt("tie_inexact", w=9.74, d=250.0)        # 5 in exact arithmetic, 5.000000000000001 in floats
attempt("tie_under", w=5.81, d=200.0)
attempt("tie_over", w=5.83, d=200.0)           # past the tie, into the TopVia2 trap
attempt("through_d", d=123.96)
attempt("through_s", s=2.095)


# KIT TRAPS, through place()
def trap(case, **params):
    before = len(list(layout.each_cell()))
    try:
        cell = pcell.place(layout, "inductor2", **params)
        out["traps"][case] = {"refused": None, "faults": faults(cell)}
    except pcell.PCellError as error:
        out["traps"][case] = {"refused": str(error), "cells_added": len(list(layout.each_cell())) - before}


def cases():
    # least d, on the 10 nm grid or rounded up to it
    trap("d_under", w="5u", s="2.1u", d="84.75u", nr_r=3)
    trap("d_least", w="5u", s="2.1u", d="84.76u", nr_r=3)
    trap("d_under_rounded", w="8u", s="2.1u", d="123.96u", nr_r=3)
    trap("d_least_rounded", w="8u", s="2.1u", d="123.97u", nr_r=3)
    trap("d_under_one_turn", w="8u", s="2.1u", d="43.72u", nr_r=1)
    trap("d_least_one_turn", w="8u", s="2.1u", d="43.73u", nr_r=1)

    # Wmin and Smin
    trap("w_under", w="1.99u", s="2.1u", d="60u", nr_r=3)
    trap("w_least", w="2u", s="2.1u", d="60u", nr_r=3)
    trap("s_under", w="8u", s="2.095u", d="160u", nr_r=3)
    trap("s_two", w="8u", s="2u", d="160u", nr_r=3)
    trap("s_least", w="8u", s="2.1u", d="160u", nr_r=3)

    # grids
    trap("w_off_grid", w="8.005u", s="2.1u", d="160u", nr_r=3)
    trap("w_on_grid", w="8.01u", s="2.1u", d="160u", nr_r=3)
    trap("s_off_grid", w="8u", s="2.1025u", d="160u", nr_r=3)
    trap("s_on_grid", w="8u", s="2.105u", d="160u", nr_r=3)
    trap("d_off_grid", w="8u", s="2.1u", d="160.005u", nr_r=3)
    trap("d_on_grid", w="8u", s="2.1u", d="160.01u", nr_r=3)

    # s on 5 nm but not on 10 nm, with one or two turns
    trap("s_half_two_turns", w="8u", s="2.105u", d="160u", nr_r=2)
    trap("s_half_one_turn", w="8u", s="2.105u", d="160u", nr_r=1)
    trap("s_whole_two_turns", w="8u", s="2.11u", d="160u", nr_r=2)

    # TopVia2 arrays that leave under 0.04 um of the track spare
    trap("vias_tight", w="3.89u", s="2.1u", d="200u", nr_r=2)
    trap("vias_spare", w="3.9u", s="2.1u", d="200u", nr_r=2)
    trap("vias_fewer", w="3.85u", s="2.1u", d="200u", nr_r=2)
    trap("vias_tight_tie", w="3.86u", s="2.1u", d="200u", nr_r=9)
    trap("vias_tie_down", w="5.82u", s="2.1u", d="200u", nr_r=3)
    trap("vias_none", w="3.89u", s="2.1u", d="200u", nr_r=1)
    trap("vias_tight_wide", w="15.65u", s="2.1u", d="250u", nr_r=3)
    trap("vias_spare_wide", w="15.66u", s="2.1u", d="250u", nr_r=3)


cases()

# the same inputs with the traps switched off in this script only, to show what the kit draws
traps = pcell.refuse_traps
pcell.refuse_traps = lambda name, params: None
kept = out["traps"]
out["traps"] = {}
cases()
out["untrapped"] = out["traps"]
out["traps"] = kept
pcell.refuse_traps = traps


# TEST CELLS
for name in ("spiral_ls", "spiral_ld"):
    cell_layout = pcell.new_layout()
    top, record = CELLS[name](cell_layout)
    pins = {}
    for metal in ("Metal1", "TopMetal1", "TopMetal2"):
        for purpose in ("pin", "text"):
            index = cell_layout.find_layer(*tech.layer(metal, purpose))
            if index is None:
                continue
            for text in top.shapes(index).each(db.Shapes.STexts):
                point = db.Point(text.text.x, text.text.y)
                under = {
                    kind: any(polygon.inside(point) or polygon.bbox().contains(point)
                              for polygon in db.Region(top.shapes(cell_layout.find_layer(*tech.layer(metal, kind)))).each())
                    for kind in ("pin", "drawing")
                }
                pins.setdefault(text.text.string, []).append(
                    [metal, purpose, text.text.x * cell_layout.dbu, text.text.y * cell_layout.dbu, under["pin"], under["drawing"]]
                )
    ind = region(cell_layout, top, tech, "IND").bbox().to_dtype(cell_layout.dbu)
    taps = region(cell_layout, top, tech, "Activ").merged()
    out["cells"][name] = {
        "record": record,
        "pins": pins,
        "ind": [ind.left, ind.bottom, ind.right, ind.top],
        "ring_holes": [polygon.holes() for polygon in taps.each()],
        "ring_hole": box(db.Polygon(list(taps[0].each_point_hole(0))).bbox().to_dtype(cell_layout.dbu)) if taps.count() else None,
    }

# THE KIT'S OWN ESTIMATE, declared with the PCell's default geometry
declared = pcell.declared("inductor2")
out["estimate"] = {key: declared[key].default for key in ("w", "s", "d", "nr_r", "lEstim", "rEstim")}

print(json.dumps(out))
"""


SIZES = {1: (8.0, 2.1, 160.0), 2: (8.0, 2.1, 160.0), 3: (8.0, 2.1, 160.0), 9: (5.0, 2.1, 150.0)}


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    return run_klayout(SCRIPT.replace("SIZES", repr(SIZES)), tmp_path_factory.mktemp("spiral"))


# The drawn length is the metal's area over w, which is not quite the centre line at the
# corners, crossings and via landings. It is within 1.5 % of track_lengths for the four
# spirals here, the farthest being TopMetal2 at 3 turns (1.4 % short).
LENGTH_TOLERANCE = 0.02


# RECORD AGAINST THE DRAWING
@pytest.mark.parametrize("turns", sorted(SIZES))
def test_record_is_what_was_asked(found, turns):
    w, s, d = SIZES[turns]
    record = found["spirals"][str(turns)]["record"]
    assert record == {
        "name": f"turns_{turns}",
        "pcell": "inductor2",
        "model": "inductor2",
        "w": w,
        "s": s,
        "d": d,
        "nr_r": turns,
        "nets": {"LA": "a", "LB": "b", "SUB": "sub"},
        "instances": [{"x": 0.0, "y": 0.0}],
    }


@pytest.mark.parametrize("turns", sorted(SIZES))
def test_outer_diameter_within_the_pcell_grid_steps(found, turns):
    w, s, d = SIZES[turns]
    spiral = found["spirals"][str(turns)]
    # the PCell adds 2 x GRID to the diameter at each further turn
    assert abs(spiral["outer"] - outer_diameter(w, s, d, turns)) <= 2 * (turns - 1) * GRID + 1e-6


@pytest.mark.parametrize("turns", sorted(SIZES))
def test_metal_box_from_the_geometry(found, turns):
    # The octagon sits on the axis with its bottom edge 30 um above the IND box's, and one turn
    # also draws its two 31 um leads on TopMetal2 below that edge.
    w, s, d = SIZES[turns]
    spiral = found["spirals"][str(turns)]
    outer = d + 2 * turns * w + 2 * (turns - 1) * s
    bottom = spiral["ind"][1] + 30
    lead = 31 if turns == 1 else 0
    expected = [-outer / 2, bottom - lead, outer / 2, bottom + outer]
    assert spiral["metal_box"] == pytest.approx(expected, abs=2 * (turns - 1) * GRID + 1e-6)


@pytest.mark.parametrize("turns", sorted(SIZES))
@pytest.mark.parametrize("metal", ["TopMetal2", "TopMetal1"])
def test_track_lengths_against_the_model(found, turns, metal):
    w, s, d = SIZES[turns]
    drawn = found["spirals"][str(turns)]["lengths"][metal]
    model = track_lengths(w, s, d, turns)[metal]
    if model == 0:
        assert drawn == 0
    else:
        assert drawn == pytest.approx(model, rel=LENGTH_TOLERANCE)


# TopVia2 cuts by the PCell's pitch: cuts of 0.9 um at 1.06 um space, 0.5 um inside each edge of
# the track, in a square array at each lead and two at each crossing
CUTS = {1: 0, 2: 4 * 4 ** 2, 3: 6 * 4 ** 2, 9: 18 * 2 ** 2}


def test_hand_cut_counts_follow_the_pitch():
    for w, side in ((8.0, 4), (5.0, 2)):
        assert side * 0.9 + (side - 1) * 1.06 + 1.0 <= w < (side + 1) * 0.9 + side * 1.06 + 1.0


@pytest.mark.parametrize("turns", sorted(SIZES))
def test_via_cuts_against_the_model(found, turns):
    w, _, _ = SIZES[turns]
    spiral = found["spirals"][str(turns)]
    assert spiral["cuts"] == CUTS[turns]
    assert spiral["cuts"] == via_cuts(w) * via_arrays(turns)


@pytest.mark.parametrize("turns", sorted(SIZES))
def test_ports_on_the_pin_metal_at_the_ind_bottom_edge(found, turns):
    spiral = found["spirals"][str(turns)]
    metal = "TopMetal2" if turns == 1 else "TopMetal1"
    la, lb = spiral["ports"]["LA"], spiral["ports"]["LB"]
    assert la[0] == lb[0] == metal
    bottom = spiral["ind"][1]
    for _, (left, low, right, high) in (la, lb):
        assert low < bottom < high
    assert la[1][2] < 0 < lb[1][0]           # LA on the left, LB on the right


@pytest.mark.parametrize("turns", sorted(SIZES))
def test_ind_box_holds_the_spiral(found, turns):
    spiral = found["spirals"][str(turns)]
    left, bottom, right, top = spiral["ind"]
    metal = spiral["metal_box"]
    assert left < metal[0] and metal[2] < right and metal[3] < top


@pytest.mark.parametrize("turns", sorted(SIZES))
def test_spiral_is_drawn_whole(found, turns):
    faults = found["spirals"][str(turns)]["faults"]
    assert (faults["offgrid"], faults["narrow"], faults["close"], faults["enclosure"]) == (0, 0, 0, 0)


# LIMITS OF spiral()
@pytest.mark.parametrize(
    "case, refusal, words",
    [
        ("turns_none", "ValueError", ["turns = 0", "1 turn or more"]),
        ("turns_one", None, []),
        ("turns_float", "ValueError", ["turns = 3.0", "must be an integer"]),
        ("turns_text", "ValueError", ["turns = '3'", "must be an integer"]),
        ("turns_true", "ValueError", ["turns = True", "must be an integer"]),
        ("w_garbled", "LengthError", ["w = nan is not a length"]),
        ("d_garbled", "LengthError", ["d = inf is not a length"]),
        ("tie_odd", "ValueError", ["w = 5.82 um", "whole number 3", "must not be a whole number"]),
        ("tie_odd_one_turn", None, []),                   # one turn has no TopVia2
        ("tie_odd_two_turns", "ValueError", ["w = 5.82 um", "whole number 3"]),
        ("tie_even", "ValueError", ["w = 3.86 um", "whole number 2"]),
        ("tie_inexact", "ValueError", ["w = 9.74 um", "whole number 5"]),
        ("tie_under", None, []),
        ("tie_over", "PCellError", ["w = '5.83u'", "3 x 3 TopVia2 cuts", "0.01 um of w spare"]),
        ("through_d", "PCellError", ["d = '123.96u'", "at least 123.97 um"]),
        ("through_s", "PCellError", ["s = '2.095u'", "Smin of 2.1 um"]),
    ],
)
def test_spiral_limit_just_inside_and_just_past(found, case, refusal, words):
    result = found["spiral_refused"][case]["refused"]
    if refusal is None:
        assert result is None, result
    else:
        assert result is not None and result.startswith(f"{refusal}: "), result
        for word in words:
            assert word in result


# KIT TRAPS
DIAMETER = "or the PCell silently draws that minimum instead"
LEAST = "which the PCell declares but does not enforce"
OFF_GRID = "off the PCell's"
HALF_SPACE = "with one or two turns s must be a multiple of 10 nm"
VIAS = "off-centre arrays lose their 0.5 um enclosure"

TRAPS = {
    "d_under": (DIAMETER, ["d = '84.75u'", "nr_r = 3", "at least 84.76 um", "gives 84.76 um"]),
    "d_under_rounded": (DIAMETER, ["d = '123.96u'", "at least 123.97 um", "gives 123.965 um"]),
    "d_under_one_turn": (DIAMETER, ["d = '43.72u'", "nr_r = 1", "at least 43.73 um"]),
    "w_under": (LEAST, ["w = '1.99u'", "Wmin of 2 um", "TM2.a"]),
    "s_under": (LEAST, ["s = '2.095u'", "Smin of 2.1 um", "TM2.b"]),
    "s_two": (LEAST, ["s = '2u'", "Smin of 2.1 um"]),
    "w_off_grid": (OFF_GRID, ["w = '8.005u'", "10 nm grid", "draw w = 8 um"]),
    "s_off_grid": (OFF_GRID, ["s = '2.1025u'", "5 nm grid", "draw s = 2.1 um"]),
    "d_off_grid": (OFF_GRID, ["d = '160.005u'", "10 nm grid", "draw d = 160 um"]),
    "s_half_two_turns": (HALF_SPACE, ["s = '2.105u'", "nr_r = 2"]),
    "s_half_one_turn": (HALF_SPACE, ["s = '2.105u'", "nr_r = 1"]),
    "vias_tight": (VIAS, ["w = '3.89u'", "nr_r = 2", "2 x 2 TopVia2 cuts", "0.03 um of w spare"]),
    "vias_tight_tie": (VIAS, ["w = '3.86u'", "nr_r = 9", "0.00 um of w spare"]),
    "vias_tight_wide": (VIAS, ["w = '15.65u'", "8 x 8 TopVia2 cuts", "0.03 um of w spare"]),
}
INSIDE = {
    "d_least": 84.76 + 2 * 3 * 5 + 2 * 2 * 2.1,
    "d_least_rounded": 123.97 + 2 * 3 * 8 + 2 * 2 * 2.1,
    "d_least_one_turn": 43.73 + 2 * 8,
    "w_least": 60 + 2 * 3 * 2 + 2 * 2 * 2.1,
    "s_least": 160 + 2 * 3 * 8 + 2 * 2 * 2.1,
    "w_on_grid": 160 + 2 * 3 * 8.01 + 2 * 2 * 2.1,
    "s_on_grid": 160 + 2 * 3 * 8 + 2 * 2 * 2.105,
    "d_on_grid": 160.01 + 2 * 3 * 8 + 2 * 2 * 2.1,
    "s_whole_two_turns": 160 + 2 * 2 * 8 + 2 * 2.11,
    "vias_spare": 200 + 2 * 2 * 3.9 + 2 * 2.1,
    "vias_fewer": 200 + 2 * 2 * 3.85 + 2 * 2.1,
    "vias_tie_down": 200 + 2 * 3 * 5.82 + 2 * 2 * 2.1,
    "vias_none": 200 + 2 * 3.89,
    "vias_spare_wide": 250 + 2 * 3 * 15.66 + 2 * 2 * 2.1,
}
TURNS = {"d_least": 3, "d_least_rounded": 3, "d_least_one_turn": 1, "w_least": 3, "s_least": 3, "w_on_grid": 3,
         "s_on_grid": 3, "d_on_grid": 3, "s_whole_two_turns": 2, "vias_spare": 2, "vias_fewer": 2, "vias_tie_down": 3,
         "vias_none": 1, "vias_spare_wide": 3}


def test_every_case_is_judged(found):
    assert set(found["traps"]) == set(TRAPS) | set(INSIDE)


@pytest.mark.parametrize("case", sorted(TRAPS))
def test_trap_is_refused_before_drawing(found, case):
    result = found["traps"][case]
    reason, words = TRAPS[case]
    assert result["refused"] is not None, f"{case} was drawn"
    assert result["refused"].startswith("inductor2 ")
    assert reason in result["refused"]
    for word in words:
        assert word in result["refused"]
    assert result["cells_added"] == 0


def test_each_reason_is_printed_by_its_own_trap_only(found):
    for case, (reason, _) in TRAPS.items():
        for other, (other_reason, _) in TRAPS.items():
            if other_reason != reason:
                assert reason not in found["traps"][other]["refused"], f"{other} prints the reason of {case}"


@pytest.mark.parametrize("case", sorted(INSIDE))
def test_just_inside_is_drawn_whole_and_as_asked(found, case):
    result = found["traps"][case]
    assert result["refused"] is None, result["refused"]
    faults = result["faults"]
    assert (faults["offgrid"], faults["narrow"], faults["close"], faults["enclosure"]) == (0, 0, 0, 0)
    assert abs(faults["outer"] - INSIDE[case]) <= 2 * (TURNS[case] - 1) * GRID + 1e-6


# what the kit draws when the traps are off
@pytest.mark.parametrize(
    "case, fault",
    [
        ("w_under", "narrow"),
        ("s_two", "close"),
        ("d_under_rounded", "offgrid"),
        ("s_half_two_turns", "offgrid"),
        ("s_half_one_turn", "offgrid"),
        ("vias_tight", "enclosure"),
        ("vias_tight_tie", "enclosure"),
        ("vias_tight_wide", "enclosure"),
    ],
)
def test_just_past_is_drawn_broken_when_not_refused(found, case, fault):
    assert found["untrapped"][case]["faults"][fault] > 0


@pytest.mark.parametrize(
    "case, instead",
    [("d_under", "d_least"), ("d_under_one_turn", "d_least_one_turn"), ("w_off_grid", "s_least"),
     ("s_off_grid", "s_least"), ("d_off_grid", "s_least")],
)
def test_just_past_is_drawn_as_another_spiral_when_not_refused(found, case, instead):
    assert found["untrapped"][case]["faults"]["outer"] == pytest.approx(found["traps"][instead]["faults"]["outer"])


def test_just_under_smin_is_drawn_clean(found):
    # At w 8 um the crossings break at s 2 um while 2.05 to 2.095 um drew clean, so the Smin
    # refusal holds to the minimum that the kit declares rather than to a break.
    faults = found["untrapped"]["s_under"]["faults"]
    assert (faults["offgrid"], faults["narrow"], faults["close"], faults["enclosure"]) == (0, 0, 0, 0)


# TEST CELLS
@pytest.mark.parametrize(
    "name, sizes",
    [("spiral_ls", (8.0, 2.1, 160.0, 3)), ("spiral_ld", (5.0, 2.1, 150.0, 9))],
)
def test_cell_record(found, name, sizes):
    record = found["cells"][name]["record"]
    assert record["cell"] == name and record["rings"] == []
    [device] = record["devices"]
    assert (device["pcell"], device["model"]) == ("inductor2", "inductor2")
    assert (device["w"], device["s"], device["d"], device["nr_r"]) == sizes
    assert device["nets"] == {"LA": "la", "LB": "lb", "SUB": "sub"}


@pytest.mark.parametrize("name, metal", [("spiral_ls", "TopMetal1"), ("spiral_ld", "TopMetal1")])
def test_cell_pins_on_the_right_metal(found, name, metal):
    cell = found["cells"][name]
    pins = cell["pins"]
    assert sorted(pins) == ["la", "lb", "sub"]
    expected = {"la": metal, "lb": metal, "sub": "Metal1"}
    left, bottom, right, top = cell["ind"]
    for net, labels in pins.items():
        assert sorted(purpose for _, purpose, *_ in labels) == ["pin", "text"]
        for layer, _, x, y, on_pin, on_metal in labels:
            assert layer == expected[net]
            assert on_pin and on_metal, f"{net} is not on a {layer} pin shape"
            if net == "sub":
                assert y < bottom
            else:
                assert y < bottom and left < x < right        # below the IND box, where the leads leave it
    assert pins["la"][0][2] < 0 < pins["lb"][0][2]


@pytest.mark.parametrize("name", ["spiral_ls", "spiral_ld"])
def test_cell_ring_is_closed_outside_the_ind_box(found, name):
    cell = found["cells"][name]
    assert cell["ring_holes"] == [1]
    left, bottom, right, top = cell["ind"]
    hole = cell["ring_hole"]
    assert hole[0] < left and hole[1] < bottom and right < hole[2] and top < hole[3]


# MODEL AGAINST THE KIT'S ESTIMATE
def test_model_against_the_kits_estimate(found):
    # The PCell declares lEstim and rEstim for its default geometry only. The differences are
    # results, written in doc/primitives.rst; the bounds only catch a unit or a factor of two.
    estimate = found["estimate"]
    geometry = [microns(estimate[key]) for key in ("w", "s", "d")] + [int(estimate["nr_r"])]
    assert geometry == [2.0, 2.1, 15.48, 1]
    kit_inductance = microns(estimate["lEstim"].replace("pH", "p")) * 1e-6
    kit_resistance = float(estimate["rEstim"].rstrip("m")) * 1e-3
    model_inductance = inductance(*geometry)
    model_resistance = series_resistance(Tech(), *geometry, temperature=26.85, frequency=0)["total"]
    print(f"inductor2 default: L {model_inductance * 1e12:.2f} pH against lEstim {kit_inductance * 1e12:.3f} pH, "
          f"R at DC {model_resistance * 1e3:.1f} mohm against rEstim {kit_resistance * 1e3:.1f} mohm")
    assert model_inductance == pytest.approx(kit_inductance, rel=0.25)
    assert model_resistance == pytest.approx(kit_resistance, rel=0.25)
