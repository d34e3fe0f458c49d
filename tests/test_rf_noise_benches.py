import cmath
import json
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from mna import Circuit

sys.path.insert(0, str(ROOT / "benches"))
import startup  # noqa: E402

from zebwire.sizing import noise  # noqa: E402

RF = ROOT / "benches" / "rf.sp"
NOISE = ROOT / "benches" / "noise.sp"
P1DB = ROOT / "benches" / "p1db.sp"
POST = ROOT / "benches" / "noise.py"
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def typical():
    return next(point for point in startup.points() if point.corner == "tt" and point.temp == 27)


def deck_parameters(deck):
    """The deck's own .param values, then the corner's, as ngspice keeps the last of each name."""
    values = {}
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                values[name] = value
    values = {name: float(value.replace("p", "e-12").replace("n", "e-9")) for name, value in values.items()
              if name != "forward"}
    return values | {name: float(value) for name, value in typical().params.items()} | {"vdd": typical().vdd}


def run(folder, deck, stand_in, timeout=120):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    schematic = folder / "lna.spice"
    schematic.parent.mkdir(parents=True, exist_ok=True)
    schematic.write_text(stand_in)
    finished = startup.run_ngspice(folder / "run", startup.deck(typical(), schematic, deck.read_text()), timeout)
    assert finished is not None, f"{deck.name} ran past {timeout} s"
    return finished


def figures(log):
    printed = startup.printed_figures(log)
    for name, values in printed.items():
        assert len(values) == 1, f"{name} printed {len(values)} times"
    return {name: values[0] for name, values in printed.items()}


def band(p):
    return np.linspace(p["f_lo"], p["f_hi"], 15)


def board(circuit, p, forward):
    """The bench's source port, DC block, Lg, loads and output port, as rf.sp draws them."""
    centre = (p["f_lo"] + p["f_hi"]) / 2
    circuit.add("V", "src", "0", 1.0 if forward else 0.0)
    circuit.add("R", "src", "rfport", p["rs"])
    circuit.add("C", "rfport", "cb1", p["cb"])
    circuit.add("R", "cb1", "lg1", 1 / (2 * math.pi * centre * p["cb"] * p["q_cb"]))
    circuit.add("L", "lg1", "lg2", p["lg"])
    circuit.add("R", "lg2", "rfin", 2 * math.pi * centre * p["lg"] / p["q_lg"])
    circuit.add("C", "outp", "0", p["cload"])
    circuit.add("C", "outn", "0", p["cload"])
    circuit.add("V", "port2", "outn", 0.0 if forward else 1.0)
    circuit.add("R", "port2", "p2", 1e15 if forward else 2 * p["rs"])
    circuit.add("C", "p2", "outp", 1.0)
    return circuit


# RF STAND-IN: a tuned transconductor with unequal outputs and a small reverse path
RF_STAND_IN = """.subckt lna rfin outp outn vdd vss iref_test
Cin rfin x {cin}
Rin x vss 45
Rdc rfin vss 1G
G1 vss t rfin vss 20m
Rt t vss 500
Lt t vss 10n
Ct t vss {ct}
G2 vss outp t vss 2m
Rp outp vss 500
Cp outp vss {cp}
G3 outn vss t vss {g3}
Rn outn vss 500
Cn outn vss {cn}
Gr vss rfin outp outn 20u
Rv vdd vss 10k
Ri iref_test vss 10k
.ends lna
"""


def rf_stand_in_circuit(values, p, forward):
    circuit = board(Circuit(), p, forward)
    for element in (("C", "rfin", "x", values["cin"]), ("R", "x", "0", 45), ("R", "rfin", "0", 1e9),
                    ("G", "0", "t", "rfin", "0", 20e-3),
                    ("R", "t", "0", 500), ("L", "t", "0", 10e-9), ("C", "t", "0", values["ct"]),
                    ("G", "0", "outp", "t", "0", 2e-3), ("R", "outp", "0", 500), ("C", "outp", "0", values["cp"]),
                    ("G", "outn", "0", "t", "0", values["g3"]), ("R", "outn", "0", 500),
                    ("C", "outn", "0", values["cn"]), ("G", "0", "rfin", "outp", "outn", 20e-6)):
        circuit.add(*element)
    return circuit


