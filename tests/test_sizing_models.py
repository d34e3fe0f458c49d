import shutil
from pathlib import Path

import pytest

from zebwire import tech
from zebwire.sizing import models

CASES = Path(__file__).resolve().parent / "cases"

NMOS = "sg13g2_hv_nmos_psp"
PMOS = "sg13g2_hv_pmos_psp"

# sg13g2_moshv_parm.lib: epsroxo = 3.9, toxo = '7.4256e-09*sg13g2_hv_nmos_toxo' (nmos), '6.945e-09*sg13g2_hv_pmos_toxo' (pmos)
# cornerMOShv.lib: sg13g2_hv_nmos_toxo and sg13g2_hv_pmos_toxo are 1.0000 in mos_tt, 1.0400 in mos_ss, 0.9600 in mos_ff
HAND = [
    (NMOS, "tt", 4.650309e-3),  # 3.9 * 8.8541878128e-12 / 7.4256e-9
    (NMOS, "ss", 4.471451e-3),  # 4.650309e-3 / 1.04
    (NMOS, "ff", 4.844072e-3),  # 4.650309e-3 / 0.96
    ("sg13g2_hv_nmos_psp_rf", "tt", 4.650309e-3),
    (PMOS, "tt", 4.972114e-3),  # 3.9 * 8.8541878128e-12 / 6.945e-9
    (PMOS, "ss", 4.780879e-3),  # 4.972114e-3 / 1.04
    (PMOS, "ff", 5.179286e-3),  # 4.972114e-3 / 0.96
    ("sg13g2_hv_pmos_psp_rf", "tt", 4.972114e-3),
]


# REAL KIT
@pytest.mark.parametrize("model, corner, cox", HAND, ids=[f"{row[0]}-{row[1]}" for row in HAND])
def test_oxide_capacitance_matches_a_hand_calculation(model, corner, cox):
    assert models.oxide_capacitance(model, corner) == pytest.approx(cox, rel=1e-6)


def test_card_values_match_a_hand_read_of_the_kit():
    tt = models.card(NMOS)
    assert tt["toxo"] == pytest.approx(7.4256e-9, rel=1e-12)
    assert tt["epsroxo"] == 3.9
    assert tt["vfbo"] == pytest.approx(-0.89839)  # '-0.89839*sg13g2_hv_nmos_vfbo', factor 1.0 in mos_tt
    assert tt["mueo"] == pytest.approx(0.85058 * 1.0780)  # '0.85058*sg13g2_hv_nmos_mueo', factor 1.0780
    assert tt["type"] == 1
    assert "lov" not in tt  # '6.3866e-08 -((1-pre_layout)*1e-08 )'
    assert models.card(NMOS, "ss")["toxo"] == pytest.approx(7.4256e-9 * 1.04, rel=1e-12)
    assert models.card(PMOS, "ff")["toxo"] == pytest.approx(6.945e-9 * 0.96, rel=1e-12)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "sf", "fs"])
def test_every_hv_card_of_the_kit_reads(corner):
    for model in (NMOS, "sg13g2_hv_nmos_psp_rf", PMOS, "sg13g2_hv_pmos_psp_rf"):
        assert {"type", "toxo", "epsroxo", "vfbo", "vgs_max"} <= set(models.card(model, corner))


# CASE KITS
PARAMETERS, CORNERS = models.PARAMETERS, models.CORNERS


def case_kit(folder, parameters="models_parm.lib", corners="models_corner.lib"):
    root = Path(folder) / tech.KIT
    for relative, case in ((PARAMETERS, parameters), (CORNERS, corners)):
        (root / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, root / relative)
    return root


def test_case_files_read_as_the_kit(tmp_path):
    root = case_kit(tmp_path)
    for model, corner, cox in HAND:
        if not model.endswith("_rf"):
            assert models.oxide_capacitance(model, corner, root) == models.oxide_capacitance(model, corner)


def test_instance_parameters_are_left_out(tmp_path):
    assert models.card(NMOS, root=case_kit(tmp_path)) == {
        "type": 1.0, "level": 103.6, "tr": 27.0, "vfbo": -0.89839, "vfbl": 0.15096,
        "toxo": 7.4256e-9, "epsroxo": 3.9, "lovd": 0.0,
    }


