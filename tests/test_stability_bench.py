import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import stability  # noqa: E402

from zebwire.sizing import bench  # noqa: E402

RUNNER = ROOT / "benches" / "stability.py"
TERMINATED = ROOT / "tests" / "cases" / "stability_terminated.sp"
SCHEMATIC = ROOT / "schematic" / "lna.spice"
GROUND = {"0", "vss"}
FREQUENCIES = [stability.FIRST_HZ * 10 ** (step / stability.PER_DECADE) for step in range(stability.COUNT)]
ROOT2 = math.sqrt(2)
LG = float(re.search(r"\blg=([\d.]+)n\b", stability.DECK.read_text())[1]) * 1e-9


def typical():
    return next(point for point in bench.points() if point.corner == "tt" and point.temp == 27)


# STAND-INS FOR THE LNA
# Each is a list of (name, nodes..., value); vss is ground. G pushes gm v(c+, c-) out of its
# first node and into its second.
PAD = [("Rshunt", "rfin", "vss", 50 * ROOT2),          # 50 to 100 ohm minimum-loss pad
       ("Rp", "rfin", "outp", 25 * ROOT2),
       ("Rn", "outn", "vss", 25 * ROOT2)]
PI = [("R1", "rfin", "vss", 68.0), ("R2", "rfin", "outp", 47.0),
      ("R3", "outn", "vss", 33.0), ("R4", "outp", "outn", 220.0)]
ACTIVE = [("Rin", "rfin", "mid", 60.0), ("Lin", "mid", "vss", 2e-9), ("Cin", "rfin", "vss", 0.5e-12),
          ("G1", "outn", "outp", "rfin", "vss", 0.08),
          ("Rop", "outp", "vss", 500.0), ("Ron", "outn", "vss", 500.0),
          ("Cf", "outp", "rfin", 0.3e-12)]              # planted feedback


def subckt(elements):
    lines = [f"{name} {' '.join(nodes)} {value!r}" for name, *nodes, value in elements]
    return "\n".join([".subckt lna rfin outp outn vdd vss iref_test", *lines, ".ends lna"]) + "\n"


def network(point, inside, **changes):
    """The deck's port-1 chain and loads around a stand-in, from the point's parameters."""
    values = {"cb": 10e-12, "lg": LG} | point.params | changes
    centre = math.pi * (values["f_lo"] + values["f_hi"])
    return [("Cb", "rfport", "cb1", values["cb"]),
            ("Rcb", "cb1", "lg1", 1 / (centre * values["cb"] * values["q_cb"])),
            ("Lg", "lg1", "lg2", values["lg"]),
            ("Rlg", "lg2", "rfin", centre * values["lg"] / values["q_lg"]),
            ("Cloadp", "outp", "0", values["cload"]),
            ("Cloadn", "outn", "0", values["cload"])] + inside


def solve(matrix, vector):
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [left - factor * right for left, right in zip(rows[row], rows[column])]
    return [rows[row][size] / rows[row][row] for row in range(size)]


def terminated(elements, frequency, rs=50.0):
    """S-parameters by nodal analysis with both ports terminated, each driven by 2 V behind its reference."""
    omega = 2 * math.pi * frequency
    nodes = sorted({node for _, *ends, _ in elements for node in ends} - GROUND)
    index = {node: number for number, node in enumerate(nodes)}
    matrix = [[0j] * len(nodes) for _ in nodes]

    def stamp(row, column, value):
        if row in index and column in index:
            matrix[index[row]][index[column]] += value

    def admittance(a, b, value):
        stamp(a, a, value)
        stamp(b, b, value)
        stamp(a, b, -value)
        stamp(b, a, -value)

    for name, *ends, value in elements:
        kind = name[0].upper()
        if kind == "R":
            admittance(*ends, 1 / value)
        elif kind == "C":
            admittance(*ends, 1j * omega * value)
        elif kind == "L":
            admittance(*ends, 1 / (1j * omega * value))
        else:
            out, into, plus, minus = ends
            stamp(out, plus, value)
            stamp(out, minus, -value)
            stamp(into, plus, -value)
            stamp(into, minus, value)
    admittance("rfport", "0", 1 / rs)
    admittance("outp", "outn", 1 / (2 * rs))

    def drive(currents):
        vector = [0j] * len(nodes)
        for node, current in currents.items():
            vector[index[node]] += current
        voltages = solve(matrix, vector)
        return voltages[index["rfport"]], voltages[index["outp"]] - voltages[index["outn"]]

    port1, port2 = drive({"rfport": 2 / rs})
    s11, s21 = port1 - 1, port2 * math.sqrt(1 / 2)
    port1, port2 = drive({"outp": 1 / rs, "outn": -1 / rs})
    s22, s12 = port2 - 1, port1 * math.sqrt(2)
    return s11, s12, s21, s22


