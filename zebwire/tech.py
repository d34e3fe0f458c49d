import json
import math
import os
import re
import shutil
import subprocess
from decimal import Decimal
from functools import cached_property
from pathlib import Path

KIT = "ihp-sg13g2"

# KIT FILES, relative to the kit's root
FILES = {
    "layers": "libs.tech/klayout/tech/sg13g2.lyp",
    "rules": "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",
    "drc": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    "itf": "libs.tech/parasitics/itf/sg13g2_typ.itf",
    "lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    "process": "libs.doc/doc/SG13G2_os_process_spec.pdf",
}

# temperature coefficient rows of the process specification, by ITF conductor
TEMPERATURE_ROWS = {f"Metal{n}": f"TC1RSMET{n}" for n in range(1, 6)}
TEMPERATURE_ROWS |= {f"TopMetal{n}": f"TC1RSTM{n}" for n in (1, 2)}


class KitError(Exception):
    """A kit file that is missing, unknown or cannot be read."""

    def __init__(self, path, message, line=None):
        self.path = Path(path)
        self.line = line
        self.message = message
        where = f"{path}:{line}" if line is not None else f"{path}"
        super().__init__(f"{where}: {message}")

    def __reduce__(self):
        # a worker process of the sizing search sends its error back by pickling it
        return type(self), (self.path, self.message, self.line)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("$PDK_ROOT", "PDK_ROOT is not set")
    return Path(root)


# a plain decimal number; float() alone would also take 'nan', 'inf' and '1_0'
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

GDS_MOST = 65535    # a GDS stream holds layer and datatype in two bytes


def _number(text, path, line, what, scale=1.0):
    if not NUMBER.fullmatch(text):
        raise KitError(path, f"{what}: '{text}' is not a number", line)
    value = float(text) * scale
    mantissa = re.split(r"[eE]", text)[0]
    if not math.isfinite(value) or (value == 0 and re.search(r"[1-9]", mantissa)):
        raise KitError(path, f"{what}: '{text}' is out of range", line)
    return value


def _gds_number(text, path, line, what):
    # Measure the digits before int() sees them, because int() refuses strings of over 4300 digits.
    digits = text.lstrip("0") or "0"
    if len(digits) > len(str(GDS_MOST)) or int(digits) > GDS_MOST:
        raise KitError(path, f"{what}: {text} is over {GDS_MOST}, the most a GDS stream holds", line)
    return int(digits)


def _read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise KitError(path, "kit file is missing") from None


def parse_process_spec(text, path):
    """TC1RS* rows (per kelvin), RSBLK (min, target, max in ohm cm) and the T0 of note A.af (K) of the
    process specification as `pdftotext -layout` prints it, each as (value, page)."""
    table = {}

    def keep(name, value, page):
        if table.get(name, (value,))[0] != value:
            raise KitError(path, f"page {page}: {name} is given again, with other values")
        table.setdefault(name, (value, page))

    # Note headings of the appendix start in column 0, while table rows cite a note only at their end.
    note = None
    for page, sheet in enumerate(text.split("\f"), 1):
        for line in sheet.splitlines():
            heading = re.match(r"(A\.\w+)\s+\S", line)
            if heading:
                note = heading.group(1)

            # Only the typical column is filled, so a row with more than one number is refused.
            if re.search(r"\bTC1RS", line):
                match = re.search(r"\b(TC1RS\w+)\s+ppm/K\s+(\S+)\s+A\.af\s*$", line)
                if not match:
                    raise KitError(path, f"page {page}: cannot read '{line.strip()}'")
                name, value = match.groups()
                keep(name, _number(value, path, None, f"page {page}: {name}", 1e-6), page)

            elif re.search(r"\bRSBLK\b", line):
                match = re.search(r"\bRSBLK\s+\S*cm\s+(\S+)\s+(\S+)\s+(\S+)\s*$", line)
                if not match:
                    raise KitError(path, f"page {page}: cannot read '{line.strip()}'")
                least, target, most = (_number(v, path, None, f"page {page}: RSBLK") for v in match.groups())
                if not least <= target <= most:
                    raise KitError(path, f"page {page}: RSBLK target {target} is outside min {least} to max {most}")
                keep("RSBLK", (least, target, most), page)

            # Read T0 only inside note A.af, because section 1.2 gives it in Celsius and note A.ad has its own.
            elif note == "A.af" and re.search(r"\bT0\s*=", line):
                match = re.search(r"\bT0\s*=\s*(\S+?)K\b", line)
                if not match:
                    raise KitError(path, f"page {page}: cannot read '{line.strip()}'")
                keep("T0", _number(match.group(1), path, None, f"page {page}: T0"), page)

    if not table:
        raise KitError(path, "none of the rows TC1RS*, RSBLK or T0 of note A.af found")
    return table


