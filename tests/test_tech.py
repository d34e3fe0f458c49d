import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import copy_kit
from zebwire import tech
from zebwire.primitives import rfnmos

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
    return copy_kit(tmp_path)


READ = {
    "layers": lambda kit: kit.layers,
    "rules": lambda kit: kit.rule("Cnt_b"),
    "drc": lambda kit: kit.drc_rule("LU_b"),
    "itf": lambda kit: kit.itf,
    "lef": lambda kit: kit.current_densities,
    "process": lambda kit: kit.process,
}


@pytest.mark.parametrize("key", sorted(tech.FILES))
def test_missing_kit_file_is_named(fake_kit, key):
    path = fake_kit / tech.FILES[key]
    path.unlink()
    with pytest.raises(tech.KitError, match="missing") as error:
        READ[key](tech.Tech(root=fake_kit))
    assert error.value.path == path
    assert str(path) in str(error.value)


LONG = "9" * 5000

REFUSED = [
    ("itf", "garbled_itf.itf", 5, "Metal1 RPSQ: 'abc' is not a number"),
    ("itf", "garbled_itf_nan.itf", 4, "Metal1 RPSQ: 'nan' is not a number"),
    ("itf", "garbled_itf_twice.itf", 4, "Metal1: RPSQ is given twice"),
    ("itf", "reader_itf_again.itf", 5, "CONDUCTOR Metal1 is given again, with other values"),
    ("itf", "reader_itf_overflow.itf", 4, "Metal1 RPSQ: '1e999' is out of range"),
    ("itf", "reader_itf_overflow_negative.itf", 5, "ox1 ER: '-1e999' is out of range"),
    ("itf", "reader_itf_past_largest.itf", 4, "Metal1 RPSQ: '1.7976931348623159e308' is out of range"),
    ("itf", "reader_itf_underflow.itf", 4, "Metal1 RPSQ: '1e-999' is out of range"),
    ("lef", "garbled_lef.lef", 4, "cannot read 'DCCURRENTDENSITY AVERAGE ;'"),
    ("lef", "garbled_lef_inf.lef", 4, "Via2 DCCURRENTDENSITY: 'inf' is not a number"),
    ("lef", "reader_lef_overflow.lef", 4, "Metal2 DCCURRENTDENSITY: '1e400' is out of range"),
    ("lef", "reader_lef_underflow.lef", 4, "Metal2 DCCURRENTDENSITY: '0.5e-400' is out of range"),
    ("lef", "reader_lef_twice.lef", 5, "Metal2 has a second DCCURRENTDENSITY"),
    ("layers", "garbled_lyp.lyp", 10, "layer source '8/x' is not LAYER/DATATYPE"),
    ("layers", "garbled_lyp_unpaired.lyp", 8, "layer source '10/0' has no name before it"),
    ("layers", "reader_lyp_layer_past_gds.lyp", 10, "'65536/0': 65536 is over 65535"),
    ("layers", "reader_lyp_datatype_past_gds.lyp", 10, "'10/65536': 65536 is over 65535"),
    ("layers", "reader_lyp_layer_long.lyp", 10, f"{LONG} is over 65535"),
    ("layers", "reader_lyp_twice.lyp", 10, "layer Metal1.drawing is (8, 0) and (8, 1)"),
    ("rules", "garbled_json.json", 5, "not JSON"),
    ("rules", "garbled_json_nan.json", 4, "rule Cnt_b: 'NaN' is not a number"),
    ("rules", "garbled_json_twice.json", 5, "Cnt_b is given twice, with other values"),
    ("rules", "reader_json_garbled_string.json", 4, "rule Cnt_b: '1.2.3' is not a number"),
    ("rules", "reader_json_overflow.json", 4, "rule Cnt_b: '1E+999' is out of range"),
    ("rules", "reader_json_overflow_string.json", 4, "rule Cnt_b: '1e999' is out of range"),
    ("rules", "reader_json_overflow_scaled.json", 4, "rule Cnt_b: '1e306' is out of range"),
    ("rules", "reader_json_overflow_integer.json", 4, f"rule Cnt_b: '1{'0' * 400}' is out of range"),
    ("rules", "reader_json_integer_long.json", 4, f"rule Cnt_b: '{LONG}' is out of range"),
    ("drc", "garbled_drc_json.json", 5, "not JSON"),
    ("drc", "garbled_drc_json_twice.json", 5, "LU_b is given twice, with other values"),
    ("drc", "garbled_drc_json_string.json", 4, "rule LU_b: '20..0' is not a number"),
]


