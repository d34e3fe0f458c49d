import math
import re
from pathlib import Path

BOLTZMANN = 1.380649e-23
FINGER = re.compile(r"_\d+$")
KIND = re.compile(r"^[a-z]\.")


class NoiseError(ValueError):
    """A noise output that is missing, garbled or does not add up."""


# ASCII RAW FILE
def read_raw(path):
    """(names, points) of an ngspice ascii raw file of one real plot, points as lists in the names' order."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise NoiseError(f"{path}: no such file") from None
    header = {}
    names = []
    index = 0
    while index < len(lines) and lines[index].strip() != "Values:":
        key, colon, value = lines[index].partition(":")
        if colon and key.strip() != "Variables":
            header[key.strip()] = value.strip()
        elif key.strip() == "Variables":
            index += 1
            while index < len(lines) and lines[index].startswith("\t"):
                fields = lines[index].split()
                if len(fields) < 2 or not fields[0].isdigit() or int(fields[0]) != len(names):
                    raise NoiseError(f"{path}: cannot read variable line '{lines[index].strip()}'")
                names.append(fields[1])
                index += 1
            continue
        index += 1
    if index == len(lines):
        raise NoiseError(f"{path}: no Values section")
    if "complex" in header.get("Flags", ""):
        raise NoiseError(f"{path}: complex data, expected a real plot")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count") from None
    if count != len(names) or count < 2:
        raise NoiseError(f"{path}: {len(names)} variables listed against a count of {count}")

    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    rows = []
    for point in range(points):
        chunk = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if chunk[0] != str(point):
            raise NoiseError(f"{path}: point {point} is numbered '{chunk[0]}'")
        try:
            row = [float(token) for token in chunk[1:]]
        except ValueError:
            raise NoiseError(f"{path}: cannot read a number of point {point}") from None
        if not all(math.isfinite(value) for value in row):
            raise NoiseError(f"{path}: a value of point {point} is not a finite number")
        rows.append(row)
    return names, rows


# GENERATORS
def device_totals(values):
    """Each device's own total from ngspice's noise names, without the parts that follow it."""
    devices = {}
    last = None
    for name in sorted(values):
        if last is not None and name.startswith(last + "_"):
            continue
        devices[name] = values[name]
        last = name
    return devices


def component(device):
    """The instance of the block or the bench that a generator belongs to, fingers taken together."""
    path = KIND.sub("", device.removeprefix("onoise_"))
    parts = path.split(".")
    name = parts[1] if parts[0] == "xdut" and len(parts) > 1 else parts[0]
    return FINGER.sub("", name)


def figure(names, rows, t0, rs):
    """NF over the band and each component's share of F-1 at the frequency of the worst NF."""
    if not (math.isfinite(t0) and t0 > 0 and math.isfinite(rs) and rs > 0):
        raise NoiseError(f"t0 {t0} and rs {rs} must be positive")
    needed = ("frequency", "inoise_spectrum", "onoise_spectrum")
    missing = [name for name in needed if name not in names]
    if missing:
        raise NoiseError("no vector " + ", ".join(missing))
    if not rows:
        raise NoiseError("no frequency point")
    column = {name: index for index, name in enumerate(names)}
    source = 4 * BOLTZMANN * t0 * rs
    factors = [1 + row[column["inoise_spectrum"]] ** 2 / source for row in rows]
    worst = max(range(len(rows)), key=lambda point: factors[point])
    row = rows[worst]

    generators = {name: row[index] ** 2 for name, index in column.items()
                  if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = device_totals(generators)
    total = row[column["onoise_spectrum"]] ** 2
    if not devices or abs(sum(devices.values()) - total) > 0.01 * total:
        raise NoiseError(f"the generators add up to {sum(devices.values()):.6g} V^2/Hz, "
                         f"against an output noise of {total:.6g} V^2/Hz")
    shares = {}
    for device, power in devices.items():
        name = component(device)
        shares[name] = shares.get(name, 0.0) + power / total * (factors[worst] - 1)
    return {
        "nf_max_db": 10 * math.log10(factors[worst]),
        "nf_min_db": 10 * math.log10(min(factors)),
        "frequency": row[column["frequency"]],
        "shares": dict(sorted(shares.items(), key=lambda item: (-item[1], item[0]))),
    }
