# ==============================================================================
# gds.py    reading one top cell from a GDS file
# ==============================================================================

import os

import klayout.db as kdb


class LayoutError(ValueError):
    """The GDS can't be read."""


def read_layout(path, cell=None):
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise LayoutError(f"{path}: empty file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unreadable"
        raise LayoutError(f"{path}: unreadable GDS ({reason})") from None
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise LayoutError(f"{path}: no cell named '{cell}'")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops) or "none"
            raise LayoutError(f"{path}: expected one top cell, found {names}; name one with --cell")
        top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path}: cell '{top.name}' is empty")
    return layout, top