@pytest.mark.parametrize("key, case, line, reason", REFUSED, ids=[row[1] for row in REFUSED])
def test_garbled_line_is_named_by_file_and_line(fake_kit, key, case, line, reason):
    path = fake_kit / tech.FILES[key]
    shutil.copy(CASES / case, path)
    with pytest.raises(tech.KitError) as error:
        READ[key](tech.Tech(root=fake_kit))
    assert (error.value.path, error.value.line) == (path, line)
    assert str(error.value).startswith(f"{path}:{line}: ")
    assert reason in str(error.value)


# values given twice alike, or at the edge of what is held
INSIDE = [
    ("layers", "reader_lyp_twice_same.lyp", lambda kit: kit.layer("Metal1"), (8, 0)),
    ("layers", "reader_lyp_gds_largest.lyp", lambda kit: kit.layer("Metal2"), (65535, 65535)),
    ("itf", "reader_itf_again_same.itf", lambda kit: kit.sheet_resistance("Metal1"), 0.110),
    ("itf", "reader_itf_largest.itf", lambda kit: kit.sheet_resistance("Metal1"), sys.float_info.max),
    ("itf", "reader_itf_zero.itf", lambda kit: kit.sheet_resistance("Metal1"), 0.0),
    ("itf", "reader_itf_smallest.itf", lambda kit: kit.sheet_resistance("Metal1"), 5e-324),
    ("lef", "reader_lef_twice_same.lef", lambda kit: kit.current_density("Metal2"), 2),
    ("rules", "reader_json_twice_same.json", lambda kit: kit.rule("Cnt_b"), 0.18),
]


@pytest.mark.parametrize("key, case, read, value", INSIDE, ids=[row[1] for row in INSIDE])
def test_value_inside_the_limits_is_read(fake_kit, key, case, read, value):
    shutil.copy(CASES / case, fake_kit / tech.FILES[key])
    assert read(tech.Tech(root=fake_kit)) == value


def test_largest_gds_layer_is_drawn(fake_kit, tmp_path):
    shutil.copy(CASES / "reader_lyp_gds_largest.lyp", fake_kit / tech.FILES["layers"])
    layer, datatype = tech.Tech(root=fake_kit).layer("Metal2")
    layout = db.Layout()
    top = layout.create_cell("TOP")
    top.shapes(layout.layer(layer, datatype)).insert(db.Box(0, 0, 1000, 1000))
    stream = tmp_path / "largest.gds"
    layout.write(str(stream))

    back = db.Layout()
    back.read(str(stream))
    held = [(back.get_info(i).layer, back.get_info(i).datatype) for i in back.layer_indexes()]
    assert held == [(65535, 65535)]
    assert back.top_cell().shapes(back.layer(65535, 65535)).size() == 1


def test_infinite_density_never_reaches_a_strap(fake_kit):
    shutil.copy(CASES / "reader_lef_overflow.lef", fake_kit / tech.FILES["lef"])
    fake = tech.Tech(root=fake_kit)
    for size in (
        lambda: rfnmos.strap_width(fake, "Metal2", 1000, "D"),
        lambda: rfnmos.check_strap(fake, "Metal2", 0.2, 1000, "D"),
    ):
        with pytest.raises(tech.KitError, match="Metal2 DCCURRENTDENSITY: '1e400' is out of range") as error:
            size()
        assert (error.value.path, error.value.line) == (fake_kit / tech.FILES["lef"], 4)


@pytest.mark.parametrize(
    "key, read, reason",
    [
        ("layers", lambda kit: kit.layer("Metal9"), "no layer Metal9.drawing"),
        ("rules", lambda kit: kit.rule("Cnt_z"), "no rule Cnt_z"),
        ("drc", lambda kit: kit.drc_rule("LU_z"), "no rule LU_z"),
        ("itf", lambda kit: kit.sheet_resistance("Metal9"), "no CONDUCTOR Metal9"),
        ("itf", lambda kit: kit.via_resistance("Via9"), "no VIA Via9"),
    ],
)
def test_name_the_kit_lacks_is_refused(kit, key, read, reason):
    with pytest.raises(tech.KitError) as error:
        read(kit)
    assert error.value.path == kit.path(key)
    assert str(error.value) == f"{kit.path(key)}: {reason}"


def test_drc_deck_without_its_table_is_refused(fake_kit):
    shutil.copy(CASES / "garbled_drc_json_table.json", fake_kit / tech.FILES["drc"])
    with pytest.raises(tech.KitError, match="no drc_rules table"):
        tech.Tech(root=fake_kit).drc_rule("LU_b")


def test_drc_rules_come_from_the_deck_not_the_pcells(kit):
    assert kit.drc_rule("LU_b") == pytest.approx(20.0)  # JSON, drc_rules "LU_b": 20.0
    assert kit.drc_rule("Mn_e_w") == pytest.approx(0.39)  # JSON, drc_rules "Mn_e_w": 0.39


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