def test_unset_pdk_root_is_an_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match="PDK_ROOT is not set"):
        models.card(NMOS)


def test_root_without_the_kit_is_refused(tmp_path):
    path = tmp_path / "nokit" / PARAMETERS
    with pytest.raises(models.ModelError) as error:
        models.oxide_capacitance(root=tmp_path / "nokit")
    assert str(error.value) == f"{path}: kit file is missing"


@pytest.mark.parametrize("relative", [PARAMETERS, CORNERS], ids=["parameters", "corners"])
def test_missing_file_is_named(tmp_path, relative):
    root = case_kit(tmp_path)
    (root / relative).unlink()
    with pytest.raises(models.ModelError) as error:
        models.oxide_capacitance(root=root)
    assert error.value.path == root / relative
    assert str(error.value) == f"{root / relative}: kit file is missing"


@pytest.mark.parametrize(
    "read, relative, reason",
    [
        (lambda: models.card("sg13g2_lv_nmos_psp"), PARAMETERS, "no .model sg13g2_lv_nmos_psp"),
        (lambda: models.oxide_capacitance(PMOS, "tf"), CORNERS, "no section .LIB mos_tf (corner tf)"),
    ],
    ids=["model", "corner"],
)
def test_name_the_kit_lacks_is_refused(read, relative, reason):
    path = tech.pdk_root() / tech.KIT / relative
    with pytest.raises(models.ModelError) as error:
        read()
    assert str(error.value) == f"{path}: {reason}"


COX = lambda root: models.oxide_capacitance(root=root)
CARD = lambda root: models.card(NMOS, root=root)

REFUSED = [
    ("models_parm_no_toxo.lib", COX, PARAMETERS, None, f"{NMOS} has no toxo"),
    ("models_parm_no_epsroxo.lib", COX, PARAMETERS, None, f"{NMOS} has no epsroxo"),
    ("models_parm_letters.lib", CARD, PARAMETERS, 4, f"{NMOS} epsroxo: '3.9x' is not a number"),
    ("models_parm_nan.lib", CARD, PARAMETERS, 4, f"{NMOS} epsroxo: 'nan' is not a number"),
    ("models_parm_inf.lib", CARD, PARAMETERS, 4, f"{NMOS} epsroxo: 'inf' is not a number"),
    ("models_parm_underscore.lib", CARD, PARAMETERS, 4, f"{NMOS} epsroxo: '3_9' is not a number"),
    ("models_parm_overflow.lib", CARD, PARAMETERS, 4, f"{NMOS} epsroxo: '1e999' is out of range"),
    ("models_parm_unknown_name.lib", CARD, PARAMETERS, 4, f"{NMOS} toxo: unknown name 'sg13g2_hv_nmos_toxoo'"),
    ("models_parm_open_parenthesis.lib", CARD, PARAMETERS, 4, f"{NMOS} toxo: unbalanced parenthesis"),
    ("models_parm_close_parenthesis.lib", CARD, PARAMETERS, 4, f"{NMOS} toxo: unbalanced parenthesis"),
    ("models_parm_division_by_zero.lib", CARD, PARAMETERS, 4, f"{NMOS} toxo: division by zero"),
    ("models_parm_operator.lib", CARD, PARAMETERS, 4, f"{NMOS} toxo: '^' is not a number, a name or one of"),
    ("models_parm_operand_missing.lib", CARD, PARAMETERS, 4, f"{NMOS} toxo: an operand missing"),
    ("models_parm_two_operands.lib", CARD, PARAMETERS, 4, f"{NMOS} toxo: cannot read 'sg13g2_hv_nmos_toxo'"),
    ("models_parm_result_overflow.lib", CARD, PARAMETERS, 4, f"{NMOS} toxo: a result out of range"),
    ("models_parm_unclosed_quote.lib", CARD, PARAMETERS, 4, "cannot read 'toxo          =  '7.4256e-09"),
    ("models_parm_unreadable.lib", CARD, PARAMETERS, 4, "cannot read 'toxo            '7.4256e-09"),
    ("models_parm_twice.lib", CARD, PARAMETERS, 5, f"{NMOS}: toxo is given twice, with other values"),
    ("models_parm_model_twice.lib", CARD, PARAMETERS, 8, f".model {NMOS} is given twice"),
    ("models_parm_no_type.lib", CARD, PARAMETERS, 1, f".model {NMOS}: cannot read '.model {NMOS}'"),
    ("models_parm_toxo_instance.lib", COX, PARAMETERS, 4, f"{NMOS} toxo: '7.4256e-09*sg13g2_hv_nmos_toxo*pre_layout' names an instance parameter"),
    ("models_parm_toxo_zero.lib", COX, PARAMETERS, 4, f"{NMOS} toxo is 0 at corner tt, not above zero"),
    ("models_parm_toxo_negative.lib", COX, PARAMETERS, 4, f"{NMOS} toxo is -7.4256e-09 at corner tt, not above zero"),
    ("models_parm_epsroxo_zero.lib", COX, PARAMETERS, 4, f"{NMOS} epsroxo is 0 at corner tt, not above zero"),
    ("models_corner_toxo_zero.lib", COX, PARAMETERS, 4, f"{NMOS} toxo is 0 at corner tt, not above zero"),
    ("models_corner_twice.lib", CARD, CORNERS, 5, "sg13g2_hv_nmos_toxo is given twice in section mos_tt, with other values"),
    ("models_corner_letters.lib", CARD, CORNERS, 4, "section mos_tt sg13g2_hv_nmos_toxo: '1.OOOO' is not a number"),
    ("models_corner_unreadable.lib", CARD, CORNERS, 4, "section mos_tt: cannot read 'sg13g2_hv_nmos_toxo   = 1.0000'"),
    ("models_corner_section_twice.lib", CARD, CORNERS, 10, "section mos_tt is given twice"),
    ("models_corner_next_section.lib", CARD, CORNERS, 2, "section mos_tt has no .ENDL"),
    ("models_corner_no_end.lib", lambda root: models.card(NMOS, "ff", root), CORNERS, 18, "section mos_ff has no .ENDL"),
    ("models_corner_wrong_end.lib", CARD, CORNERS, 8, "section mos_tt ends with '.ENDL mos_ss'"),
]


