import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def copy_kit(folder):
    """A kit root under folder that holds copies of the kit files that zebwire.tech reads."""
    from zebwire import tech

    real = tech.pdk_root() / tech.KIT
    root = Path(folder) / tech.KIT
    for relative in tech.FILES.values():
        (root / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(real / relative, root / relative)
    return root


def klayout_environment():
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = str(Path(environment["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout")
    environment["PYTHONPATH"] = str(ROOT)
    return environment


def private_tmpdir(environment, folder):
    """The kit's PCell library writes fixed-name files into TMPDIR, so parallel runs need their own."""
    tmp = Path(folder) / "tmp"
    tmp.mkdir(exist_ok=True)
    environment["TMPDIR"] = str(tmp)
    return environment


def run_klayout(code, folder, environment=None):
    """Run code inside `klayout -zz -r`; its last printed line is JSON and is returned."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    script = Path(folder) / "script.py"
    script.write_text("import sys\nsys.path.insert(0, %r)\n" % str(ROOT) + code)
    result = subprocess.run(
        ["klayout", "-zz", "-r", str(script)],
        cwd=folder,
        env=private_tmpdir(environment or klayout_environment(), folder),
        capture_output=True,
        text=True,
        timeout=600,
    )
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    if result.returncode != 0 or not lines:
        pytest.fail(f"klayout failed ({result.returncode}):\n{result.stdout}\n{result.stderr}")
    return json.loads(lines[-1])


@pytest.fixture
def klayout(tmp_path):
    return lambda code, environment=None: run_klayout(code, tmp_path, environment)


def built(name):
    """The layout and record that `make` wrote for a test cell into build/gds."""
    import klayout.db as db

    gds, record = ROOT / "build" / "gds" / f"{name}.gds", ROOT / "build" / "gds" / f"{name}.json"
    if not gds.is_file() or not record.is_file():
        pytest.fail(f"{gds} or its record is missing: run make first")
    layout = db.Layout()
    layout.read(str(gds))
    return layout, json.loads(record.read_text())


def run_check(module, *args, pdk_root=None):
    """(exit status, printed lines, stderr) of `python3 -m zebwire.checks.MODULE ARGS`."""
    environment = dict(os.environ)
    environment["PYTHONPATH"] = str(ROOT)
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    result = subprocess.run(
        [sys.executable, "-m", f"zebwire.checks.{module}", *map(str, args)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )
    return result.returncode, result.stdout.splitlines(), result.stderr