def run_deck(folder, point, elements, deck_text=None, timeout=60):
    stand_in = folder / "lna.spice"
    folder.mkdir(parents=True, exist_ok=True)
    stand_in.write_text(subckt(elements))
    return stability.simulate(point, stand_in, deck_text or stability.DECK.read_text(), folder / "out", timeout)


def deck_rows(folder, point, elements, deck=stability.DECK, data=stability.DATA):
    stand_in = folder / "lna.spice"
    folder.mkdir(parents=True, exist_ok=True)
    stand_in.write_text(subckt(elements))
    finished = bench.run_ngspice(folder / "run", bench.deck(point, stand_in, deck.read_text()), 60)
    assert finished is not None
    code, log = finished
    assert code == 0 and not bench.errors(log), log
    rows, problems = stability.read_data(folder / "run" / data)
    assert problems == []
    return rows


# FACTORS BY HAND
def test_factors_of_the_matched_pad():
    loss = ROOT2 - 1                                    # S21 of the 50 to 100 ohm minimum-loss pad
    mu, k, delta = stability.factors(0j, complex(loss), complex(loss), 0j)
    assert mu == pytest.approx((ROOT2 + 1) ** 2, rel=1e-12)
    assert k == pytest.approx(3.0, rel=1e-12)
    assert delta == pytest.approx(3 - 2 * ROOT2, rel=1e-12)


@pytest.mark.parametrize("s11, mu", [
    (0.5, 0.75 / (0.475 + 0.2)),                        # delta 0.05
    (0.5j, 0.75 / (abs(0.375 - 0.1j) + 0.2)),           # delta -0.2 + 0.25j, conj(s11) delta 0.125 + 0.1j
])
def test_factors_by_hand(s11, mu):
    found, k, delta = stability.factors(complex(s11), 0.1 + 0j, 2 + 0j, 0.5 + 0j)
    assert found == pytest.approx(mu, rel=1e-12)
    assert delta == pytest.approx(abs(s11 * 0.5 - 0.2), rel=1e-12)
    assert k == pytest.approx((1 - 0.25 - 0.25 + delta ** 2) / 0.4, rel=1e-12)


def test_factors_take_the_conjugate():
    # Without the conjugate the second case above reads 0.900, under 1.
    mu, _, _ = stability.factors(0.5j, 0.1 + 0j, 2 + 0j, 0.5 + 0j)
    assert mu == pytest.approx(1.27528, rel=1e-5)


# JUDGE
def through(mu):
    """A matched through whose mu is exactly the one asked for."""
    gain = complex(1 / math.sqrt(mu))
    return 0j, gain, gain, 0j


def rows(values):
    return [(frequency, *through(mu)) for frequency, mu in zip(FREQUENCIES, values)]


@pytest.mark.parametrize("least, under", [(0.999, True), (1.0, True), (1.001, False), (1.0001, False)])
@pytest.mark.parametrize("where", [0, 75, stability.COUNT - 1])
def test_judge_either_side_of_1(least, under, where):
    values = [2.0] * stability.COUNT
    values[where] = least
    verdict = stability.judge(rows(values))
    assert verdict.problems == []
    assert verdict.least[0] == pytest.approx(least, rel=1e-12)
    assert verdict.least[1] == FREQUENCIES[where]
    assert verdict.under is under


