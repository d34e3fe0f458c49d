import json
import math
import re
from pathlib import Path

import pytest

from conftest import ROOT
from zebwire.sizing import crossings, lna, netlist, point, search, spice
from zebwire.sizing.netlist import Point

CASES = ROOT / "tests" / "cases"
W0 = 2 * math.pi * 897.5e6
K = 1.380649e-23


# HAND FORMULAS
def test_optimum_width_against_a_hand_calculation():
    # 1/(3 w0 L Cox Rs) with Cox 4.650309e-3 F/m^2 (toxo 7.4256 nm) and L 0.45 um: 564.9 um
    assert lna.optimum_width(4.650309e-3) * 1e6 == pytest.approx(564.9, rel=1e-3)


def test_source_inductance_against_a_hand_calculation():
    # gm 0.1 S over Cgs 0.5 pF and Cex 0.8 pF: omega_T 7.692e10 rad/s, Ls = 50/omega_T = 0.65 nH
    omega_t = lna.transit(0.1, 0.5e-12, 0.8e-12)
    assert omega_t == pytest.approx(7.6923e10, rel=1e-4)
    assert lna.source_inductance(omega_t) * 1e9 == pytest.approx(0.65, rel=1e-4)


def test_gate_capacitance_and_gate_inductance_by_hand():
    # 2/3 W L Cox of 480 um: 669.7 fF; 1/(w0^2 1.4697 pF) - 3.118 nH = 18.28 nH
    cgs = lna.gate_capacitance(480e-6, 4.650309e-3)
    assert cgs * 1e15 == pytest.approx(669.7, rel=1e-3)
    assert lna.gate_inductance(cgs, 0.8e-12, 3.118e-9) * 1e9 == pytest.approx(18.29, rel=2e-3)


def test_output_swing_and_side_current_match_the_plan():
    # -20 dBm and 18 dB: 224 mV peak differential, 0.63 mA peak into 1 pF on each side
    assert lna.output_swing(18.0) * 1e3 == pytest.approx(224.1, rel=2e-3)
    assert lna.side_current(18.0, math.inf, 1e-12) * 1e3 == pytest.approx(0.632, rel=2e-3)


def test_tail_and_p1db_bound_by_hand():
    # both sides swing 0.632 mA peak into 1 pF at 18 dB, and a pair reaches 0.93 of its tail at 1 dB
    assert lna.tail_for(18.0, math.inf, 1e-12) * 1e3 == pytest.approx(2 * 0.632 / 0.93, rel=2e-3)
    # twice the tail swings twice the voltage: 6.02 dB more input
    tail = lna.tail_for(18.0, math.inf, 1e-12)
    assert lna.p1db_bound(2 * tail, 18.0, math.inf, 1e-12) == pytest.approx(-20 + 6.0206, abs=1e-3)


def test_p1db_bound_is_minus_20_dbm_at_the_least_tail():
    tail = lna.tail_for(21.0, 400.0, 1.05e-12)
    assert lna.p1db_bound(tail, 21.0, 400.0, 1.05e-12) == pytest.approx(-20.0, abs=1e-9)
    assert lna.p1db_bound(tail * 1.01, 21.0, 400.0, 1.05e-12) > -20.0
    assert lna.p1db_bound(tail * 0.99, 21.0, 400.0, 1.05e-12) < -20.0


def test_shunt_for_gives_the_loaded_q():
    ld, r = 40e-9, 38.0
    shunt = netlist.shunt_for(ld, r)
    assert netlist.loaded_q(ld, r, shunt) == pytest.approx(4.0, rel=1e-9)
    assert netlist.loaded_q(ld, r, shunt * 1.01) > 4.0
    assert netlist.shunt_for(ld, 200.0) == math.inf


