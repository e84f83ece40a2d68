# ==============================================================================
# logic.py    logic gates on marked diffusion chains
# ==============================================================================

from ..tech import LAYERS
from .extraction import CheckError

SLACK = 1     # database units on each edge of a marker box


def edges(box):
    return box.left, box.bottom, box.right, box.top


def same_box(first, second, slack=SLACK):
    return all(abs(a - b) <= slack for a, b in zip(edges(first), edges(second)))


def corners(extraction, box):
    x0, y0, x1, y1 = (extraction.um(v) for v in edges(box))
    return f"({x0:.3f}, {y0:.3f}; {x1:.3f}, {y1:.3f})"


def split_logic(extraction, gates, marked):
    # gates on a chain whose marker box the cell carries, and the rest
    layer = "/".join(map(str, LAYERS["marker"]))
    boxes, outlines = extraction.marker_boxes()

    # The kit draws arrows and outlines on its text layer, so without the logic text only
    # rectangles are taken for marker boxes.
    if not marked:
        if boxes:
            raise CheckError(f"the marker layer {layer} holds a box at {corners(extraction, boxes[0])} but the "
                             f"cell carries no 'logic' marker text")
        return [], list(gates)
    if outlines:
        raise CheckError(f"the marker layer {layer} holds a shape at {corners(extraction, outlines[0])} "
                         f"that is not a box")
    if not boxes:
        raise CheckError(f"the cell carries the 'logic' marker text but no box on the marker layer {layer}")

    # each box on one chain
    chains = [polygon.bbox() for polygon in extraction.diffusions()]
    rows = set()
    for box in boxes:
        found = [row for row, chain in enumerate(chains) if same_box(box, chain)]
        if not found:
            raise CheckError(f"the marker box {corners(extraction, box)} is the bounding box of no diffusion")
        rows.update(found)
    return [g for g in gates if g.row in rows], [g for g in gates if g.row not in rows]


def logic_findings(gates):
    return [f"floats: logic gate at ({gate.x:.3f}, {gate.y:.3f}) has no gate contact"
            for gate in gates if gate.floats]