@pytest.mark.parametrize("rising", [True, False])
def test_judge_takes_the_least_in_both_orders(rising):
    values = [1.5 + 0.01 * step for step in range(stability.COUNT)]
    values[100] = 1.4
    if not rising:
        values.reverse()
    verdict = stability.judge(rows(values))
    least = min(range(stability.COUNT), key=values.__getitem__)
    assert least == (100 if rising else stability.COUNT - 101)
    assert verdict.least[:2] == (pytest.approx(1.4), FREQUENCIES[least])
    edge = 0 if rising else stability.COUNT - 1
    values[least] = 2.0
    verdict = stability.judge(rows(values))
    assert verdict.least[:2] == (pytest.approx(1.5), FREQUENCIES[edge])


def test_judge_refuses_no_rows_and_a_mu_that_is_not_finite():
    assert stability.judge([]).problems == ["no S-parameters"]
    table = rows([2.0] * stability.COUNT)
    table[40] = (FREQUENCIES[40], 0j, 0j, 0j, 0j)
    assert any("not a finite number" in problem for problem in stability.judge(table).problems)


def test_judge_fails_when_k_and_delta_disagree_with_mu(monkeypatch):
    factors = stability.factors
    monkeypatch.setattr(stability, "factors", lambda *parameters: (factors(*parameters)[0], 0.5, 0.1))
    verdict = stability.judge(rows([2.0] * stability.COUNT))
    assert len(verdict.problems) == stability.COUNT and "disagree" in verdict.problems[0], verdict.problems[:2]


# DATA FILES
def data_text(table):
    lines = [" " + "  ".join(f"{name:<16}" for name in stability.COLUMNS)]
    for frequency, *parameters in table:
        numbers = [frequency] + [part for value in parameters for part in (value.real, value.imag)]
        lines.append(" " + "  ".join(f"{number: .10e}" for number in numbers))
    return "\n".join(lines) + "\n"


CLEAN = data_text(rows([2.0] * stability.COUNT))


def test_data_reads_back(tmp_path):
    path = tmp_path / stability.DATA
    path.write_text(CLEAN)
    table, problems = stability.read_data(path)
    assert problems == []
    assert [row[0] for row in table] == pytest.approx(FREQUENCIES, rel=1e-10)
    assert table[0][3] == pytest.approx(1 / ROOT2, rel=1e-10)


def garble(line, index, word):
    lines = CLEAN.splitlines()
    words = lines[line].split()
    words[index] = word
    lines[line] = "  ".join(words)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, says", [
    (garble(30, 3, "7.0710678O19e-01"), "not numbers"),
    (garble(30, 3, "nan"), "not finite"),
    (garble(151, 2, "-inf"), "not finite"),
    (garble(30, 4, ""), "has 8 numbers"),
    (CLEAN.replace(CLEAN.splitlines()[-1] + "\n", ""), "has 150 frequencies"),
    (CLEAN.replace(" s22 ", " s33 ", 1), "does not start with the columns"),
    (CLEAN.splitlines()[0] + "\n", "has 0 frequencies"),
    ("", "does not start with the columns"),
    (garble(1, 0, "1.0e+06"), "runs from"),
    (garble(151, 0, "9.0e+09"), "runs from"),
    (garble(20, 0, "1.0e+06"), "out of order"),
    (garble(21, 0, CLEAN.splitlines()[20].split()[0]), "out of order"),
])
def test_data_fails_when_garbled(tmp_path, text, says):
    path = tmp_path / stability.DATA
    path.write_text(text)
    table, problems = stability.read_data(path)
    assert table == [] and len(problems) == 1 and says in problems[0], problems


def test_data_fails_when_missing(tmp_path):
    table, problems = stability.read_data(tmp_path / stability.DATA)
    assert table == [] and problems == [f"no data file {stability.DATA}"]


