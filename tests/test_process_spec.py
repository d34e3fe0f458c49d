from pathlib import Path

import pytest

from conftest import copy_kit
from zebwire import tech

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def kit():
    return tech.Tech()


def from_case(case):
    """A kit whose process specification reads as the text of case."""
    kit = tech.Tech()
    kit.process = tech.parse_process_spec((CASES / case).read_text(encoding="utf-8"), kit.path("process"))
    return kit


def test_values_match_a_hand_read_of_the_pdf(kit):
    assert kit.temperature_coefficient("TopMetal2") == pytest.approx(3800e-6)  # 2.13, TC1RSTM2 3800 ppm/K
    assert kit.temperature_coefficient("TopMetal1") == pytest.approx(3700e-6)  # 2.13, TC1RSTM1 3700 ppm/K
    assert kit.temperature_coefficient("Metal1") == pytest.approx(3400e-6)  # 2.13, TC1RSMET1 3400 ppm/K
    assert kit.temperature_coefficient("Metal5") == pytest.approx(3500e-6)  # 2.13, TC1RSMET5 3500 ppm/K
    assert kit.resistance_reference_temperature() == 300  # note A.af, T0 = 300K
    assert kit.substrate_resistivity() == 50  # 2.13, RSBLK 37.5 50 62.5


def test_case_lines_read_as_the_pdf(kit):
    values = {name: value for name, (value, page) in from_case("process_spec_rows.txt").process.items()}
    assert values == {name: value for name, (value, page) in kit.process.items()}


@pytest.fixture
def fake_kit(tmp_path):
    return copy_kit(tmp_path)


def test_missing_pdf_is_named(fake_kit):
    path = fake_kit / tech.FILES["process"]
    path.unlink()
    with pytest.raises(tech.KitError, match="kit file is missing") as error:
        tech.Tech(root=fake_kit).temperature_coefficient("TopMetal2")
    assert error.value.path == path
    assert str(path) in str(error.value)


def test_file_that_is_not_a_pdf_is_refused(fake_kit):
    path = fake_kit / tech.FILES["process"]
    path.write_text((CASES / "process_spec_rows.txt").read_text(encoding="utf-8"), encoding="utf-8")
    with pytest.raises(tech.KitError, match=r"pdftotext failed \(1\)") as error:
        tech.Tech(root=fake_kit).substrate_resistivity()
    assert error.value.path == path
    assert str(path) in str(error.value)


def test_pdftotext_off_path_is_an_error(fake_kit, tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(tech.KitError, match="pdftotext is not on PATH") as error:
        tech.Tech(root=fake_kit).resistance_reference_temperature()
    assert error.value.path == fake_kit / tech.FILES["process"]


TEMPERATURE = lambda kit: kit.temperature_coefficient("TopMetal2")
REFERENCE = lambda kit: kit.resistance_reference_temperature()
SUBSTRATE = lambda kit: kit.substrate_resistivity()

REFUSED = [
    ("process_spec_no_row.txt", TEMPERATURE, "no TC1RSTM2 row"),
    ("process_spec_twice.txt", TEMPERATURE, "page 3: TC1RSTM2 is given again, with other values"),
    ("process_spec_nan.txt", TEMPERATURE, "page 3: TC1RSTM2: 'nan' is not a number"),
    ("process_spec_letters.txt", TEMPERATURE, "page 3: TC1RSTM2: '38OO' is not a number"),
    ("process_spec_two_numbers.txt", TEMPERATURE, "page 3: cannot read 'tance Temperature Coef- TC1RSTM2"),
    ("process_spec_rsblk_below.txt", SUBSTRATE, "page 2: RSBLK target 37.4 is outside min 37.5 to max 62.5"),
    ("process_spec_rsblk_above.txt", SUBSTRATE, "page 2: RSBLK target 62.6 is outside min 37.5 to max 62.5"),
    ("process_spec_rsblk_twice.txt", SUBSTRATE, "page 2: RSBLK is given again, with other values"),
    ("process_spec_rsblk_garbled.txt", SUBSTRATE, "page 2: RSBLK: '5O' is not a number"),
    ("process_spec_no_rsblk.txt", SUBSTRATE, "no RSBLK row"),
    ("process_spec_no_t0.txt", REFERENCE, "no T0 in note A.af"),
    ("process_spec_t0_garbled.txt", REFERENCE, "page 4: T0: '3O0' is not a number"),
    ("process_spec_t0_celsius.txt", REFERENCE, "page 4: cannot read 'Temperature coefficients TC1 and TC2; T0 = 27°C'"),
    ("process_spec_other_text.txt", TEMPERATURE, "none of the rows TC1RS*, RSBLK or T0 of note A.af found"),
]


@pytest.mark.parametrize("case, read, reason", REFUSED, ids=[row[0] for row in REFUSED])
def test_bad_text_is_refused_naming_the_pdf(kit, case, read, reason):
    with pytest.raises(tech.KitError) as error:
        read(from_case(case))
    assert error.value.path == kit.path("process")
    assert str(error.value).startswith(f"{kit.path('process')}: ")
    assert reason in str(error.value)


# values given twice alike, or on the edge of their row's limits
INSIDE = [
    ("process_spec_twice_same.txt", TEMPERATURE, 3800e-6),
    ("process_spec_rsblk_twice_same.txt", SUBSTRATE, 50),
    ("process_spec_rsblk_at_min.txt", SUBSTRATE, 37.5),
    ("process_spec_rsblk_at_max.txt", SUBSTRATE, 62.5),
    ("process_spec_no_row.txt", lambda kit: kit.temperature_coefficient("TopMetal1"), 3700e-6),
    ("process_spec_t0_cites_other_note.txt", REFERENCE, 300),
    ("process_spec_t0_cited_by_other_note.txt", REFERENCE, 300),
    ("process_spec_tm1_above_tm2.txt", lambda kit: kit.temperature_coefficient("TopMetal1"), 3900e-6),
]


@pytest.mark.parametrize("case, read, value", INSIDE, ids=[row[0] for row in INSIDE])
def test_value_inside_the_limits_is_read(case, read, value):
    assert read(from_case(case)) == pytest.approx(value)


@pytest.mark.parametrize("conductor", ["Metal6", "TM2", "GatPoly", "TopMetal3"])
def test_unknown_conductor_is_refused(kit, conductor):
    with pytest.raises(tech.KitError) as error:
        kit.temperature_coefficient(conductor)
    assert str(error.value) == f"{kit.path('process')}: no temperature coefficient for conductor {conductor}"