def rf_by_hand(values, p):
    """Every figure of rf.sp from nodal analysis of the same circuit."""
    gains, s11, s12 = [], [], []
    for frequency in band(p):
        v = rf_stand_in_circuit(values, p, True).solve(frequency)
        gains.append(20 * math.log10(abs((v["outp"] - v["outn"]) / v["rfport"])))
        s11.append(20 * math.log10(abs(2 * v["rfport"] / v["src"] - 1)))
        r = rf_stand_in_circuit(values, p, False).solve(frequency)
        s12.append(20 * math.log10(abs(2 * math.sqrt(2) * r["rfport"] / (r["port2"] - r["outn"]))))
    v = rf_stand_in_circuit(values, p, True).solve(band(p)[7])
    balance = v["outp"] / v["outn"]
    return {
        "gain_min_db": min(gains), "ripple_db": max(gains) - min(gains), "s11_max_db": max(s11),
        "s12_max_db": max(s12), "imbalance_db": abs(20 * math.log10(abs(balance))),
        "phase_error_deg": 180 - abs(math.degrees(cmath.phase(balance))),
        "vin_ratio": abs(v["rfin"] / v["rfport"]), "centre_mhz": band(p)[7] / 1e6,
        "spiral_r_dc": 0,    # the model's own setting, the spirals' band R
        "worst_gain": int(np.argmin(gains)), "worst_s11": int(np.argmax(s11)),
    }


def resonating(frequency, inductance):
    return 1 / ((2 * math.pi * frequency) ** 2 * inductance)


# Cin of 1.962 and 1.592 pF tunes the input loop, Lg with the DC block and Cin, to 860 and 940 MHz.
RF_CASES = {
    # tank and input tuned under the band: least gain and worst match at its top, outn the larger
    "low": {"ct": resonating(860e6, 10e-9), "cin": 1.962e-12, "g3": 2.5e-3, "cp": 0.3e-12, "cn": 1e-15},
    # tuned over the band: least gain and worst match at its bottom, outp the larger, the phase the other way
    "high": {"ct": resonating(940e6, 10e-9), "cin": 1.592e-12, "g3": 1.6e-3, "cp": 1e-15, "cn": 0.3e-12},
}


@pytest.fixture(scope="module", params=sorted(RF_CASES))
def rf_case(request, tmp_path_factory):
    values = RF_CASES[request.param]
    code, log = run(tmp_path_factory.mktemp("rf"), RF, RF_STAND_IN.format(**values))
    assert code == 0 and not startup.errors(log), log
    return request.param, figures(log), rf_by_hand(values, deck_parameters(RF))


def test_rf_prints_its_figures_once(rf_case):
    _, printed, _ = rf_case
    assert set(printed) == {"gain_min_db", "ripple_db", "s11_max_db", "s12_max_db", "imbalance_db",
                            "phase_error_deg", "vin_ratio", "centre_mhz", "spiral_r_dc"}


def test_rf_figures_against_nodal_analysis(rf_case):
    _, printed, hand = rf_case
    for name, value in printed.items():
        assert value == pytest.approx(hand[name], rel=1e-5, abs=1e-4), name


def test_rf_cases_put_the_worst_at_either_end_of_the_band():
    p = deck_parameters(RF)
    low, high = rf_by_hand(RF_CASES["low"], p), rf_by_hand(RF_CASES["high"], p)
    assert (low["worst_gain"], high["worst_gain"]) == (14, 0)
    assert (low["worst_s11"], high["worst_s11"]) == (14, 0)
    assert low["phase_error_deg"] > 1 and high["phase_error_deg"] > 1 and low["imbalance_db"] > 1


def test_rf_centre_point_is_the_band_centre(rf_case):
    _, printed, _ = rf_case
    assert printed["centre_mhz"] == pytest.approx(897.5, abs=1e-9)


def test_rf_deck_fails_on_a_garbled_block(tmp_path):
    garbled = RF_STAND_IN.format(**RF_CASES["low"]).replace("G1 vss t rfin vss 20m", "G1 vss t rfin")
    code, log = run(tmp_path, RF, garbled)
    assert code != 0 or startup.errors(log), log


def test_rf_deck_fails_without_the_block(tmp_path):
    code, log = run(tmp_path, RF, "* no lna here\n")
    assert code != 0 or startup.errors(log), log
    assert "gain_min_db" not in startup.printed_figures(log)


# LG OF THE BENCHES
@pytest.mark.parametrize("deck", [RF, NOISE, P1DB])
def test_each_deck_has_the_chosen_points_lg(deck):
    chosen = json.loads((ROOT / "schematic" / "lna.point.json").read_text())["point"]["lg"]
    assert deck_parameters(deck)["lg"] == pytest.approx(chosen, rel=1e-4)