@pytest.mark.parametrize("case, read, relative, line, reason", REFUSED, ids=[row[0] for row in REFUSED])
def test_bad_card_or_corner_is_refused_naming_file_and_line(tmp_path, case, read, relative, line, reason):
    if case.startswith("models_corner"):
        root = case_kit(tmp_path, corners=case)
    else:
        root = case_kit(tmp_path, parameters=case)
    with pytest.raises(models.ModelError) as error:
        read(root)
    path = root / relative
    assert (error.value.path, error.value.line) == (path, line)
    assert str(error.value).startswith(f"{path}:{line}: " if line else f"{path}: ")
    assert reason in str(error.value)


def test_deep_parentheses_are_refused(tmp_path):
    root = case_kit(tmp_path)
    path = root / PARAMETERS
    deep = "'" + "(" * 5000 + "7.4256e-09" + ")" * 5000 + "'"
    path.write_text(path.read_text().replace("'7.4256e-09*sg13g2_hv_nmos_toxo'", deep))
    with pytest.raises(models.ModelError, match=f"{NMOS} toxo: parentheses nested too deeply") as error:
        models.card(NMOS, root=root)
    assert error.value.line == 4


# values given twice alike, or just inside a limit
INSIDE = [
    ("models_parm_toxo_smallest.lib", "models_corner.lib", 3.9 * 8.8541878128e-12 / 1e-12),
    ("models_parm_twice_same.lib", "models_corner.lib", 4.650309e-3),
    ("models_parm.lib", "models_corner_twice_same.lib", 4.650309e-3),
]


@pytest.mark.parametrize("parameters, corners, cox", INSIDE, ids=[row[0] + "-" + row[1] for row in INSIDE])
def test_value_inside_the_limits_is_read(tmp_path, parameters, corners, cox):
    root = case_kit(tmp_path, parameters, corners)
    assert models.oxide_capacitance(root=root) == pytest.approx(cox, rel=1e-6)