# THE DECK ON STAND-INS
def test_deck_gives_the_pad_by_hand_at_1_ghz(tmp_path):
    # Cb is set to resonate with Lg at 1 GHz and the loads are made negligible, so port 1
    # sees the pad behind the real series resistance of Cb and Lg alone.
    point = typical()
    lg = LG
    cb = 1 / ((2 * math.pi * 1e9) ** 2 * lg)
    point = replace(point, params=point.params | {"cb": cb, "cload": 1e-21})
    table = deck_rows(tmp_path, point, PAD)
    frequency, *found = table[100]
    assert frequency == pytest.approx(1e9, rel=1e-12)

    centre = math.pi * (880e6 + 915e6)
    series = 1 / (centre * cb * 100) + centre * lg / 30
    arm = 50 * ROOT2
    into = series + arm * (arm + 100) / (2 * arm + 100)        # 50 ohm plus the series resistance
    out = arm + arm * (50 + series) / (arm + 50 + series)
    s11 = (into - 50) / (into + 50)
    s22 = (out - 100) / (out + 100)
    rfin = 2 / (50 + into) * (into - series)
    s21 = rfin * 100 / (arm + 100) * math.sqrt(50 / 100)
    assert into - series == pytest.approx(50, rel=1e-12)
    for value, hand in zip(found, (s11, s21, s21, s22)):
        assert abs(value - hand) < 1e-7, (found, (s11, s21, s21, s22))
    assert stability.factors(*found)[0] == pytest.approx(stability.factors(s11, s21, s21, s22)[0], rel=1e-6)


@pytest.mark.parametrize("name, inside", [("pad", PAD), ("pi", PI), ("active", ACTIVE)])
def test_deck_against_nodal_analysis_and_terminated_ports(tmp_path, name, inside):
    point = typical()
    with ThreadPoolExecutor(2) as pool:
        found, second = pool.map(lambda item: deck_rows(tmp_path / item[0], point, inside, *item[1]),
                                 [("open", ()), ("terminated", (TERMINATED, "terminated.dat"))])
    elements = network(point, inside)
    for row, other in zip(found, second):
        frequency, *parameters = row
        hand = terminated(elements, frequency)
        for value, by_hand, by_ports in zip(parameters, hand, other[1:]):
            assert abs(value - by_hand) < 1e-6, (frequency, parameters, hand)
            assert abs(value - by_ports) < 1e-6, (frequency, parameters, other)

    verdict = stability.judge(found)
    hand_least = min(stability.factors(*terminated(elements, frequency))[0] for frequency in FREQUENCIES)
    assert verdict.problems == []
    assert verdict.least[0] == pytest.approx(hand_least, rel=1e-5, abs=1e-6)
    assert verdict.under is (name == "active")


def test_active_stand_in_is_stable_without_its_feedback():
    elements = network(typical(), [element for element in ACTIVE if element[0] != "Cf"])
    assert min(stability.factors(*terminated(elements, frequency))[0] for frequency in FREQUENCIES) > 1


