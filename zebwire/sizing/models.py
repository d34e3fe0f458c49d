import math
import re
from pathlib import Path

from zebwire.tech import KIT, NUMBER, KitError, pdk_root

# KIT FILES, relative to the kit's root
PARAMETERS = "libs.tech/ngspice/models/sg13g2_moshv_parm.lib"
CORNERS = "libs.tech/ngspice/models/cornerMOShv.lib"

EPSILON0 = 8.8541878128e-12     # F/m

# Instance parameters of the sg13_hv_nmos and sg13_hv_pmos subcircuits, and the switch SWSOA that
# sg13g2_moshv_mod.lib sets. A card value that names one has no number before a device is placed.
INSTANCE = {
    "w", "l", "ng", "m", "mm_ok", "as", "ad", "pd", "ps", "trise", "z1", "z2", "wmin",
    "rfmode", "pre_layout", "swsoa",
}

PAIR = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*('[^']*'|[^\s'=]+)")
TOKEN = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|\w+|\S")
NAME = re.compile(r"[A-Za-z_]\w*")
OPERATORS = {"+", "-", "*", "/", "(", ")"}


class ModelError(KitError):
    """A model card or corner section of the kit that is missing or cannot be read."""


def _read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise ModelError(path, "kit file is missing") from None


def _number(text, what, path, line):
    value = float(text)
    mantissa = re.split(r"[eE]", text)[0]
    if not math.isfinite(value) or (value == 0 and re.search(r"[1-9]", mantissa)):
        raise ModelError(path, f"{what}: '{text}' is out of range", line)
    return value


def _evaluate(text, names, what, path, line):
    """The value of an expression of numbers and names over + - * / and parentheses."""
    tokens = TOKEN.findall(text)
    position = 0

    def fail(reason):
        raise ModelError(path, f"{what}: {reason} in '{text}'", line)

    for token in tokens:
        if not (NUMBER.fullmatch(token) or NAME.fullmatch(token) or token in OPERATORS):
            fail(f"'{token}' is not a number, a name or one of + - * / ( )")

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def finite(value):
        if not math.isfinite(value):
            fail("a result out of range")
        return value

    def expression():
        value = term()
        while peek() in ("+", "-"):
            operator = take()
            right = term()
            value = finite(value + right if operator == "+" else value - right)
        return value

    def term():
        value = factor()
        while peek() in ("*", "/"):
            operator = take()
            right = factor()
            if operator == "/" and right == 0:
                fail("division by zero")
            value = finite(value * right if operator == "*" else value / right)
        return value

    def factor():
        token = take()
        if token in ("+", "-"):
            value = factor()
            return -value if token == "-" else value
        if token == "(":
            value = expression()
            if take() != ")":
                fail("unbalanced parenthesis")
            return value
        if token is None or token in (")", "*", "/"):
            fail("an operand missing")
        if NUMBER.fullmatch(token):
            return _number(token, what, path, line)
        if token.lower() not in names:
            fail(f"unknown name '{token}'")
        return names[token.lower()]

    # Refuse deep nesting here, because Python's recursion limit would otherwise end the parse.
    try:
        value = expression()
    except RecursionError:
        value = None
    if value is None:
        fail("parentheses nested too deeply")
    if peek() == ")":
        fail("unbalanced parenthesis")
    if peek() is not None:
        fail(f"cannot read '{peek()}'")
    return value


def _value(text, names, what, path, line, leave_out=()):
    """A plain number, or the value of a quoted expression; None when it names one of leave_out."""
    if not text.startswith("'"):
        if not NUMBER.fullmatch(text):
            raise ModelError(path, f"{what}: '{text}' is not a number", line)
        return _number(text, what, path, line)
    expression = text[1:-1]
    if any(token.lower() in leave_out for token in TOKEN.findall(expression)):
        return None
    return _evaluate(expression, names, what, path, line)


def _pairs(text, path, line):
    """(name, value text) of each 'name = value' of one line."""
    pairs = []
    position = 0
    while text[position:].strip():
        match = PAIR.match(text, position)
        if not match:
            raise ModelError(path, f"cannot read '{text[position:].strip()}'", line)
        pairs.append((match.group(1).lower(), match.group(2)))
        position = match.end()
    return pairs


def _root(root):
    return Path(root) if root is not None else pdk_root() / KIT


