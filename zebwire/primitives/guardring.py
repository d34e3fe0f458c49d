from zebwire import pcell
from zebwire.geometry import Box, Drawing, snap
from zebwire.tech import Tech


def guardring(layout, cell, box, width=None, tech=None):
    """Draw the ring in cell with its inner edge on box; return the ring's outer box.

    The ring is four ptap1 PCells: the bottom and top run the full width and the sides abut
    them, so the diffusion is one closed ring. A Metal1 ring over all four is the strap.
    """
    tech = tech or Tech()
    width = snap(width if width is not None else tech.rule("ptap1_minLW"), up=True)
    least = tech.rule("ptap1_minLW")
    if width < least - 1e-9:
        raise ValueError(f"guard ring width {width:g} um is under the ptap1 minimum of {least:g} um")
    inner = Box(snap(box.left), snap(box.bottom), snap(box.right, up=True), snap(box.top, up=True))
    outer = inner.grown(width)
    draw = Drawing(layout, cell, tech)

    # TAPS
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
    return outer