def test_rf_current_by_hand():
    # EMF 63.25 mV peak at -20 dBm; 30 mS times 63.25 mV / (2 50 w0 1.4 pF) = 2.403 mA
    assert lna.emf(-20) * 1e3 == pytest.approx(63.246, rel=1e-4)
    assert lna.rf_current(0.03, 0.6e-12, 0.8e-12) * 1e3 == pytest.approx(2.403, rel=1e-3)


# CEX WINDOW
COLD = {"gm": 0.03, "cgs": 0.4e-12, "current": 4.5e-3}
HOT = {"gm": 0.02, "cgs": 0.4e-12, "current": 2.2e-3}


def test_cex_window_holds_both_bounds():
    least, most = lna.cex_window(COLD, HOT)
    assert least < most
    # least: 30 mS 63.25 mV / (2 50 w0 0.8 4.5 mA) - 0.4 pF = 0.535 pF; most: 20 mS / (3 w0) - 0.4 pF = 0.782 pF
    assert least * 1e12 == pytest.approx(0.5347, rel=1e-3)
    assert most * 1e12 == pytest.approx(0.7822, rel=1e-3)


def test_an_empty_cex_window_is_an_error_that_names_both_bounds():
    hot = dict(HOT, gm=0.008)
    with pytest.raises(lna.SizingError, match=r"Cex window is empty.*RF current.*ff and -40 C.*omega_T.*ss and 125 C"):
        lna.cex_window(COLD, hot)


def test_a_window_just_closed_and_just_open():
    least, most = lna.cex_bounds(COLD, HOT)
    # move the hot bound exactly onto the cold one, then a hair either side
    gm = (least + HOT["cgs"]) * 3 * W0
    assert lna.cex_window(COLD, dict(HOT, gm=gm * 1.001))
    with pytest.raises(lna.SizingError):
        lna.cex_window(COLD, dict(HOT, gm=gm * 0.999))


# PASSIVES
@pytest.mark.parametrize("resistance, width", [(250.0, 4.0), (940.0, 2.0), (30e3, 1.0)])
def test_rppd_length_round_trip(resistance, width):
    assert netlist.rppd_resistance(netlist.rppd_length(resistance, width), width) == pytest.approx(resistance)


@pytest.mark.parametrize("resistance, width", [
    (200.0, 1.0),     # 0.5 um long at 1 um wide is 199.2 ohm
    (150.0, 2.0),     # heads take under half at 1 um, but it would be shorter than 0.5 um
    (99.9, 2.0),      # 0.5 um long at 2 um wide is 99.81 ohm
    (99.7, 4.0),
])
def test_rppd_width_keeps_heads_under_half_and_the_least_length(resistance, width):
    assert netlist.rppd_width(resistance) == width
    assert netlist.rppd_length(resistance, width) >= 0.5


def test_replica_source_resistor_follows_the_dc_resistance_of_ls():
    # Ls of 3 turns of 8 um at d 191.2 um: 3.80 ohm at DC against 5.63 ohm at 897.5 MHz, and the
    # replica's two fingers against M1's 48 scale it by 24
    chosen, _ = point.read()
    assert netlist.source_match(chosen) == pytest.approx(3.80 * 24, rel=0.005)


def test_rppd_too_short_for_its_heads_is_refused():
    with pytest.raises(ValueError, match="heads alone"):
        netlist.rppd_length(60.0, 1.0)


def test_mim_side_round_trip_and_refusal():
    assert netlist.mim_capacitance(netlist.mim_side(0.8e-12)) == pytest.approx(0.8e-12)
    with pytest.raises(ValueError):
        netlist.mim_side(0.0)


def test_spiral_d_finds_the_inductance():
    d = netlist.spiral_d(40e-9, 9, 5.0)
    assert netlist.spiral_inductance(d, 9, 5.0) == pytest.approx(40e-9, rel=2e-3)
    with pytest.raises(ValueError, match="out of reach"):
        netlist.spiral_d(1e-6, 2, 5.0)


