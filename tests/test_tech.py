import shutil
from pathlib import Path

import pytest

from zebwire import tech

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def kit():
    return tech.Tech()


def test_values_match_a_hand_read_of_the_kit(kit):
    assert kit.sheet_resistance("Metal1") == pytest.approx(0.110)  # ITF, CONDUCTOR Metal1: RPSQ=0.110
    assert kit.thickness("Metal1") == pytest.approx(0.420)  # ITF, CONDUCTOR Metal1: THICKNESS=0.420
    assert kit.thickness("ox1") == pytest.approx(0.920)  # ITF, DIELECTRIC ox1: THICKNESS=0.920
    assert kit.permittivity("ox1") == pytest.approx(4.1)  # ITF, DIELECTRIC ox1: ER=4.1
    assert kit.via_resistance("Via2") == pytest.approx(9)  # ITF, VIA Via2: RPV=9
    assert kit.layer("Metal1") == (8, 0)  # lyp, <name>Metal1.drawing</name> then <source>8/0</source>
    assert kit.layer("Via2") == (29, 0)  # lyp, <name>Via2.drawing</name> then <source>29/0</source>
    assert kit.current_density("Metal3") == pytest.approx(2)  # LEF, LAYER Metal3: DCCURRENTDENSITY AVERAGE 2 ;
    assert kit.current_density("Via2") == pytest.approx(0.4)  # LEF, LAYER Via2: DCCURRENTDENSITY AVERAGE 0.4 ;
    assert kit.rule("Cnt_b") == pytest.approx(0.18)  # JSON, techParams "Cnt_b": 0.18
    assert kit.rule("rppd_minW") == pytest.approx(0.50)  # JSON, techParams "rppd_minW": "0.50u"
    assert kit.rule("nmos_maxNG") == 100  # JSON, techParams "nmos_maxNG": "100"


def test_unknown_kit_is_refused():
    with pytest.raises(tech.KitError, match="nokit"):
        tech.Tech("nokit")


@pytest.fixture
def fake_kit(tmp_path):
    """A kit root holding copies of the four real kit files."""
    real = tech.pdk_root() / tech.KIT
    root = tmp_path / tech.KIT
    for relative in tech.FILES.values():
        (root / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(real / relative, root / relative)
    return root


READ = {
    "layers": lambda kit: kit.layers,
    "rules": lambda kit: kit.rule("Cnt_b"),
    "itf": lambda kit: kit.itf,
    "lef": lambda kit: kit.current_densities,
}


@pytest.mark.parametrize("key", sorted(tech.FILES))
def test_missing_kit_file_is_named(fake_kit, key):
    path = fake_kit / tech.FILES[key]
    path.unlink()
    with pytest.raises(tech.KitError, match="missing") as error:
        READ[key](tech.Tech(root=fake_kit))
    assert error.value.path == path
    assert str(path) in str(error.value)


@pytest.mark.parametrize(
    "key, case, line",
    [
        ("itf", "garbled_itf.itf", 5),
        ("itf", "garbled_itf_nan.itf", 4),
        ("itf", "garbled_itf_twice.itf", 4),
        ("lef", "garbled_lef.lef", 4),
        ("lef", "garbled_lef_inf.lef", 4),
        ("layers", "garbled_lyp.lyp", 10),
        ("layers", "garbled_lyp_unpaired.lyp", 8),
        ("rules", "garbled_json.json", 5),
        ("rules", "garbled_json_nan.json", 4),
        ("rules", "garbled_json_twice.json", 5),
    ],
)
def test_garbled_line_is_named_by_file_and_line(fake_kit, key, case, line):
    path = fake_kit / tech.FILES[key]
    shutil.copy(CASES / case, path)
    with pytest.raises(tech.KitError) as error:
        READ[key](tech.Tech(root=fake_kit))
    assert (error.value.path, error.value.line) == (path, line)
    assert str(error.value).startswith(f"{path}:{line}: ")


def test_missing_value_is_an_error_not_a_zero(fake_kit, kit):
    shutil.copy(CASES / "itf_no_rpsq.itf", fake_kit / tech.FILES["itf"])
    shutil.copy(CASES / "json_null.json", fake_kit / tech.FILES["rules"])
    fake = tech.Tech(root=fake_kit)
    assert fake.thickness("Metal1") == pytest.approx(0.420)
    with pytest.raises(tech.KitError, match="RPSQ") as error:
        fake.sheet_resistance("Metal1")
    assert error.value.line == 4
    with pytest.raises(tech.KitError, match="Cnt_b") as error:
        fake.rule("Cnt_b")
    assert error.value.line == 4
    with pytest.raises(tech.KitError, match="GatPoly"):
        kit.current_density("GatPoly")  # LEF, LAYER GatPoly has no DCCURRENTDENSITY line
