import cmath
import itertools
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import startup  # noqa: E402

SCHEMATIC = ROOT / "schematic" / "lna.spice"
OP = ROOT / "benches" / "op.sp"
TEMPCO = ROOT / "benches" / "tempco.sp"
RF = ROOT / "benches" / "rf.sp"
RUNNER = ROOT / "benches" / "startup.py"
LIMIT = 5.0     # %, DR19's settling bar for each current


def typical(temp):
    return next(point for point in startup.points() if point.corner == "tt" and point.temp == temp)


def run(folder, deck, point):
    """The printed figures of a bench run as signoff runs it, on the LNA schematic at one point."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    finished = startup.run_ngspice(folder, startup.deck(point, SCHEMATIC, deck.read_text()), timeout=300)
    assert finished is not None, f"{deck.name} ran past 300 s in {folder}"
    code, log = finished
    assert code == 0 and not startup.errors(log), f"ngspice failed ({code}):\n{log}"
    return startup.printed_figures(log)


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """op at -40, 27 and 125 C and tempco at 27 C, tt, two runs at a time."""
    folder = tmp_path_factory.mktemp("lna")
    jobs = {temp: (OP, typical(temp)) for temp in startup.TEMPS} | {"tempco": (TEMPCO, typical(27)),
                                                                    "rf": (RF, typical(27))}
    with ThreadPoolExecutor(2) as pool:
        runs = pool.map(lambda item: run(folder / str(item[0]), *item[1]), jobs.items())
        return dict(zip(jobs, runs))


# OP AND TEMPCO
def test_op_prints_each_figure_once(benches):
    printed = benches[27]
    assert set(printed) == {"idd_ma", "iref_ua"}, printed
    for values in printed.values():
        assert len(values) == 1 and math.isfinite(values[0]) and values[0] > 0, printed


def test_tempco_against_three_op_runs(benches):
    currents = {temp: benches[temp]["iref_ua"][0] for temp in startup.TEMPS}
    assert currents[-40] != pytest.approx(currents[27], rel=1e-4), currents
    assert currents[125] != pytest.approx(currents[27], rel=1e-4), currents
    separate = 100 * (max(currents.values()) - min(currents.values())) / currents[27]
    assert set(benches["tempco"]) == {"bias_change_pct"}, benches["tempco"]
    assert benches["tempco"]["bias_change_pct"] == [pytest.approx(separate, rel=0.005)], currents


# RF AT TT 27 C
def test_rfin_swings_as_the_input_network_says(benches):
    """DR4: v(rfin)/v(rfport) is (Zin - Zboard)/Zin, with Zin anywhere that the printed S11 allows."""
    p = typical(27).params
    scale = {"n": 1e-9, "p": 1e-12}
    parts = {name: float(value) * scale[unit] for name, value, unit in re.findall(r"\b(lg|cb)=([\d.]+)([np])\b",
                                                                                 RF.read_text())}
    lg, cb = parts["lg"], parts["cb"]
    omega = math.pi * (p["f_lo"] + p["f_hi"])
    board = 1 / (omega * cb * p["q_cb"]) + omega * lg / p["q_lg"] + 1j * (omega * lg - 1 / (omega * cb))
    printed = benches["rf"]
    reflection = 10 ** (printed["s11_max_db"][0] / 20)
    ratios = []
    for radius in (0, reflection / 2, reflection):
        for step in range(72):
            gamma = radius * cmath.exp(2j * math.pi * step / 72)
            inside = p["rs"] * (1 + gamma) / (1 - gamma)
            ratios.append(abs((inside - board) / inside))
    assert max(ratios) / min(ratios) < 1.6, (reflection, min(ratios), max(ratios))
    assert min(ratios) * 0.999 <= printed["vin_ratio"][0] <= max(ratios) * 1.001, (min(ratios), max(ratios), printed)


# STARTUP JUDGE
def log(ratios, stated=None):
    """A log as startup.sp prints it, from each ramp's three ratios."""
    lines = ["Circuit: lna reference start-up from a vdd ramp"]
    for ramp, values in ratios.items():
        worst = 100 * max(abs(value - 1) for value in values)
        lines.append(f"startup_{ramp}_pct = {(stated or {}).get(ramp, worst):.10e}")
        lines += [f"{current}_{ramp}_ratio = {value:.10e}" for current, value in zip(startup.CURRENTS, values)]
    return "\n".join(lines) + "\n"


CLEAN = (1.0, 1.0, 1.0)


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
@pytest.mark.parametrize("ramp", startup.RAMPS)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, over", [(0.998, False), (1.002, True)])
def test_judge_takes_the_worst_current_either_side_of_the_limit(order, ramp, sign, share, over):
    departures = [-1.5, 2.5, sign * share * LIMIT]
    values = tuple(1 + departures[index] / 100 for index in order)
    ratios = {name: values if name == ramp else CLEAN for name in startup.RAMPS}
    verdict = startup.judge(startup.printed_figures(log(ratios)))

    assert verdict.problems == []
    current, percent = verdict.worst[ramp]
    assert current == startup.CURRENTS[order.index(2)]
    assert percent == pytest.approx(share * LIMIT, rel=1e-9)
    assert verdict.over is over