# SCHEMATIC
def test_the_committed_schematic_is_the_generators():
    chosen, _ = point.read()
    assert point.SCHEMATIC.read_text() == point.schematic_text(chosen)


def test_m1_and_m2_are_written_finger_by_finger_without_m():
    p = Point(m1_fingers=12, m2_fingers=12)
    text = netlist.schematic(p)
    m1 = [line for line in text.splitlines() if line.startswith("XM1_")]
    m2 = [line for line in text.splitlines() if line.startswith("XM2_")]
    assert len(m1) == len(m2) == 12
    assert all("ng=1 rfmode=1" in line for line in m1 + m2)
    assert not re.search(r"\bm\s*=", text)
    single = netlist.schematic(p.changed(single=True))
    assert [line for line in single.splitlines() if line.startswith("XM1")] == [
        "XM1 casc rfin s1 vss sg13_hv_nmos w=60u l=0.45u ng=12 rfmode=1"]


def test_the_schematic_holds_kit_devices_and_the_inductor2_model_only():
    devices = set()
    for line in point.SCHEMATIC.read_text().splitlines():
        if not line.strip() or line.startswith(("*", ".subckt", ".ends")):
            continue
        assert line.startswith("X"), f"not a subcircuit instance: {line}"
        devices.add(next(word for word in line.split()[1:] if "=" not in word and word in
                         ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim", "inductor2")))
    assert devices == {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim", "inductor2"}


def test_a_reference_output_without_fingers_is_refused():
    with pytest.raises(ValueError, match="no fingers"):
        netlist.leg("Px", "out", 0, 0)


# DESIGN POINT FILES
@pytest.mark.parametrize("case, message", [
    ("missing.json", "no design point file"),
    ("lna_point_garbled.json", "not JSON"),
    ("lna_point_no_table.json", "no 'point' table"),
    ("lna_point_unknown.json", "unknown design variable"),
    ("lna_point_missing.json", "missing"),
    ("lna_point_nan.json", "not a number above zero"),
    ("lna_point_zero.json", "not a number above zero"),
    ("lna_point_fingers_text.json", "not a whole number"),
    ("lna_point_fingers_half.json", "not a whole number"),
    ("lna_point_single_text.json", "not true or false"),
])
def test_a_bad_design_point_file_is_refused(case, message):
    with pytest.raises(point.PointError, match=message):
        point.read(CASES / case)


def test_a_written_point_reads_back(tmp_path):
    p = Point(m1_fingers=88, cex=0.9e-12)
    point.write(p, "test", tmp_path / "p.json")
    assert point.read(tmp_path / "p.json")[0] == p


# NOISE GROUPS
def test_noise_groups_add_up_to_the_total():
    text = (CASES / "lna_noise_summary.txt").read_text()
    result = lna.grouped_noise(text, 2.0)
    source = 4 * K * 290 * 50 * 4.0
    assert result["total"] == pytest.approx(5e-17 / source)
    assert sum(result["terms"].values()) == pytest.approx(result["total"])
    # each device counted once, its parts not again
    assert result["terms"]["M1"] == pytest.approx((2e-17 + 1e-17) / source)
    assert result["terms"]["converter"] == pytest.approx(1.5e-17 / source)
    assert result["terms"]["Lg"] == pytest.approx(0.5e-17 / source)


@pytest.mark.parametrize("text, message", [
    ("onoise_rlg = 1e-9\n", "no onoise_spectrum"),
    ("onoise_spectrum = 1e-9\nonoise_rlg = abc\n", "cannot read"),
    ("onoise_spectrum = nan\n", "cannot read"),
])
def test_a_garbled_noise_summary_is_refused(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        lna.grouped_noise(text, 1.0)


# SEARCH
FIGURES = {"idd_worst_ma": 5.0, "gain_ss_hot_db": 19.0, "gain_ff_cold_db": 22.0, "compression_db": 0.5,
           "s11_worst_db": -12.0, "nf_hot_db": 3.0, "ripple_worst_db": 0.5}


@pytest.mark.parametrize("name, passing, failing", [
    ("idd_worst_ma", 5.8, 5.81), ("gain_ss_hot_db", 18.5, 18.49),
    ("compression_db", 1.0, 1.01), ("s11_worst_db", -10.0, -9.99),
])
def test_each_held_row_just_met_and_just_missed(name, passing, failing):
    assert search.Result(Point(), dict(FIGURES, **{name: passing})).meets
    assert search.shortfall(dict(FIGURES, **{name: passing})) == 0
    assert not search.Result(Point(), dict(FIGURES, **{name: failing})).meets
    assert search.shortfall(dict(FIGURES, **{name: failing})) > 0


def test_a_failed_point_meets_nothing_and_scores_last():
    failed = search.Result(Point(), {}, "ngspice failed")
    assert not failed.meets
    assert search.score(failed) > search.score(search.Result(Point(), dict(FIGURES, idd_worst_ma=9.0)))


@pytest.mark.parametrize("order", [0, 1])
def test_front_keeps_only_points_that_nothing_beats(order):
    better = search.Result(Point(), dict(FIGURES, nf_hot_db=3.0, compression_db=0.5, idd_worst_ma=5.0))
    worse = search.Result(Point(), dict(FIGURES, nf_hot_db=3.1, compression_db=0.6, idd_worst_ma=5.1))
    trade = search.Result(Point(), dict(FIGURES, nf_hot_db=2.9, compression_db=0.9, idd_worst_ma=5.0))
    results = [better, worse, trade] if order == 0 else [trade, worse, better]
    assert {id(r) for r in search.front(results)} == {id(better), id(trade)}


@pytest.mark.parametrize("order", [0, 1])
def test_choose_takes_the_least_hot_nf_of_the_points_that_meet(order):
    meets = {"error": "", "figures": dict(FIGURES, nf_hot_db=3.2), "point": {}}
    better = {"error": "", "figures": dict(FIGURES, nf_hot_db=3.1), "point": {}}
    misses = {"error": "", "figures": dict(FIGURES, nf_hot_db=2.0, gain_ss_hot_db=17.0), "point": {}}
    results = [meets, better, misses] if order == 0 else [misses, better, meets]
    assert lna.choose(results) is better
    with pytest.raises(lna.SizingError):
        lna.choose([{"error": "failed", "figures": {}, "point": {}}])


def test_replica_counts_hit_the_current():
    legs, replica = search.replica_counts(2.8e-3, 96)
    assert abs(legs * search.LEG * 96 / replica - 2.8e-3) < 0.15e-3


def test_a_search_is_the_same_for_the_same_seed():
    import random
    first = [search.draw(random.Random(7), Point()) for _ in range(3)]
    second = [search.draw(random.Random(7), Point()) for _ in range(3)]
    assert first == second
    for p in first:
        for name, (low, high, step) in search.RANGES.items():
            value = search.drawn(p)[name]
            if name not in ("m1_current", "tail_current"):
                assert low <= value <= high


def test_the_search_refuses_bad_arguments(capsys):
    assert search.main(["x", "1", "1"]) == 2
    assert search.main([]) == 2
    assert search.main(["0", "1", "1"]) == 2
    assert search.main(["1", "1", "1", "build/x", "0"]) == 2
    assert search.main(["1", "1", "1", "build/x", "1", "--stride", "0"]) == 2
    assert search.main(["1", "1", "1", "build/x", "1", "--stride", "1.01"]) == 2
    assert search.main(["1", "0", "1", "build/x", "1", "--fingers"]) == 2


def test_the_finger_study_keeps_width_and_current():
    chosen, _ = point.read()
    total = chosen.m1_fingers * chosen.finger_width
    current = search.drawn(chosen)["m1_current"]
    studied = search.finger_points(chosen)
    assert [p.finger_width for p in studied] == list(search.FINGER_WIDTHS)
    for p in studied:
        assert abs(p.m1_fingers * p.finger_width - total) <= p.finger_width / 2
        assert p.m2_fingers == p.m1_fingers
        assert search.drawn(p)["m1_current"] == pytest.approx(current, rel=0.01)


# PTAT SHARES OF THE LEGS
def test_a_leg_of_one_ptat_finger_is_the_reference_leg():
    assert search.leg_current(1) == pytest.approx(search.LEG, rel=1e-12)
    # five PTAT fingers carry 1.539 times the current of five CTAT fingers
    assert search.leg_current(5) / search.leg_current(0) == pytest.approx(1.539, rel=1e-12)


@pytest.mark.parametrize("m1_ptat, tail_ptat", [(1, 5), (5, 1), (3, 3), (4, 2)])
def test_patterns_go_through_a_point_and_back(m1_ptat, tail_ptat):
    values = {name: getattr(Point(), name) for name in search.RANGES if hasattr(Point(), name)}
    values |= {"m1_current": 2.6e-3, "tail_current": 2.2e-3, "m1_ptat": m1_ptat, "tail_ptat": tail_ptat}
    point = search.legs(Point(), values)
    legs = (point.replica_ptat + point.replica_ctat) // search.LEG_FINGERS
    assert (point.replica_ptat, point.replica_ctat) == (m1_ptat * legs, (5 - m1_ptat) * legs)
    assert (point.tail_ptat, point.tail_ctat) == (tail_ptat * 3, (5 - tail_ptat) * 3)
    back = search.drawn(point)
    assert (back["m1_ptat"], back["tail_ptat"]) == (m1_ptat, tail_ptat)
    assert back["m1_current"] == pytest.approx(2.6e-3, rel=0.15)   # whole legs over one to four replica fingers
    assert back["tail_current"] == pytest.approx(2.2e-3, rel=0.03)
    assert search.legs(Point(), back) == point


@pytest.mark.parametrize("ptat, ctat", [(3, 11), (0, 0), (2, 13), (7, 3)])
def test_finger_counts_that_are_no_whole_legs_are_refused(ptat, ctat):
    with pytest.raises(ValueError, match="five-finger legs"):
        search.pattern(ptat, ctat)


def test_a_step_keeps_the_patterns_in_range():
    import random
    generator = random.Random(3)
    point = search.legs(Point(), {name: getattr(Point(), name) for name in search.RANGES if hasattr(Point(), name)}
                        | {"m1_current": 2.6e-3, "tail_current": 2.2e-3, "m1_ptat": 5, "tail_ptat": 1})
    seen = set()
    for _ in range(40):
        stepped = search.step(generator, point, search.RANGES | search.PATTERNS)
        drawn = search.drawn(stepped)
        seen.add((drawn["m1_ptat"], drawn["tail_ptat"]))
        assert 1 <= drawn["m1_ptat"] <= 5 and 1 <= drawn["tail_ptat"] <= 5
    assert {m1 for m1, _ in seen} == {4, 5} and {tail for _, tail in seen} == {1, 2}


def test_a_point_may_take_a_leg_from_one_mirror_only(tmp_path):
    data = json.loads((ROOT / "schematic" / "lna.point.json").read_text())
    data["point"] |= {"replica_ptat": 15, "replica_ctat": 0}
    (tmp_path / "p.json").write_text(json.dumps(data))
    assert point.read(tmp_path / "p.json")[0].replica_ctat == 0
    data["point"] |= {"replica_ptat": 0}
    (tmp_path / "p.json").write_text(json.dumps(data))
    with pytest.raises(point.PointError, match="replica_ptat and replica_ctat are both zero"):
        point.read(tmp_path / "p.json")
    data["point"] |= {"replica_ptat": -1, "replica_ctat": 15}
    (tmp_path / "p.json").write_text(json.dumps(data))
    with pytest.raises(point.PointError, match="at least 0"):
        point.read(tmp_path / "p.json")


# BENCH FIGURES AGAINST HAND VALUES, on a resistor in place of the LNA
def resistor_dut(ohms, gain=5.0):
    """A stand-in with the LNA's ports: a resistor at rfin and ideal gain, for the benches' arithmetic only."""
    return f""".subckt lna rfin outp outn vdd vss iref_test
R1 rfin vss {ohms}
E1 outp vss rfin vss {gain}
E2 outn vss rfin vss {-gain}
R2 iref_test vss 1
R3 vdd vss 1e6
.ends lna
"""


def port_impedance(ohms, lg, frequency):
    w = 2 * math.pi * frequency
    cb = search.CB
    return (1 / (1j * w * cb) + 1 / (search.F0 * 2 * math.pi * cb * search.Q_CB)
            + 1j * w * lg + 2 * math.pi * search.F0 * lg / search.Q_LG + ohms)


def test_gain_s11_ripple_and_nf_of_the_rf_deck_by_hand(tmp_path):
    p = Point(lg=1e-9)
    printed = spice.run(tmp_path / "rf", "resistor rf", search.rf_deck(p, resistor_dut(100.0)),
                        figures=("gain_min_db", "s11_max_db", "nf_max_db"))
    gains, s11s, nfs = [], [], []
    for n in range(8):
        z = port_impedance(100.0, p.lg, 880e6 + n * 35e6 / 7)
        gains.append(20 * math.log10(abs(10 * 100.0 / z)))
        s11s.append(20 * math.log10(abs((z - 50) / (z + 50))))

        # The DC block's and Lg's loss resistors sit in the source loop and R1 across its end, all at 27 C,
        # against the noiseless source resistor's 4 k T0 Rs.
        loss = z.real - 100.0
        nfs.append(10 * math.log10(1 + 300.15 / 290 * (loss / 50 + abs(50 + z - 100.0) ** 2 / (50 * 100.0))))
    assert printed["gain_min_db"] == pytest.approx(min(gains), abs=0.01)
    assert printed["ripple_db"] == pytest.approx(max(gains) - min(gains), abs=0.01)
    assert printed["s11_max_db"] == pytest.approx(max(s11s), abs=0.01)
    assert printed["nf_max_db"] == pytest.approx(max(nfs), abs=0.01)


def test_coherent_amplitude_by_hand(tmp_path):
    p = Point(lg=1e-9)
    printed = spice.run(tmp_path / "tran", "resistor tran", search.tran_deck(p, -40, dut=resistor_dut(100.0)),
                        figures=("out_amplitude",))
    z = port_impedance(100.0, p.lg, search.F0)
    assert printed["out_amplitude"] == pytest.approx(lna.emf(-40) * 10 * 100.0 / abs(z + 50), rel=2e-3)


# SIZING TABLE RUNS, at the chosen point
def test_probe_and_noise_runs_of_the_table(tmp_path):
    chosen, _ = point.read()
    probe = lna._probe(chosen, "tt", 27, tmp_path)
    values = lna.operating(probe, chosen)

    # M1's current against its mirror ratio from the replica, a second method
    assert chosen.replica_ctat == 4 * chosen.replica_ptat
    mirror = chosen.replica_ptat * search.LEG * chosen.m1_fingers / chosen.replica_fingers
    assert values["current"] == pytest.approx(mirror, rel=0.05)
    assert probe["f_tank"] == pytest.approx(897.5e6, rel=0.02)
    assert values["cgs"] > 0 and values["gm"] > 0 and probe["stage_gain"] > 1

    noise = lna._noise(chosen, "tt", 27, tmp_path)
    assert sum(noise["terms"].values()) == pytest.approx(noise["total"], rel=1e-6)
    assert noise["terms"]["M1"] > 0 and noise["terms"]["converter"] > 0 and noise["terms"]["Lg"] > 0
    # Lg's loss is a resistor at 27 C in series with the source, so its F-1 is R/Rs times T/T0
    assert noise["terms"]["Lg"] == pytest.approx(W0 * chosen.lg / 30 / 50 * 300.15 / 290, rel=0.02)


# CROSSINGS
CLEAN = {"idd_ma": 5.0, "iref_ua": 20.0, "gain_min_db": 20.0, "ripple_db": 0.5, "s11_max_db": -15.0, "nf_max_db": 3.0}


def crossing(process="ss", temp=27, **figures):
    return (process, "bcs", temp, 3.3), CLEAN | figures


def test_crossings_hold_the_specifications_rows():
    held, params = crossings.bounds()
    assert held == {"idd_ma": (-math.inf, 5.8), "gain_min_db": (18, math.inf), "ripple_db": (-math.inf, 1),
                    "s11_max_db": (-math.inf, -10), "nf_max_db": (-math.inf, 3.5)}
    assert (params["t0"], params["rs"]) == (290, 50)


@pytest.mark.parametrize("figure, met, missed", [
    ("idd_ma", 5.8, 5.81), ("gain_min_db", 18.0, 17.99), ("ripple_db", 1.0, 1.01),
    ("s11_max_db", -10.0, -9.99), ("nf_max_db", 3.5, 3.51),
])
def test_crossings_each_bound_just_met_and_just_missed(figure, met, missed):
    for value, status in ((met, 0), (missed, 1)):
        lines, found = crossings.judge([crossing("ff"), crossing(**{figure: value})])
        assert found == status, lines
        assert lines[-1] == f"crossings: {status} of 2 crossings miss a row or the supply budget"


@pytest.mark.parametrize("figure, low, high", [
    ("idd_ma", 5.1, 5.3), ("gain_min_db", 18.5, 19.5), ("ripple_db", 0.3, 0.6), ("s11_max_db", -14.0, -12.0),
    ("nf_max_db", 3.1, 3.3),
])
@pytest.mark.parametrize("order", [0, 1])
def test_crossings_name_the_worst_of_each_figure(figure, low, high, order):
    worst = low if figure == "gain_min_db" else high
    results = [crossing("ff", -40, **{figure: low}), crossing("ss", 125, **{figure: high})]
    lines, _ = crossings.judge(results if order == 0 else results[::-1])
    place = "ss with bcs passives, 125 C" if worst == high else "ff with bcs passives, -40 C"
    assert any(line.startswith(f"crossings: worst {figure} {worst:.4f}") and place in line for line in lines), lines


def test_crossings_fail_without_runs_a_figure_or_a_schematic(tmp_path):
    assert crossings.judge([])[1] == 1
    with pytest.raises(ValueError, match="no figure nf_max_db"):
        crossings.judge([crossing(nf_max_db=math.nan)])
    assert crossings.main([str(tmp_path / "missing.spice")]) == 1


def test_crossings_refuse_limits_without_a_row(tmp_path):
    limits = tmp_path / "lna.limits.toml"
    limits.write_text((ROOT / "signoff" / "lna.limits.toml").read_text().replace('name = "nf"', 'name = "nf_gone"'))
    with pytest.raises(ValueError, match="no row nf"):
        crossings.bounds(limits)


# NGSPICE RUNS
@pytest.mark.parametrize("body, message", [
    ("R1 a 0 1k\nV1 a 0 1\n.control\nop\nlet x = v(a)\nprint x\n.endc\n", "no finite figure y"),
    ("R1 a 0 1k\nV1 a 0 1\n.control\nop\nlet y = v(nowhere)\nprint y\n.endc\n", "ngspice failed"),
    ("R1 a 0 1k\nV1 a 0 1\n.control\nop\nlet y = sqrt(-1 * v(a)) * 0 + 1 / 0\nprint y\n.endc\n", "y"),
])
def test_a_run_without_its_figure_or_with_an_error_fails(tmp_path, body, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(tmp_path / "run", "garbled", body, figures=("y",))
