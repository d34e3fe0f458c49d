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

sys.path.insert(0, str(ROOT / "benches"))
import p1db  # noqa: E402
import startup  # noqa: E402

TONE = 897.5e6
RS = 50.0
STAND_IN = ROOT / "tests" / "cases" / "p1db_tanh_lna.spice"
POINT = ROOT / "schematic" / "lna.point.json"


def emf(dbm):
    return math.sqrt(8 * RS * 1e-3 * 10 ** (dbm / 10))


def wave(dbm, gain, settle=24, window=16, steps=64, tone=TONE, extra=0, longer=0.0, later=0.0):
    """time, vd and vsrc as the deck writes them: a tone with a phase, DC and three harmonics at vd. The
    window can hold extra samples, or be longer or start later by a part of a period."""
    count = window * steps + 1 + extra
    times = (settle + later + np.arange(count) * (window + longer) / (window * steps)) / tone
    phase = 2 * np.pi * tone * times
    source = emf(dbm)
    output = gain * source
    vd = (0.02 + output * np.sin(phase + 0.7) + 0.2 * output * np.sin(2 * phase + 0.3)
          + 0.1 * output * np.sin(3 * phase - 1.1) + 0.05 * output * np.cos(5 * phase))
    return times, vd, source * np.sin(phase)


