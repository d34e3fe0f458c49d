from zebwire import pcell
from zebwire.geometry import Box, Drawing, lengths, snap
from zebwire.tech import Tech

KINDS = ("ptap1", "ntap1")


def least_width(kind, tech):
    """um: the narrowest ring of kind that the kit draws clean."""
    least = tech.rule(f"{kind}_minLW")
    if kind == "ntap1":
        # the PCell draws nBuLay as wide as its NWell, and NBL.a holds that width
        least = max(least, tech.drc_rule("NBL_a"))
    return least


def guardring(layout, cell, box, width=None, tech=None, kind="ptap1", net=None):
    """Draw the ring in cell with its inner edge on box; return the ring's outer box.

    The ring is four tap PCells of kind, ptap1 for a substrate ring or ntap1 for a well ring.
    The bottom and top run the full width and the sides abut them, so the diffusion is one
    closed ring, and for ntap1 so are the PCells' own NWell and nBuLay. A Metal1 ring over all
    four is the strap. With net, the strap's bottom side is a pin of that net.
    """
    tech = tech or Tech()
    if kind not in KINDS:
        raise ValueError(f"guard ring kind {kind!r} is neither ptap1 nor ntap1")
    if width is not None:
        lengths("guard ring", width=width)
    least = least_width(kind, tech)
    width = snap(width if width is not None else least, up=True)
    if width < least - 1e-9:
        raise ValueError(f"guard ring width {width:g} um is under the {kind} minimum of {least:g} um")
    inner = Box(snap(box.left), snap(box.bottom), snap(box.right, up=True), snap(box.top, up=True))
    outer = inner.grown(width)
    draw = Drawing(layout, cell, tech)
    if kind == "ntap1":
        _well_ring(layout, cell, draw, _sides(inner, outer), net)
        return outer

    # TAPS
    # The ptap1 lines are kept as they were, because the planted input_pair faults patch them.
    pieces = [
        Box(outer.left, outer.bottom, outer.right, inner.bottom),
        Box(outer.left, inner.top, outer.right, outer.top),
        Box(outer.left, inner.bottom, inner.left, inner.top),
        Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for piece in pieces:
        tap = pcell.place(layout, "ptap1", w=pcell.length(piece.width), l=pcell.length(piece.height))
        cell.insert(pcell.db.DCellInstArray(tap.cell_index(), pcell.db.DTrans(pcell.db.DVector(piece.left, piece.bottom))))

    # STRAP
    for piece in pieces:
        draw.rect("Metal1", piece)
    if net is not None:
        draw.pin("Metal1", pieces[0], net)
    return outer


def _sides(inner, outer):
    """Bottom, top, left and right, the bottom and top over the full width."""
    return [
        Box(outer.left, outer.bottom, outer.right, inner.bottom),
        Box(outer.left, inner.top, outer.right, outer.top),
        Box(outer.left, inner.bottom, inner.left, inner.top),
        Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def _well_ring(layout, cell, draw, pieces, net):
    for piece in pieces:
        tap = pcell.place(layout, "ntap1", w=pcell.length(piece.width), l=pcell.length(piece.height))
        cell.insert(pcell.db.DCellInstArray(tap.cell_index(), pcell.db.DTrans(pcell.db.DVector(piece.left, piece.bottom))))
        draw.rect("Metal1", piece)
    if net is not None:
        draw.pin("Metal1", pieces[0], net)
