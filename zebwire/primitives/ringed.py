import json
from pathlib import Path

from zebwire import pcell
from zebwire.geometry import Box, Drawing, snap
from zebwire.primitives.guardring import guardring
from zebwire.tech import Tech

RING_CLEARANCE = 1.0    # um from the array to the ptap1 ring
PIN = 1.0               # um of a column's top end that carries its pin
KINDS = ("nmosHV", "pmosHV", "rppd", "cmim")
BODY = {"nmosHV": "B", "pmosHV": "B", "rppd": "BN"}    # the record's body terminal of each kind
OFF_SUBSTRATE = {"cmim"}    # devices that need no substrate tie


class RingError(ValueError):
    """An array that cannot be finished as asked."""


def ringed(layout, name, inner, built, net="vss", well=None, tech=None):
    """The array inner, as mirror, diffpair, rppd_array or cmim_array return it with built, placed
    at the origin of a new top cell name inside a ptap1 ring on net, its ports pinned at their
    column tops.

    A pmosHV array first gets an ntap1 ring on well, the net of its NWell. Source rails on the
    net of a ring, and an rppd array's tie bars, run on to that ring. With net None no ring is
    drawn, which only an array of devices off the substrate (cmim) may ask. Returns the top cell
    and its record.
    """
    tech = tech or Tech()
    sources = _judge(name, built, net, well)

    # TOP CELL
    top = layout.create_cell(name)
    drawing = Drawing(layout, top, tech)
    top.insert(pcell.db.DCellInstArray(inner.cell_index(), pcell.db.DTrans()))
    rails = built.get("rails", [])
    rings = []

    # WELL RING
    if well is not None:
        inside = _well_ring(layout, top, tech, well)
        if well in sources:
            for rail in rails:
                drawing.rect("Metal1", Box(inside.left, rail.bottom, inside.right, rail.top))
        rings.append("ntap1")

    # SUBSTRATE RING
    if net is not None:
        content = Box.of(top.dbbox())
        outer = guardring(layout, top, content.grown(RING_CLEARANCE), tech=tech)
        width = snap((outer.width - content.width) / 2 - RING_CLEARANCE)
        inside = outer.grown(-width)
        if net in sources:
            for rail in rails:
                drawing.rect("Metal1", Box(inside.left, rail.bottom, inside.right, rail.top))
        for bar in built.get("ties", []):
            if bar.left < 0:
                drawing.rect("Metal1", Box(inside.left, bar.bottom, bar.right, bar.top))
            else:
                drawing.rect("Metal1", Box(bar.left, bar.bottom, inside.right, bar.top))
        rings.append("ptap1")

    # PINS
    for port, (layer, box) in built["ports"].items():
        drawing.pin(layer, Box(box.left, box.top - PIN, box.right, box.top), port)
    if net is not None:
        drawing.pin("Metal1", Box(outer.left, outer.bottom, outer.right, inside.bottom), net)

    record = {"cell": name, "rings": rings, "devices": built["devices"], "arrays": [built["array"]]}
    return top, record


def _judge(name, built, net, well):
    """The source nets of built's devices, or RingError for input that ringed() cannot draw right."""
    if not isinstance(built, dict):
        raise RingError(f"{name}: built is {type(built).__name__}, not the dict that the array primitive returns")
    for key in ("devices", "array", "ports"):
        if key not in built:
            raise RingError(f"{name}: built has no '{key}'; give the dict that mirror, diffpair, rppd_array "
                            "or cmim_array returns")
    for key, value in (("net", net), ("well", well)):
        if value is not None and (not isinstance(value, str) or not value):
            raise RingError(f"{name}: {key} = {value!r}: give a net name, or None")

    kinds = {}
    for device in built["devices"]:
        if not isinstance(device, dict) or not isinstance(device.get("nets"), dict):
            raise RingError(f"{name}: device {device!r} has no nets")
        kind = device.get("pcell")
        if kind not in KINDS:
            raise RingError(f"{name}: device {device.get('name')} is a {kind}; ringed takes arrays of "
                            f"{', '.join(KINDS)}")
        kinds.setdefault(kind, set()).add(device["nets"].get(BODY.get(kind)))
    sources = {device["nets"]["S"] for device in built["devices"] if "S" in device["nets"]}
    if built.get("rails") and len(sources) != 1:
        raise RingError(f"{name}: the rails need one source net, and the devices give {sorted(sources)}")

    # SUBSTRATE, tied by the ptap1 ring
    if net is None:
        tied = sorted(set(kinds) - OFF_SUBSTRATE)
        if tied:
            raise RingError(f"{name}: net = None: the {' and '.join(tied)} devices sit on the substrate, "
                            "which needs a ptap1 ring, so give its net")
    for kind in ("nmosHV", "rppd"):
        bodies = kinds.get(kind, set())
        if net is not None and bodies and bodies != {net}:
            raise RingError(f"{name}: net = {net!r}: the {kind} bodies are on {', '.join(sorted(bodies))}, the "
                            "substrate that the ptap1 ring ties, so net must be that")

    # WELL, tied by the ntap1 ring
    wells = kinds.get("pmosHV", set())
    if well is not None and not wells:
        raise RingError(f"{name}: well = {well!r}: only a pmosHV array sits in an NWell, and this one has "
                        f"{', '.join(sorted(kinds))} devices only")
    if wells and well is None:
        raise RingError(f"{name}: the pmosHV devices need an ntap1 ring on their NWell: give well, their body "
                        f"net ({', '.join(sorted(wells))})")
    if wells and wells != {well}:
        raise RingError(f"{name}: well = {well!r}: the pmosHV bodies are on {', '.join(sorted(wells))}, so well "
                        "must be that")
    if well is not None and well == net:
        raise RingError(f"{name}: well = {well!r} is also the substrate ring's net, which would tie the NWell "
                        "to the substrate")
    if wells and built.get("rails") and sources != {well}:
        raise RingError(f"{name}: the pmosHV source rails are ntap1 well ties, so their net "
                        f"{', '.join(sorted(sources))} must be well = {well!r}")
    return sources


def _well_ring(layout, top, tech, net):
    """An ntap1 ring on net around what top holds, in one NWell with the array's; returns the
    box inside the ring."""
    content = Box.of(top.dbbox())

    # The rails' own ntap1 draw nBuLay out to the array's edge, so the ring's nBuLay is kept
    # the same-net nBuLay space (NBL.b) away from theirs.
    gap = snap(tech.drc_rule("NBL_b") + tech.rule("NW_e"), up=True)
    outer = guardring(layout, top, content.grown(gap), tech=tech, kind="ntap1", net=net)
    width = snap((outer.width - content.width) / 2 - gap)
    Drawing(layout, top, tech).rect("NWell", outer.grown(tech.rule("NW_e")))
    return outer.grown(-width)


def write(layout, cell, record, folder):
    """cell as folder/NAME.gds with its record beside it as folder/NAME.json; returns both paths.

    Every other top cell of layout is pruned first, so the GDS holds cell and what it places.
    """
    if not isinstance(record, dict):
        raise RingError(f"the record of {cell.name!r} is a {type(record).__name__}, not a dict")
    if record.get("cell") != cell.name:
        raise RingError(f"the record names cell {record.get('cell')!r}, not {cell.name!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for other in [found for found in layout.each_cell() if found.is_top() and found.cell_index() != cell.cell_index()]:
        other.prune_cell()
    gds, json_path = folder / f"{cell.name}.gds", folder / f"{cell.name}.json"
    layout.write(str(gds))
    json_path.write_text(json.dumps(record, indent=1) + "\n")
    return gds, json_path