# CORNERS
def _corner(corner, root):
    """Name -> value of every .param of section mos_CORNER of the corner file."""
    path = _root(root) / CORNERS
    lines = _read_lines(path)
    section = f"mos_{corner}".lower()

    starts = [n for n, text in enumerate(lines, 1) if re.fullmatch(rf"\s*\.lib\s+{re.escape(section)}\s*", text, re.I)]
    if not starts:
        raise ModelError(path, f"no section .LIB {section} (corner {corner})")
    if len(starts) > 1:
        raise ModelError(path, f"section {section} is given twice", starts[1])

    values = {}
    continued = False
    for number in range(starts[0] + 1, len(lines) + 1):
        text = lines[number - 1].strip()
        end = re.fullmatch(r"\.endl(\s+\S+)?", text, re.I)
        if end:
            if end.group(1) and end.group(1).strip().lower() != section:
                raise ModelError(path, f"section {section} ends with '{text}'", number)
            return values
        if not text or text.startswith("*"):
            continue
        if re.match(r"\.lib\s", text, re.I):
            break
        if re.match(r"\.include\s", text, re.I):
            continued = False
            continue
        if re.match(r"\.param\s", text, re.I) or (continued and text.startswith("+")):
            continued = True
            body = text[1:] if text.startswith("+") else text[len(".param"):]
            for name, value in _pairs(body, path, number):
                read = _value(value, values, f"section {section} {name}", path, number)
                if values.get(name, read) != read:
                    raise ModelError(path, f"{name} is given twice in section {section}, with other values", number)
                values[name] = read
            continue
        raise ModelError(path, f"section {section}: cannot read '{text}'", number)
    raise ModelError(path, f"section {section} has no .ENDL", starts[0])


# MODEL CARDS
def _card(model, corner, root):
    """The parameter file's path and name -> (value or None, text, line) of each parameter of the card."""
    path = _root(root) / PARAMETERS
    lines = _read_lines(path)
    starts = [
        n for n, text in enumerate(lines, 1)
        if (match := re.match(r"\s*\.model\s+(\S+)", text, re.I)) and match.group(1).lower() == model.lower()
    ]
    if not starts:
        raise ModelError(path, f"no .model {model}")
    if len(starts) > 1:
        raise ModelError(path, f".model {model} is given twice", starts[1])

    head = re.fullmatch(r"\s*\.model\s+\S+\s+[A-Za-z]\w*(\s.*)?", lines[starts[0] - 1], re.I)
    if not head:
        raise ModelError(path, f".model {model}: cannot read '{lines[starts[0] - 1].strip()}'", starts[0])
    body = [(starts[0], head.group(1) or "")]
    for number in range(starts[0] + 1, len(lines) + 1):
        text = lines[number - 1]
        if text.startswith("+"):
            body.append((number, text[1:]))
        elif not text.startswith("*"):
            break

    names = _corner(corner, root)
    entries = {}
    for number, text in body:
        for name, value in _pairs(text, path, number):
            read = _value(value, names, f"{model} {name}", path, number, INSTANCE)
            if name in entries:
                earlier, earlier_text, _ = entries[name]
                same = earlier == read if None not in (earlier, read) else earlier_text == value
                if not same:
                    raise ModelError(path, f"{model}: {name} is given twice, with other values", number)
                continue
            entries[name] = (read, value, number)
    return path, entries


def card(model, corner="tt", root=None):
    """Name -> value of every parameter of the model card at that corner, names in lower case as SPICE reads them.

    A parameter whose value names an instance parameter (w, l, ng, rfmode, pre_layout, ...) or SWSOA is left
    out, since it has no value before a device is placed. Any other name must be a .param of the corner section.
    """
    path, entries = _card(model, corner, root)
    return {name: value for name, (value, text, line) in entries.items() if value is not None}


# OXIDE
def oxide_capacitance(model="sg13g2_hv_nmos_psp", corner="tt", root=None):
    """Gate-oxide capacitance per area in F/m2, epsilon0 * epsroxo / toxo of the card at that corner."""
    path, entries = _card(model, corner, root)
    values = {}
    for name in ("toxo", "epsroxo"):
        if name not in entries:
            raise ModelError(path, f"{model} has no {name}")
        value, text, line = entries[name]
        if value is None:
            raise ModelError(path, f"{model} {name}: {text} names an instance parameter", line)
        if value <= 0:
            raise ModelError(path, f"{model} {name} is {value:g} at corner {corner}, not above zero", line)
        values[name] = value
    return EPSILON0 * values["epsroxo"] / values["toxo"]
