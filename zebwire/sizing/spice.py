import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from zebwire.tech import pdk_root, KIT

ROOT = Path(__file__).resolve().parents[2]
INDUCTOR_MODEL = ROOT / "models" / "inductor2.spice"

# signoff's own pairing of MOS corners with passive corners
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}

ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"no such vector|is not a valid|undefined parameter|unable to open|"
                   r"too (few|many) parameters|failed!|singular matrix|timestep too small", re.I)
PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class SpiceError(Exception):
    """An ngspice run that did not finish, printed an error, or left out a figure."""


def models_folder():
    return pdk_root() / KIT / "libs.tech" / "ngspice"


def header(corner="tt", temp=27, res=None, cap=None, vdd=3.3, seed=None, params=None):
    """The kit's libraries, seed, temperature and parameters, in signoff's order, ahead of a deck."""
    models = models_folder() / "models"
    res = res or PASSIVES[corner]
    cap = cap or PASSIVES[corner]
    mismatch = "_mismatch" if seed is not None else ""
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner}{mismatch}",
        f".lib {models / 'cornerMOShv.lib'} mos_{corner}{mismatch}",
        f".lib {models / 'cornerRES.lib'} res_{res}{mismatch}",
        f".lib {models / 'cornerCAP.lib'} cap_{cap}{mismatch}",
        f".lib {models / 'cornerHBT.lib'} hbt_typ{mismatch}",
        f".lib {models / 'cornerDIO.lib'} dio_{corner}",
        f".include {models / 'sg13g2_bondpad.lib'}",
        f".option seed={seed if seed is not None else 1}",
        f".temp {temp}",
        *parameters(vdd, params),
        f'.include "{INDUCTOR_MODEL}"',
    ])


def parameters(vdd, params=None):
    return [f".param vdd={vdd}", *(f".param {name}={value}" for name, value in (params or {}).items())]


def spiceinit():
    osdi = sorted((models_folder() / "osdi").glob("*.osdi"))
    if not osdi:
        raise SpiceError(f"no OSDI models in {models_folder() / 'osdi'}")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
                      *(f"osdi {path}" for path in osdi)]) + "\n"


def run_ngspice(folder, text, timeout=3600):
    """Run one deck with one thread in an empty folder of its own: (exit status, log), or None past the time-out."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        return None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return result.returncode, log


def errors(log):
    return [line.strip() for line in log.splitlines() if ERROR.search(line)]


def number(text):
    try:
        value = float(text)
    except ValueError:
        return math.nan
    return value


def run(folder, title, body, corner="tt", temp=27, res=None, cap=None, vdd=3.3, seed=None,
        timeout=3600, figures=()):
    """Run one deck in its own folder; the printed 'name = value' lines, the last of each name."""
    # The supply goes again after the body, as signoff puts it, since ngspice keeps the last .param of a
    # name and a deck's own are only defaults.
    deck = "\n".join([title, header(corner, temp, res, cap, vdd, seed), body.strip("\n"), *parameters(vdd),
                      ".end"]) + "\n"
    finished = run_ngspice(folder, deck, timeout)
    if finished is None:
        raise SpiceError(f"{folder}: ngspice ran past {timeout} s")
    code, log = finished
    found = errors(log)
    if code != 0 or found:
        raise SpiceError(f"{folder}: ngspice failed ({code}): " + "; ".join(found[:3]))
    printed = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            printed[match[1].lower()] = number(match[2])
    for name in figures:
        value = printed.get(name.lower())
        if value is None or not math.isfinite(value):
            raise SpiceError(f"{folder}: no finite figure {name} in the log")
    return printed