class Tech:
    """One kit's numbers. Every value comes from a file of the kit, never a default."""

    def __init__(self, kit=KIT, root=None):
        self.kit = kit
        self.root = Path(root) if root is not None else pdk_root() / kit
        if kit != KIT:
            raise KitError(self.root, f"unknown kit '{kit}': Zebwire reads only {KIT}")
        if not self.root.is_dir():
            raise KitError(self.root, f"kit '{kit}' is not installed")

    def path(self, key):
        return self.root / FILES[key]

    # LAYERS
    @cached_property
    def layers(self):
        """'Metal1.drawing' -> (8, 0), from the kit's KLayout layer properties."""
        path = self.path("layers")
        table = {}
        name = None
        for number, text in enumerate(_read_lines(path), 1):
            if re.search(r"<properties>", text):
                name = None
                continue
            match = re.search(r"<name>(.*)</name>", text)
            if match:
                name = match.group(1).strip()
                continue
            match = re.search(r"<source>(.*)</source>", text)
            if match:
                source = match.group(1).strip()
                pair = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source)
                if not pair:
                    raise KitError(path, f"layer source '{source}' is not LAYER/DATATYPE", number)
                if name is None:
                    raise KitError(path, f"layer source '{source}' has no name before it", number)
                layer = (
                    _gds_number(pair.group(1), path, number, f"layer source '{source}'"),
                    _gds_number(pair.group(2), path, number, f"layer source '{source}'"),
                )
                if table.get(name, layer) != layer:
                    raise KitError(path, f"layer {name} is {table[name]} and {layer}", number)
                table[name] = layer
                name = None
        if not table:
            raise KitError(path, "no layers found")
        return table

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(self.path("layers"), f"no layer {key}")
        return self.layers[key]

    # DESIGN RULES
    @cached_property
    def rules(self):
        """Rule values and device limits of the PCell library's technology file, numbers as Decimal."""
        return self._json_table("rules", "techParams")

    @cached_property
    def drc_rules(self):
        """Rule values of the kit's DRC rule deck, numbers as Decimal."""
        return self._json_table("drc", "drc_rules")

    def rule(self, key):
        """A rule in um, or a device limit such as rfnmosHV_maxNG, as a number."""
        return self._json_number("rules", self.rules, key)

    def drc_rule(self, key):
        """A rule of the DRC deck (such as M1_e_w or LU_b), in um."""
        return self._json_number("drc", self.drc_rules, key)

    def _json_table(self, file, table):
        path = self.path(file)
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise KitError(path, "kit file is missing") from None
        # Read JSON numbers as Decimal and let _json_number() parse their text like a string rule,
        # because float() turns a bare 1e999 into inf and int() refuses an integer of over 4300 digits.
        try:
            data = json.loads(
                text,
                object_pairs_hook=lambda pairs: self._no_repeats(file, pairs),
                parse_float=Decimal,
                parse_int=Decimal,
                parse_constant=Decimal,
            )
        except json.JSONDecodeError as error:
            raise KitError(path, f"not JSON: {error.msg}", error.lineno) from None
        params = data.get(table) if isinstance(data, dict) else None
        if not isinstance(params, dict) or not params:
            raise KitError(path, f"no {table} table")
        return params

    def _json_number(self, file, table, key):
        path = self.path(file)
        if key not in table:
            raise KitError(path, f"no rule {key}")
        value = table[key]
        line = self._json_line(file, key)
        if isinstance(value, Decimal):
            return _number(str(value), path, line, f"rule {key}")
        if not isinstance(value, str):
            raise KitError(path, f"rule {key} is not a number", line)
        match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([munp]?)\s*", value)
        if not match:
            raise KitError(path, f"rule {key}: '{value}' is not a number", line)
        scale = {"": 1.0, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}[match.group(2)]
        return _number(match.group(1), path, line, f"rule {key}", scale)

    def _no_repeats(self, file, pairs):
        """A JSON object whose keys are each given once, or twice with the same value."""
        table = {}
        for key, value in pairs:
            if key in table and table[key] != value:
                path = self.path(file)
                lines = [n for n, text in enumerate(_read_lines(path), 1) if f'"{key}"' in text]
                raise KitError(path, f"{key} is given twice, with other values", lines[1] if len(lines) > 1 else None)
            table[key] = value
        return table

    def _json_line(self, file, key):
        for number, text in enumerate(_read_lines(self.path(file)), 1):
            if f'"{key}"' in text:
                return number
        return None

    # PARASITICS
    @cached_property
    def itf(self):
        """CONDUCTOR, DIELECTRIC and VIA entries of the ITF file, each a dict of numbers."""
        path = self.path("itf")
        table = {"CONDUCTOR": {}, "DIELECTRIC": {}, "VIA": {}}
        for number, text in enumerate(_read_lines(path), 1):
            body = text.split("$", 1)[0].strip()
            if not body or body.startswith("TECHNOLOGY"):
                continue
            match = re.fullmatch(r"(CONDUCTOR|DIELECTRIC|VIA)\s+(\w+)\s*\{(.*)\}", body)
            if not match:
                raise KitError(path, f"cannot read '{body}'", number)
            kind, name, fields = match.groups()
            values = {}
            for field in fields.split():
                pair = field.split("=", 1)
                if len(pair) != 2 or not pair[1]:
                    raise KitError(path, f"{name}: cannot read '{field}'", number)
                key, value = pair
                if key in values:
                    raise KitError(path, f"{name}: {key} is given twice", number)
                if key in ("FROM", "TO", "LAYER_TYPE"):
                    values[key] = value
                else:
                    values[key] = _number(value, path, number, f"{name} {key}")
            earlier = table[kind].get(name)
            if earlier is not None and {k: v for k, v in earlier.items() if k != "line"} != values:
                raise KitError(path, f"{kind} {name} is given again, with other values", number)
            values["line"] = number
            table[kind].setdefault(name, values)
        if not table["CONDUCTOR"]:
            raise KitError(path, "no CONDUCTOR entries")
        return table

    def _itf_value(self, kind, name, key):
        path = self.path("itf")
        entry = self.itf[kind].get(name)
        if entry is None:
            raise KitError(path, f"no {kind} {name}")
        if key not in entry:
            raise KitError(path, f"{kind} {name} has no {key}", entry["line"])
        return entry[key]

    def sheet_resistance(self, conductor):
        """Ohm per square."""
        return self._itf_value("CONDUCTOR", conductor, "RPSQ")

    def thickness(self, name):
        """um, of a conductor or a dielectric."""
        kind = "CONDUCTOR" if name in self.itf["CONDUCTOR"] else "DIELECTRIC"
        return self._itf_value(kind, name, "THICKNESS")

    def permittivity(self, dielectric):
        return self._itf_value("DIELECTRIC", dielectric, "ER")

    def via_resistance(self, via):
        """Ohm per cut."""
        return self._itf_value("VIA", via, "RPV")

    # CURRENT DENSITY
    @cached_property
    def current_densities(self):
        """DCCURRENTDENSITY AVERAGE of each layer of the tech LEF: mA/um for wires, mA per cut for vias."""
        path = self.path("lef")
        table = {}
        layer = None
        for number, text in enumerate(_read_lines(path), 1):
            body = text.split("#", 1)[0].strip()
            match = re.fullmatch(r"LAYER\s+(\S+)", body)
            if match:
                layer = match.group(1)
                continue
            if body.startswith("END") and layer and body.split()[1:2] == [layer]:
                layer = None
                continue
            if body.startswith("DCCURRENTDENSITY"):
                match = re.fullmatch(r"DCCURRENTDENSITY\s+AVERAGE\s+(\S+)\s*;", body)
                if not match or layer is None:
                    raise KitError(path, f"cannot read '{body}'", number)
                density = _number(match.group(1), path, number, f"{layer} DCCURRENTDENSITY")
                if table.get(layer, density) != density:
                    raise KitError(path, f"{layer} has a second DCCURRENTDENSITY", number)
                table[layer] = density
        if not table:
            raise KitError(path, "no DCCURRENTDENSITY entries")
        return table

    def current_density(self, layer):
        if layer not in self.current_densities:
            raise KitError(self.path("lef"), f"layer {layer} has no DCCURRENTDENSITY")
        return self.current_densities[layer]

    # PROCESS SPECIFICATION
    @cached_property
    def process(self):
        path = self.path("process")
        if not path.is_file():
            raise KitError(path, "kit file is missing")
        if shutil.which("pdftotext") is None:
            raise KitError(path, "pdftotext is not on PATH (package poppler-utils)")
        result = subprocess.run(["pdftotext", "-layout", "-enc", "UTF-8", str(path), "-"], capture_output=True)
        if result.returncode != 0:
            messages = result.stderr.decode(errors="replace").strip().splitlines() or ["no message"]
            raise KitError(path, f"pdftotext failed ({result.returncode}): {messages[-1]}")
        return parse_process_spec(result.stdout.decode(errors="replace"), path)

    def _process_value(self, name, missing):
        if name not in self.process:
            raise KitError(self.path("process"), missing)
        return self.process[name][0]

    def temperature_coefficient(self, conductor):
        """Linear sheet resistance coefficient, per kelvin, about resistance_reference_temperature()."""
        if conductor not in TEMPERATURE_ROWS:
            raise KitError(self.path("process"), f"no temperature coefficient for conductor {conductor}")
        row = TEMPERATURE_ROWS[conductor]
        return self._process_value(row, f"no {row} row")

    def resistance_reference_temperature(self):
        """K"""
        return self._process_value("T0", "no T0 in note A.af")

    def substrate_resistivity(self):
        """Ohm cm, the target of RSBLK."""
        return self._process_value("RSBLK", "no RSBLK row")[1]