@pytest.mark.parametrize("deck", [RF, NOISE, P1DB])
def test_each_deck_takes_its_port_at_rfport(deck):
    """DR4 and DR16: the source resistor ends at rfport, and the DC block starts there."""
    lines = [line.split() for line in deck.read_text().splitlines()]
    assert ["Rs", "src", "rfport", "{rs}", "noisy=0"] in lines
    assert ["Cb", "rfport", "cb1", "{cb}"] in lines
    assert any(line[:3] == ["Rlg", "lg2", "rfin"] for line in lines)
    assert ["Xdut", "rfin", "outp", "outn", "vdd", "0", "iref_test", "lna"] in lines


# NOISE STAND-IN: a noisy shunt resistor behind an optional series capacitor, sensed by noiseless gain
NOISE_STAND_IN = """.subckt lna rfin outp outn vdd vss iref_test
Rdc rfin vss 1G noisy=0
Cx rfin m {cx}
Rn m vss {rn}
E1 outp vss m vss 5
E2 outn vss m vss -5
Rv vdd vss 10k
Ri iref_test vss 10k
.ends lna
"""


def noise_by_hand(values, p, temp):
    """F over the band: every resistor of the loop at the circuit's temperature, the source at t0."""
    centre = (p["f_lo"] + p["f_hi"]) / 2
    hot = temp + KELVIN
    rcb = 1 / (2 * math.pi * centre * p["cb"] * p["q_cb"])
    rlg = 2 * math.pi * centre * p["lg"] / p["q_lg"]
    rows = []
    for frequency in band(p):
        omega = 2 * math.pi * frequency
        loop = p["rs"] + rcb + rlg + 1j * (omega * p["lg"] - 1 / (omega * p["cb"]) - 1 / (omega * values["cx"]))
        shares = {"rcb": hot * rcb / (p["t0"] * p["rs"]), "rlg": hot * rlg / (p["t0"] * p["rs"]),
                  "rn": hot * abs(loop) ** 2 / (p["t0"] * p["rs"] * values["rn"])}
        rows.append((frequency, 1 + sum(shares.values()), shares))
    return rows


NOISE_CASES = {
    "rising": {"cx": 1e-6, "rn": 1000.0},                       # loop reactance grows over the band
    "falling": {"cx": 1.4e-12, "rn": 1000.0},                   # series resonance above it, so it shrinks
}


@pytest.fixture(scope="module", params=sorted(NOISE_CASES))
def noise_case(request, tmp_path_factory):
    values = NOISE_CASES[request.param]
    folder = tmp_path_factory.mktemp("noise")
    code, log = run(folder, NOISE, NOISE_STAND_IN.format(**values))
    assert code == 0 and not startup.errors(log), log
    point = typical()
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "run"), SIGNOFF_T0=str(point.params["t0"]),
                       SIGNOFF_RS=str(point.params["rs"]))
    post = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)
    assert post.returncode == 0, post.stdout + post.stderr
    return request.param, figures(post.stdout), noise_by_hand(values, deck_parameters(NOISE), point.temp)


def test_noise_figure_against_the_hand_value(noise_case):
    name, printed, rows = noise_case
    frequency, factor, shares = max(rows, key=lambda row: row[1])
    assert printed["nf_max_db"] == pytest.approx(10 * math.log10(factor), abs=2e-4)
    assert printed["nf_min_db"] == pytest.approx(10 * math.log10(min(row[1] for row in rows)), abs=2e-4)
    assert printed["nf_worst_mhz"] == pytest.approx(frequency / 1e6, abs=1e-6)
    for device, share in shares.items():
        assert printed[f"share_{device}"] == pytest.approx(share, rel=1e-3), device


def test_noise_cases_put_the_worst_at_either_end_of_the_band():
    p = deck_parameters(NOISE)
    worst = {name: max(range(15), key=lambda k: noise_by_hand(values, p, 27)[k][1])
             for name, values in NOISE_CASES.items()}
    assert worst == {"rising": 14, "falling": 0}


def test_noise_source_is_referred_to_t0_not_to_the_circuit(noise_case):
    """At 27 C a source taken at the circuit's temperature would read F-1 lower by 290/300.15."""
    _, printed, rows = noise_case
    frequency, factor, _ = max(rows, key=lambda row: row[1])
    wrong = 1 + (factor - 1) * 290 / (27 + KELVIN)
    assert abs(printed["nf_max_db"] - 10 * math.log10(wrong)) > 20 * 2e-4


