import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, klayout_environment, private_tmpdir

FAULTS = ROOT / "tests" / "faults"


def build_and_check(folder, patch=None):
    """Draw input_pair from a copy of the library, with a planted fault if given, and run the check."""
    shutil.copytree(ROOT / "zebwire", folder / "zebwire", ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        applied = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(patch)],
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    environment = private_tmpdir(klayout_environment(), folder)
    environment["PYTHONPATH"] = str(folder)
    built = subprocess.run(
        ["klayout", "-zz", "-r", str(folder / "zebwire" / "build.py"), "-rd", "cells=input_pair",
         "-rd", f"out={folder / 'gds'}"],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=600,
    )
    assert built.returncode == 0, built.stdout + built.stderr
    return subprocess.run(
        [sys.executable, "-m", "zebwire.checks.guardring", str(folder / "gds" / "input_pair.gds"),
         str(folder / "gds" / "input_pair.json")],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=600,
    )


def test_clean_input_pair_passes(tmp_path):
    result = build_and_check(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == "guardring: input_pair: pass"


PLANTED = {
    "input_pair_ring_removed": "guardring: input_pair: tap ring not closed",
    "input_pair_ring_gap": "guardring: input_pair: tap ring not closed",
    "input_pair_ring_contacts_removed": "guardring: input_pair: tap ring has 1 stretch(es) without contacts",
}


@pytest.mark.parametrize("fault", sorted(PLANTED))
def test_planted_ring_faults_fail(tmp_path, fault):
    patch = FAULTS / f"{fault}.patch"
    assert patch.read_text().startswith("# deliberate test bug")
    result = build_and_check(tmp_path, patch)
    assert result.returncode == 1, result.stdout + result.stderr
    assert PLANTED[fault] in result.stdout
