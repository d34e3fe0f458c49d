import math
import re
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path

from zebwire.sizing import spice

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "lna.limits.toml"

CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)

PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

run_ngspice = spice.run_ngspice
errors = spice.errors


@dataclass
class Point:
    corner: str
    process: str
    temp: int
    vdd: float
    res: str
    cap: str
    params: dict

    @property
    def name(self):
        return f"{self.corner} {self.temp} C"

    @property
    def folder(self):
        return f"{self.corner}_{self.temp}C"


def points(limits=LIMITS):
    """signoff's corners of the LNA, each at -40, 27 and 125 C."""
    corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    return [Point(corner["name"], corner["process"], temp, corner["vdd"], corner.get("res", "typ"),
                  corner.get("cap", "typ"), corner.get("params", {}))
            for corner in corners for temp in TEMPS]


def deck(point, schematic, text):
    """The deck as signoff builds one: title, libraries, .temp and parameters, models, cells, body."""
    title, *body = text.splitlines()
    body = [line for line in body if line.strip().lower() != ".end"]
    header = spice.header(point.process, point.temp, point.res, point.cap, point.vdd, params=point.params)
    parameters = spice.parameters(point.vdd, point.params)
    return "\n".join([title, header, f'.include "{schematic}"', *body, *parameters, ".end"]) + "\n"


def printed_figures(log):
    """Every 'name = value' line of a log, as lists of values under lower-case names."""
    printed = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                value = math.nan
            printed.setdefault(match[1].lower(), []).append(value)
    return printed


# READINESS
def missing(files):
    """Why a bench cannot start: a missing file, no ngspice or no kit models; None when it can."""
    absent = [Path(path) for path in files if not Path(path).is_file()]
    if absent:
        return f"no file {absent[0]}"
    if shutil.which("ngspice") is None:
        return "ngspice is not on PATH"
    if not (spice.models_folder() / "models" / "cornerMOShv.lib").is_file():
        return f"no ngspice models under {spice.models_folder()}"
    return None


def wrong_corners(chosen, limits=LIMITS):
    """Why the chosen points are not signoff's three corners; None when they are."""
    corners = sorted({point.corner for point in chosen})
    if corners != sorted(CORNERS):
        return f"{Path(limits).name} has the corners {', '.join(corners) or 'none'}, not {', '.join(CORNERS)}"
    return None