# NOISE POST SCRIPT ON WRITTEN FILES
def raw(names, rows):
    lines = ["Title: noise case", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


NAMES = ["frequency", "inoise_spectrum", "onoise_n.xdut.xm1_1.nsg13_hv_nmos", "onoise_n.xdut.xm1_1.nsg13_hv_nmos_idid",
         "onoise_n.xdut.xm1_2.nsg13_hv_nmos", "onoise_rlg", "onoise_rlg_thermal", "onoise_spectrum"]
SOURCE = 4 * BOLTZMANN * 290 * 50


def rows_for(factors, split=(0.5, 0.25, 0.25)):
    """Rows whose F is each of factors, the output noise split among M1's two fingers and Rlg."""
    rows = []
    for index, factor in enumerate(factors):
        inoise = math.sqrt((factor - 1) * SOURCE)
        onoise = 10 * inoise
        parts = [math.sqrt(share) * onoise for share in split]
        rows.append([880e6 + 2.5e6 * index, inoise, parts[0], parts[0], parts[1], parts[2], parts[2], onoise])
    return rows


@pytest.mark.parametrize("order", [(1.3, 1.6, 1.4), (1.6, 1.3, 1.4), (1.4, 1.3, 1.6)])
def test_noise_post_takes_the_worst_frequency_in_any_order(order):
    found = noise.figure(NAMES, rows_for(order), 290, 50)
    assert found["nf_max_db"] == pytest.approx(10 * math.log10(1.6), abs=1e-12)
    assert found["nf_min_db"] == pytest.approx(10 * math.log10(1.3), abs=1e-12)
    assert found["frequency"] == 880e6 + 2.5e6 * order.index(1.6)
    assert found["shares"] == {"xm1": pytest.approx(0.45), "rlg": pytest.approx(0.15)}


@pytest.mark.parametrize("excess, fails", [(0.0099, False), (0.0101, True), (-0.0099, False), (-0.0101, True)])
def test_noise_post_holds_the_generators_to_the_output_noise(excess, fails):
    rows = rows_for((1.4,))
    rows[0][-1] /= math.sqrt(1 + excess)
    if fails:
        with pytest.raises(noise.NoiseError, match="add up"):
            noise.figure(NAMES, rows, 290, 50)
    else:
        noise.figure(NAMES, rows, 290, 50)


def test_noise_post_reads_its_own_raw_file(tmp_path):
    (tmp_path / "noise.raw").write_text(raw(NAMES, rows_for((1.3, 1.5))))
    names, rows = noise.read_raw(tmp_path / "noise.raw")
    assert names == NAMES and len(rows) == 2
    assert noise.figure(names, rows, 290, 50)["nf_max_db"] == pytest.approx(10 * math.log10(1.5), abs=1e-9)


@pytest.mark.parametrize("case, message", [
    ("noise_garbled_number.raw", "cannot read a number"),
    ("noise_nan.raw", "not a finite number"),
    ("noise_short.raw", "values for"),
    ("noise_long.raw", "values for"),
    ("noise_no_values.raw", "no Values section"),
    ("noise_count_wrong.raw", "listed against a count"),
    ("noise_point_numbered_wrong.raw", "is numbered"),
])
def test_noise_post_refuses_a_garbled_raw_file(case, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_raw(CASES / case)


def test_noise_post_refuses_a_missing_vector():
    names = [name for name in NAMES if name != "onoise_spectrum"]
    rows = [row[:-1] for row in rows_for((1.4,))]
    with pytest.raises(noise.NoiseError, match="no vector onoise_spectrum"):
        noise.figure(names, rows, 290, 50)


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_T0": "290", "SIGNOFF_RS": "50"}, "no such file"),
    ({"SIGNOFF_RS": "50"}, "SIGNOFF_T0 is not set"),
    ({"SIGNOFF_T0": "29O", "SIGNOFF_RS": "50"}, "not a number"),
    ({"SIGNOFF_T0": "290", "SIGNOFF_RS": "-50"}, "must be positive"),
])
def test_noise_post_fails_without_its_inputs(tmp_path, environment, message):
    folder = tmp_path / "run"
    folder.mkdir()
    if message != "no such file":
        (folder / "noise.raw").write_text(raw(NAMES, rows_for((1.4,))))
    settings = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    settings |= environment | {"SIGNOFF_DIR": str(folder)}
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=settings, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 1 and message in result.stdout, result.stdout
    assert "nf_max_db" not in result.stdout


def test_noise_post_fails_without_its_folder():
    settings = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=settings, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 1 and "SIGNOFF_DIR is not set" in result.stdout