def test_judge_refuses_a_stated_worst_that_is_not_the_worst():
    ratios = {"1us": (1.0, 0.97, 1.02), "1ms": CLEAN}
    verdict = startup.judge(startup.printed_figures(log(ratios, stated={"1us": 2.0})))
    assert verdict.worst["1us"] == ("ctat", pytest.approx(3.0))
    assert any("startup_1us_pct" in problem for problem in verdict.problems), verdict.problems


@pytest.mark.parametrize("change", [
    ("ctat_1ms_ratio = 1.0000000000e+00", "ctat_1ms_ratio = 1.00000O0000e+00"),
    ("startup_1us_pct = 0.0000000000e+00", "startup_1us_pct = 0.00000O0000e+00"),
    ("ctat_1ms_ratio = 1.0000000000e+00", "ctat_1ms_ratio = nan"),
    ("ctat_1ms_ratio = 1.0000000000e+00\n", ""),
    ("startup_1us_pct = 0.0000000000e+00\n", ""),
    ("sum_1us_ratio = 1.0000000000e+00", "sum_1us_ratio = 1.0000000000e+00\nsum_1us_ratio = 1.0000000000e+00"),
])
def test_judge_fails_a_garbled_or_missing_figure(change):
    text = log({ramp: CLEAN for ramp in startup.RAMPS})
    assert text.count(change[0]) == 1
    verdict = startup.judge(startup.printed_figures(text.replace(*change)))
    assert verdict.problems, verdict


# A stand-in for the LNA whose sources give op their dc values and tran the ratios planted at 11 us
# and at 1.01 ms, so the deck's own arithmetic runs in a second.
STAND_IN = """.subckt lna rfin outp outn vdd vss iref_test
Vs4 s4 vss dc 0.1 pwl(0 0.1 1u {{0.1*{ptat[0]}}} 20u {{0.1*{ptat[0]}}} 21u {{0.1*{ptat[1]}}})
Vx x vss dc 0.7 pwl(0 0.7 1u {{0.7*{ctat[0]}}} 20u {{0.7*{ctat[0]}}} 21u {{0.7*{ctat[1]}}})
Isum vdd iref_test dc 18u pwl(0 18u 1u {{18u*{sum[0]}}} 20u {{18u*{sum[0]}}} 21u {{18u*{sum[1]}}})
Rrfin rfin vss 1k
Routp outp vss 1k
Routn outn vss 1k
.ends lna
"""


@pytest.mark.parametrize("current", startup.CURRENTS)
@pytest.mark.parametrize("ramp", startup.RAMPS)
def test_startup_deck_takes_the_worst_ratio(tmp_path, current, ramp):
    planted = {name: [1.0, 1.0] for name in startup.CURRENTS}
    index = startup.RAMPS.index(ramp)
    others = [name for name in startup.CURRENTS if name != current]
    planted[current][index] = 0.94
    planted[others[0]][index] = 1.03
    planted[others[1]][1 - index] = 1.02
    stand_in = tmp_path / "lna.spice"
    stand_in.write_text(STAND_IN.format(**planted))
    finished = startup.run_ngspice(tmp_path / "run", startup.deck(typical(27), stand_in, startup.DECK.read_text()),
                                   timeout=60)
    assert finished is not None
    code, text = finished
    assert code == 0 and not startup.errors(text), text

    printed = startup.printed_figures(text)
    assert set(printed) == set(startup.figure_names()), text
    for name in startup.CURRENTS:
        for step, value in zip(startup.RAMPS, planted[name]):
            assert printed[f"{name}_{step}_ratio"] == [pytest.approx(value, rel=1e-6)], text
    assert printed[f"startup_{ramp}_pct"] == [pytest.approx(6.0, rel=1e-6)], text
    assert printed[f"startup_{startup.RAMPS[1 - index]}_pct"] == [pytest.approx(2.0, rel=1e-6)], text
    verdict = startup.judge(printed)
    assert verdict.problems == [] and verdict.over
    assert verdict.worst[ramp] == (current, pytest.approx(6.0, rel=1e-6))


def test_runner_drops_only_rfmode_1():
    lines = ["XM1_1 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1",
             "XM2_1 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode = 1",
             "XMa outn ga sa vss sg13_hv_nmos w=80u l=0.45u ng=16",
             "XMb outp gb sb vss sg13_hv_nmos w=80u l=0.45u ng=16 rfmode=10"]
    static, dropped = startup.quasi_static("\n".join(lines) + "\n")
    assert dropped == 2
    assert static.split("\n")[:4] == [lines[0].removesuffix(" rfmode=1"), lines[1].removesuffix(" rfmode = 1"),
                                       lines[2], lines[3]]


def test_runner_pairs_each_corner_with_its_passives():
    chosen = {(point.corner, point.temp): (point.process, point.res, point.cap) for point in startup.points()}
    assert chosen == {(corner, temp): (corner, passive, passive)
                      for corner, passive in (("tt", "typ"), ("ss", "wcs"), ("ff", "bcs")) for temp in startup.TEMPS}


def test_runner_fails_on_a_missing_schematic(tmp_path):
    missing = tmp_path / "lna.spice"
    result = subprocess.run([sys.executable, str(RUNNER), str(missing), "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0, result.stdout
    assert f"startup: fail, no file {missing}" in result.stdout, result.stdout
    assert not (tmp_path / "out").exists()