# THE RUNNER
def runner(tmp_path, elements):
    stand_in = tmp_path / "lna.spice"
    stand_in.write_text(subckt(elements))
    return subprocess.run([sys.executable, str(RUNNER), str(stand_in), "--out", str(tmp_path / "out")],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_runner_passes_a_passive_stand_in(tmp_path):
    result = runner(tmp_path, PI)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len([line for line in lines if "least mu" in line and " C: " in line]) == 9, result.stdout
    assert lines[-1].startswith("stability: pass, least mu 1.234"), result.stdout
    assert "stability: fail" not in result.stdout
    assert (tmp_path / "out" / "ss_125C" / stability.TABLE).is_file()


def test_runner_fails_the_planted_feedback(tmp_path):
    result = runner(tmp_path, ACTIVE)
    assert result.returncode == 1, result.stdout
    assert "stability: fail, least mu at or under 1 at tt -40 C" in result.stdout, result.stdout
    assert "stability: pass" not in result.stdout
    least = re.search(r"tt 27 C: least mu (\S+) at ", result.stdout)
    assert least and float(least[1]) < 0, result.stdout


def test_runner_fails_on_a_missing_schematic(tmp_path):
    missing = tmp_path / "lna.spice"
    result = subprocess.run([sys.executable, str(RUNNER), str(missing), "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1, result.stdout
    assert f"stability: fail, no file {missing}" in result.stdout, result.stdout
    assert not (tmp_path / "out").exists()


def test_runner_refuses_more_than_three_runs_at_once(tmp_path):
    result = subprocess.run([sys.executable, str(RUNNER), "--jobs", "4", "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and not (tmp_path / "out").exists()


def test_simulate_takes_a_clean_run(tmp_path):
    verdict = run_deck(tmp_path, typical(), PI)
    assert verdict.problems == [] and not verdict.under
    assert verdict.least[0] == pytest.approx(1.2343, rel=1e-3)


@pytest.mark.parametrize("change, says", [
    (("wrdata stability.dat", "* wrdata stability.dat"), "no data file"),
    (("wrdata stability.dat s11 s12 s21 s22", "wrdata stability.dat s11 s12 s21 s22\nlet late = nokit"),
     "ngspice error"),
    (("Vtest iref_test 0 0", "Vtest iref_test 0 {nokit}"), "ngspice exited"),
])
def test_simulate_fails_a_broken_run(tmp_path, change, says):
    text = stability.DECK.read_text()
    assert text.count(change[0]) == 1
    verdict = run_deck(tmp_path, typical(), PI, text.replace(*change))
    assert any(problem.startswith(says) for problem in verdict.problems), verdict.problems


def test_simulate_fails_a_time_out(tmp_path):
    verdict = run_deck(tmp_path, typical(), PI, timeout=0.01)
    assert verdict.problems == ["ngspice ran past 0.01 s"]


def test_runner_checks_its_files_and_corners(tmp_path):
    assert bench.missing([stability.DECK, tmp_path / "nokit.lib"]) == f"no file {tmp_path / 'nokit.lib'}"
    assert bench.missing([stability.DECK, stability.LIMITS]) is None
    chosen = bench.points()
    assert bench.wrong_corners(chosen) is None
    assert "has the corners ff, tt, not tt, ss, ff" in bench.wrong_corners([point for point in chosen if point.corner != "ss"])


# THE DECKS AND THE DESIGN POINT
def test_decks_hold_the_design_points_lg():
    lg = json.loads((ROOT / "schematic" / "lna.point.json").read_text())["point"]["lg"]
    for deck in (stability.DECK, TERMINATED):
        found = re.search(r"^\.param lg=(\S+)n cb=10p$", deck.read_text(), re.M)
        assert found and float(found[1]) * 1e-9 == pytest.approx(lg, rel=1e-12), deck


# THE LNA AT TT 27 C
def test_lna_against_terminated_ports(tmp_path):
    point = typical()

    def run(item):
        name, deck, data = item
        finished = bench.run_ngspice(tmp_path / name, bench.deck(point, SCHEMATIC, deck.read_text()), 120)
        assert finished is not None, f"{name} ran past 120 s"
        code, log = finished
        assert code == 0 and not bench.errors(log), log
        table, problems = stability.read_data(tmp_path / name / data)
        assert problems == [], problems
        return table

    with ThreadPoolExecutor(2) as pool:
        found, second = pool.map(run, [("open", stability.DECK, stability.DATA),
                                       ("terminated", TERMINATED, "terminated.dat")])
    for row, other in zip(found, second):
        for value, by_ports in zip(row[1:], other[1:]):
            assert abs(value - by_ports) < 1e-6, (row, other)
    verdict, check = stability.judge(found), stability.judge(second)
    assert verdict.problems == [] and check.problems == []
    assert verdict.least[0] == pytest.approx(check.least[0], abs=1e-7)
    assert verdict.least[1] == check.least[1]
    assert verdict.least[0] > 1


def test_the_second_deck_has_the_benchs_lg():
    assert re.search(r"\blg=([\d.]+)n\b", TERMINATED.read_text())[1] == f"{LG * 1e9:g}"