def write_wave(path, columns, header="time vd vsrc"):
    rows = [" " + header] + [" " + " ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def plant(folder, powers, compressions, gain=4.0, tone=TONE, **shape):
    """A run folder as the deck leaves it, with the compression at each power planted."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["dbm tone_hz end_s file"]
    for dbm, compression in zip(powers, compressions):
        name = f"p1db_{dbm:g}.txt"
        columns = wave(dbm, gain * 10 ** (-compression / 20), tone=tone, **shape)
        write_wave(folder / name, columns)
        lines.append(f"{dbm:g} {tone:.4E} {columns[0][-1]:.5E} {name}")
    (folder / p1db.SWEEP).write_text("\n".join(lines) + "\n")
    return folder


def post(folder, monkeypatch, capsys):
    """(exit status, printed figures, printed lines) of the post script on a run folder."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = p1db.main([])
    text = capsys.readouterr().out
    return code, startup.printed_figures(text), text


SHORT = [-40, -24, -22, -21, -20, -19, -18, -16, -14]


# FFT AND INTERPOLATION AGAINST HAND VALUES
@pytest.mark.parametrize("steps", [16, 64])
def test_fundamental_is_the_planted_tone(steps):
    times, vd, vsrc = wave(-20, 4.0, steps=steps)
    amplitude = p1db.fundamental(times, vd, TONE)
    assert abs(amplitude) == pytest.approx(4.0 * emf(-20), rel=1e-8)
    assert np.angle(amplitude) == pytest.approx(0.7 - np.pi / 2, abs=1e-6)
    assert abs(p1db.fundamental(times, vsrc, TONE)) == pytest.approx(emf(-20), rel=1e-8)


def test_compression_and_crossing_against_hand_values(tmp_path, monkeypatch, capsys):
    plant(tmp_path, [-40, -24, -21, -19], [0.0, 0.3, 0.7, 1.25])
    code, printed, text = post(tmp_path, monkeypatch, capsys)
    assert code == 0, text
    assert printed["compression_m24_db"] == [pytest.approx(0.3, abs=1e-6)]
    assert printed["compression_m19_db"] == [pytest.approx(1.25, abs=1e-6)]
    assert printed["compression_m40_db"] == [pytest.approx(0.0, abs=1e-9)]
    assert printed["ip1db_dbm"] == [pytest.approx(-21 + 2 * 0.3 / 0.55, abs=1e-4)], text


# With 0.8 dB at -21 dBm, 0.8 + 0.2 / 0.95 dB at -20 dBm crosses 0.95 dB above -21. With 1.2 dB at
# -19 dBm, 0.94 / 0.95 dB at -20 dBm crosses 0.05 dB above -20.
@pytest.mark.parametrize("crossing, at_row", [(-20.05, 0.8 + 0.2 / 0.95), (-19.95, 0.94 / 0.95)])
def test_crossing_either_side_of_the_row(tmp_path, monkeypatch, capsys, crossing, at_row):
    plant(tmp_path, [-40, -21, -20, -19], [0.0, 0.8, at_row, 1.2])
    code, printed, text = post(tmp_path, monkeypatch, capsys)
    assert code == 0, text
    assert printed["ip1db_dbm"] == [pytest.approx(crossing, abs=1e-4)], text
    assert (printed["ip1db_dbm"][0] >= -20) is (crossing > -20)


@pytest.mark.parametrize("compressions, crossing", [([0.0, 0.5, 1.5, 0.8, 2.0], -24 + 2 * 0.5 / 1.0),
                                                    ([0.0, 0.5, 0.8, 1.5, 0.9], -22 + 2 * 0.2 / 0.7)])
def test_first_crossing_is_taken(tmp_path, monkeypatch, capsys, compressions, crossing):
    plant(tmp_path, [-40, -24, -22, -20, -18], compressions)
    code, printed, text = post(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert printed["ip1db_dbm"] == [pytest.approx(crossing, abs=1e-4)], text


@pytest.mark.parametrize("first, passes", [(0.999, True), (1.001, False)])
def test_first_large_amplitude_either_side_of_1_db(tmp_path, monkeypatch, capsys, first, passes):
    plant(tmp_path, [-40, -24, -22], [0.0, first, 1.5])
    code, printed, text = post(tmp_path, monkeypatch, capsys)
    assert (code == 0) is passes, text
    expected = -24 + 2 * (1 - first) / (1.5 - first) if passes else -40
    assert printed["ip1db_dbm"] == [pytest.approx(expected, abs=1e-4)], text


def test_exactly_1_db_is_the_crossing():
    assert p1db.crossing([-40, -24, -22], [0.0, 1.0, 1.5]) == (-24, "")
    assert p1db.crossing([-40, -24, -22], [0.0, 0.5, 1.0]) == (-22, "")


# SWEEPS THAT DO NOT BRACKET 1 DB
def test_sweep_short_of_1_db_fails_and_gives_its_highest_power(tmp_path, monkeypatch, capsys):
    plant(tmp_path, [-40, -24, -20, -16], [0.0, 0.2, 0.5, 0.95])
    code, printed, text = post(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert printed["ip1db_dbm"] == [-16.0], text
    assert "p1db: fail, compression reaches only 0.950 dB at -16 dBm" in text


def test_sweep_past_1_db_at_once_fails_without_extrapolating(tmp_path, monkeypatch, capsys):
    plant(tmp_path, [-40, -18, -16, -14], [0.0, 1.3, 2.0, 3.0])
    code, printed, text = post(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert printed["ip1db_dbm"] == [-40.0], text
    assert "p1db: fail, compression is already 1.300 dB at -18 dBm" in text


# REFUSALS
@pytest.mark.parametrize("powers", [[-40, -20, -22, -18], [-20, -40, -22, -18], [-40, -22, -22, -18]])
def test_powers_out_of_order_fail(tmp_path, monkeypatch, capsys, powers):
    plant(tmp_path, powers, [0.0, 0.5, 0.9, 1.5])
    code, printed, text = post(tmp_path, monkeypatch, capsys)
    assert code != 0 and printed == {}, text
    assert "and the powers must rise" in text


def clean(tmp_path):
    return plant(tmp_path, [-40, -22, -20, -18], [0.0, 0.5, 0.9, 1.5])


def rewrite(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count, old
    path.write_text(text.replace(old, new, count))


def break_sample(folder, row, column, text):
    path = folder / "p1db_-20.txt"
    lines = path.read_text().splitlines()
    fields = lines[row].split()
    fields[column] = text
    lines[row] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


BREAKS = {
    "no sweep": (lambda folder: (folder / p1db.SWEEP).unlink(), "cannot read"),
    "no waveform": (lambda folder: (folder / "p1db_-20.txt").unlink(), "cannot read"),
    "garbled sample": (lambda folder: break_sample(folder, 40, 1, "1.2O45e-02"), "is not a number"),
    "garbled time": (lambda folder: break_sample(folder, 40, 0, "2.67e-08x"), "is not a number"),
    "nan sample": (lambda folder: break_sample(folder, 40, 1, "nan"), "not a finite number"),
    "infinite source": (lambda folder: break_sample(folder, 3, 2, "inf"), "not a finite number"),
    "short row": (lambda folder: break_sample(folder, 7, 2, ""), "2 columns"),
    "garbled power": (lambda folder: rewrite(folder / p1db.SWEEP, "-20 8", "-2O 8"), "is not a number"),
    "nan power": (lambda folder: rewrite(folder / p1db.SWEEP, "-20 8", "nan 8"), "not a finite number"),
    "garbled tone": (lambda folder: rewrite(folder / p1db.SWEEP, "8.9750E+08", "8.975OE+08"), "is not a number"),
    "garbled end": (lambda folder: rewrite(folder / p1db.SWEEP, "E-08 p1db_-20", "E-O8 p1db_-20"), "is not a number"),
    "no end": (lambda folder: rewrite(folder / p1db.SWEEP, "4.45682E-08 p1db_-20", "p1db_-20"), "3 columns"),
    "sweep header": (lambda folder: rewrite(folder / p1db.SWEEP, "dbm tone_hz end_s file", "dbm tone_hz file"),
                     "header"),
    "wave header": (lambda folder: rewrite(folder / "p1db_-20.txt", "time vd vsrc", "time v(outp)"), "header"),
    "empty sweep": (lambda folder: (folder / p1db.SWEEP).write_text("dbm tone_hz end_s file\n"), "lists 0"),
    "empty file": (lambda folder: (folder / "p1db_-20.txt").write_text(""), "header"),
}


@pytest.mark.parametrize("name", BREAKS)
def test_missing_or_garbled_input_fails(tmp_path, monkeypatch, capsys, name):
    folder = clean(tmp_path)
    change, says = BREAKS[name]
    change(folder)
    code, printed, text = post(folder, monkeypatch, capsys)
    assert code != 0 and printed == {}, text
    assert text.startswith("p1db: fail,") and says in text, text


def test_signoff_dir_unset_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert p1db.main([]) != 0
    assert capsys.readouterr().out == "p1db: fail, SIGNOFF_DIR is not set\n"


def test_reference_alone_fails(tmp_path, monkeypatch, capsys):
    plant(tmp_path, [-40], [0.0])
    code, printed, text = post(tmp_path, monkeypatch, capsys)
    assert code != 0 and printed == {} and "lists 1 amplitudes" in text, text


def test_silent_tone_fails(tmp_path, monkeypatch, capsys):
    plant(tmp_path, [-40, -22, -20], [0.0, 0.5, 1.5], gain=0.0)
    code, printed, text = post(tmp_path, monkeypatch, capsys)
    assert code != 0 and printed == {} and "no tone" in text, text


# WINDOW AND GRID, each limit from both sides
def one_wave(tmp_path, monkeypatch, capsys, **shape):
    """Exit status and text of a sweep whose -20 dBm waveform has its own shape."""
    plant(tmp_path, [-40, -22, -20, -18], [0.0, 0.5, 0.9, 1.5])
    columns = wave(-20, 4.0 * 10 ** (-0.9 / 20), **shape)
    write_wave(tmp_path / "p1db_-20.txt", columns)
    rewrite(tmp_path / p1db.SWEEP, f"{40 / TONE:.5E} p1db_-20", f"{columns[0][-1]:.10E} p1db_-20")
    return post(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("steps, passes", [(16, True), (15, False)])
def test_steps_per_period(tmp_path, monkeypatch, capsys, steps, passes):
    code, printed, text = one_wave(tmp_path, monkeypatch, capsys, steps=steps)
    assert (code == 0) is passes, text
    assert passes or "fewer than 16" in text


@pytest.mark.parametrize("extra, passes", [(0, True), (-1, False)])
def test_too_few_samples(tmp_path, monkeypatch, capsys, extra, passes):
    # one period of 16 steps is 17 samples, the least a waveform may hold
    code, printed, text = one_wave(tmp_path, monkeypatch, capsys, window=1, steps=16, extra=extra)
    assert (code == 0) is passes, text
    assert passes or "p1db_-20.txt: 16 samples, too few for a period" in text


LIMIT_CASES = [(0.0009, True), (-0.0009, True), (0.0011, False), (-0.0011, False)]


@pytest.mark.parametrize("longer, passes", LIMIT_CASES)
def test_window_of_whole_periods(tmp_path, monkeypatch, capsys, longer, passes):
    code, printed, text = one_wave(tmp_path, monkeypatch, capsys, longer=longer)
    assert (code == 0) is passes, text
    assert passes or f"the window holds {16 + longer:.6g} periods, not a whole number" in text


@pytest.mark.parametrize("later, passes", LIMIT_CASES)
def test_window_starts_on_a_whole_period(tmp_path, monkeypatch, capsys, later, passes):
    code, printed, text = one_wave(tmp_path, monkeypatch, capsys, later=later)
    assert (code == 0) is passes, text
    assert passes or f"the window starts {24 + later:.6g} periods after time 0, not a whole number" in text


def test_window_of_a_half_period_more_fails(tmp_path, monkeypatch, capsys):
    code, printed, text = one_wave(tmp_path, monkeypatch, capsys, extra=32)
    assert code != 0 and printed == {}, text
    assert "the window holds 16.5 periods, not a whole number" in text


@pytest.mark.parametrize("short, passes", [(0.0009, True), (0.0011, False), (10, False)])
def test_tran_that_stopped_early_fails(tmp_path, monkeypatch, capsys, short, passes):
    # linearize fills the window after a tran that stopped, so the sweep's end time is what tells
    plant(tmp_path, [-40, -22, -20, -18], [0.0, 0.5, 0.9, 1.5])
    end = 40 / TONE
    rewrite(tmp_path / p1db.SWEEP, f"{end:.5E} p1db_-20", f"{end - short / TONE:.10E} p1db_-20")
    code, printed, text = post(tmp_path, monkeypatch, capsys)
    assert (code == 0) is passes, text
    assert passes or "the tran at -20 dBm stopped at" in text


@pytest.mark.parametrize("shift, passes", [(0.0009, True), (-0.0009, True), (0.0011, False), (-0.0011, False)])
def test_uneven_grid_fails(tmp_path, monkeypatch, capsys, shift, passes):
    plant(tmp_path, [-40, -22, -20, -18], [0.0, 0.5, 0.9, 1.5])
    times, vd, vsrc = wave(-20, 4.0 * 10 ** (-0.9 / 20))
    times[100] += shift * (times[1] - times[0])
    write_wave(tmp_path / "p1db_-20.txt", (times, vd, vsrc))
    code, printed, text = post(tmp_path, monkeypatch, capsys)
    assert (code == 0) is passes, text
    assert passes or "uniform" in text, text


@pytest.mark.parametrize("error_db, passes", [(0.24, True), (-0.24, True), (0.26, False), (-0.26, False)])
def test_source_must_follow_the_power_list(tmp_path, monkeypatch, capsys, error_db, passes):
    plant(tmp_path, [-40, -22, -20, -18], [0.0, 0.5, 0.9, 1.5])
    times, vd, vsrc = wave(-20, 4.0 * 10 ** (-0.9 / 20))
    write_wave(tmp_path / "p1db_-20.txt", (times, vd * 10 ** (error_db / 20), vsrc * 10 ** (error_db / 20)))
    code, printed, text = post(tmp_path, monkeypatch, capsys)
    assert (code == 0) is passes, text
    assert passes or "the source at -20 dBm is" in text


# NAMES AND THE LONG FORM'S DECK
def test_figure_names():
    assert [p1db.figure_name(dbm) for dbm in (-40, -20, -20.5, 0, 3)] == [
        "compression_m40_db", "compression_m20_db", "compression_m20_5_db", "compression_0_db", "compression_3_db"]


def test_long_deck_replaces_the_list_and_the_window():
    text = p1db.deck_text(p1db.LONG_POWERS, settle=200, steps=128)
    assert re.search(r"^foreach dbm (.*)$", text, re.M)[1].split() == [str(dbm) for dbm in range(-40, -9)]
    assert "\nlet settle = 200\n" in text and "\nlet steps = 128\n" in text and "\nlet window = 16\n" in text
    assert p1db.powers_option("-40:-10:1") == [float(dbm) for dbm in range(-40, -9)]


def test_long_deck_needs_each_line_once(tmp_path, monkeypatch):
    deck = tmp_path / "p1db.sp"
    deck.write_text(p1db.DECK.read_text().replace("foreach dbm", "foreach power"))
    monkeypatch.setattr(p1db, "DECK", deck)
    with pytest.raises(p1db.P1dbError, match="0 lines like 'foreach dbm"):
        p1db.deck_text([-40, -20])


def test_deck_carries_the_design_points_lg():
    assert deck_lg() == pytest.approx(json.loads(POINT.read_text())["point"]["lg"], rel=1e-9)


def test_short_sweep_brackets_the_row():
    powers = re.search(r"^foreach dbm (.*)$", p1db.DECK.read_text(), re.M)[1].split()
    assert [float(dbm) for dbm in powers] == SHORT


# THE DECK ON A TANH STAND-IN
def deck_lg():
    return float(re.search(r"^\.param lg=(\S+)n cb=", p1db.DECK.read_text(), re.M)[1]) * 1e-9


def tanh_compression(dbm, reference=-40, lg=None):
    """The stand-in's compression against the reference power, by quadrature of tanh over one period."""
    omega = 2 * math.pi * TONE
    lg, cb = lg or deck_lg(), 10e-12
    series = RS + 1 / (omega * cb * 100) + omega * lg / 30 + 50 + 1j * (omega * lg - 1 / (omega * cb))
    at_rfin = 50 / abs(series)
    angle = 2 * np.pi * np.arange(4096) / 4096

    def gain(power):
        swing = 35 * at_rfin * emf(power)
        return 2 * np.mean(np.tanh(swing * np.sin(angle)) * np.sin(angle)) / swing

    return 20 * math.log10(gain(reference) / gain(dbm))


def tanh_ip1db(lg=None):
    low, high = -30.0, -10.0
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if tanh_compression(middle, lg=lg) < 1 else (low, middle)
    return low


def test_hand_values_of_the_stand_in():
    # 50 ohm of rfin behind the port's 104.1 + j100.0 ohm pass 0.3464 of the EMF at 20.877 nH
    assert tanh_compression(-20, lg=20.877e-9) == pytest.approx(1.1284, abs=1e-4)
    assert tanh_ip1db(lg=20.877e-9) == pytest.approx(-20.5745, abs=1e-4)


def test_deck_on_the_stand_in_against_the_hand_crossing(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    point = next(point for point in startup.points() if point.corner == "tt" and point.temp == 27)
    folder = tmp_path / "run"
    finished = startup.run_ngspice(folder, startup.deck(point, STAND_IN, p1db.DECK.read_text()), timeout=120)
    assert finished is not None
    code, log = finished
    assert code == 0 and not startup.errors(log), log

    result = subprocess.run([sys.executable, "benches/p1db.py"], cwd=ROOT, capture_output=True, text=True,
                            timeout=60, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    assert result.returncode == 0, result.stdout + result.stderr
    printed = startup.printed_figures(result.stdout)
    assert set(printed) == {"ip1db_dbm", *(p1db.figure_name(dbm) for dbm in SHORT)}, result.stdout
    # The deck's T/32 steps read the input network slightly low, which takes about 0.4 % off each compression.
    for dbm in SHORT:
        assert printed[p1db.figure_name(dbm)] == [pytest.approx(tanh_compression(dbm), rel=0.01, abs=0.002)], dbm
    assert printed["ip1db_dbm"] == [pytest.approx(tanh_ip1db(), abs=0.1)], result.stdout

    # The source column is the EMF itself, not the port, whose swing depends on the block's input.
    for dbm, tone, _, path in p1db.read_sweep(folder):
        times, _, vsrc = p1db.read_wave(path)
        assert abs(p1db.fundamental(times, vsrc, tone)) == pytest.approx(emf(dbm), rel=0.01), dbm


# RUNNER
def runner(*arguments):
    return subprocess.run([sys.executable, "benches/p1db.py", *arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)


def test_long_form_on_the_stand_in(tmp_path):
    result = runner("--long", "tt", "27", "--schematic", str(STAND_IN), "--out", str(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    printed = startup.printed_figures(result.stdout)
    assert set(printed) == {"ip1db_dbm", *(p1db.figure_name(dbm) for dbm in p1db.LONG_POWERS)}, result.stdout
    assert printed["compression_m30_db"] == [pytest.approx(tanh_compression(-30), rel=0.01, abs=0.002)]
    assert printed["ip1db_dbm"] == [pytest.approx(tanh_ip1db(), abs=0.1)], result.stdout
    assert (tmp_path / "long_tt_27C" / "p1db_-10.txt").is_file()


def test_runner_fails_on_a_missing_schematic(tmp_path):
    missing = tmp_path / "lna.spice"
    result = runner("--short", "tt", "27", "--schematic", str(missing), "--out", str(tmp_path / "out"))
    assert result.returncode != 0
    assert result.stdout == f"p1db: fail, no file {missing}\n"
    assert not (tmp_path / "out").exists()


def test_runner_fails_on_a_point_not_in_the_table(tmp_path):
    result = runner("--long", "sf", "27", "--schematic", str(STAND_IN), "--out", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == "p1db: fail, no point sf 27 C in lna.limits.toml\n"
