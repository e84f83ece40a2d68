# ==============================================================================
# quad_edits.py    edits applied to generated quads for checker cases
# ==============================================================================

import klayout.db as kdb

from jalon.check.extraction import Extraction
from jalon.prim.quad import ROUTE
from jalon.tech import LAYERS

# route vias of one crossing net, in the order of its path from the pinned switch
VIAS = ("outer_corner", "core_entry", "core_middle", "core_exit", "inner_corner")


def um(value, dbu):
    return int(round(value / dbu))


def tracks(layout, cell, layer):
    # horizontal track segments: boxes of the route width longer than 1 um, top first, then left
    dbu = layout.dbu
    found = []
    for shape in cell.shapes(layout.layer(*LAYERS[layer])).each():
        box = shape.box
        if box is not None and abs(box.height() * dbu - ROUTE) < 1e-6 and box.width() * dbu > 1.0:
            found.append(shape)
    return sorted(found, key=lambda s: (-s.box.center().y, s.box.center().x))


def levels(layout, cell, layer):
    # the leftmost track segment on the upper and on the lower track
    found = tracks(layout, cell, layer)
    top, bottom = found[0].box.center().y, found[-1].box.center().y
    return (next(s for s in found if s.box.center().y == top),
            min((s for s in found if s.box.center().y == bottom), key=lambda s: s.box.center().x))


def frame(quad):
    rows = quad._rows
    axis = (rows["s3"].x_right + rows["s4"].x_left) / 2
    floor = min(g.bottom for g in rows.values())
    return rows, axis, floor


def route_vias(layout, cell, quad, net):
    # via1 cuts of the net's route, in the order of VIAS, found at the places the generator drew them
    dbu = layout.dbu
    axis = quad._frame.axis
    cuts = list(cell.shapes(layout.layer(*LAYERS["via1"])).each())
    found = []
    for item in quad._path(net, quad._frame):
        if item[0] == "via":
            point = kdb.Point(um(axis + item[1], dbu), um(item[2], dbu))
            found.append(next(s for s in cuts if s.box.contains(point)))
    return dict(zip(VIAS, found))


def ending_at(layout, cell, layer, x, y):
    # the route segment of a layer whose end square is centred on (x, y)
    dbu = layout.dbu
    half = um(ROUTE / 2, dbu)
    for shape in cell.shapes(layout.layer(*LAYERS[layer])).each():
        box = shape.box
        if box is None or box.width() * dbu <= 1.0:
            continue
        if box.left == um(x, dbu) - half or box.right == um(x, dbu) + half:
            if box.center().y == um(y, dbu):
                return shape
    raise ValueError(f"no {layer} segment ends at ({x}, {y})")


def switch_shapes(layout, cell, quad, label):
    # diffusion of the switch's row and the upright poly of its fingers
    dbu = layout.dbu
    geometry = quad._rows[label]
    found = []
    for name in ("diff", "poly"):
        for shape in cell.shapes(layout.layer(*LAYERS[name])).each():
            box = shape.box
            if box is None or not geometry.x_left <= box.center().x * dbu <= geometry.x_right:
                continue
            if name == "diff" or (box.height() > box.width() and box.height() * dbu > 0.4):
                found.append(shape)
    return found


def apply(quad, path, case):
    edit = case["edit"]
    if edit == "none":
        return
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    dbu = layout.dbu
    rows, axis, floor = frame(quad)

    if edit == "stretch":
        # out_p's met1 runs on the upper track from its outer riser and out_n's on the lower track
        # to its inner riser: each grows at its left end
        upper, lower = levels(layout, cell, "met1")
        shape = upper if case["net"] == "out_p" else lower
        box = shape.box
        shape.box = kdb.Box(box.left - um(case["dx"], dbu), box.bottom, box.right, box.top)

    elif edit == "trade":
        # One met1 track grows at its left end while another met1 track of the same net shrinks as
        # much where it ends under a met2 riser: out_p's upper track with its lower track to S4, or
        # out_n's lower track with its upper track from S2.
        upper, lower = levels(layout, cell, "met1")
        net = case.get("net", "out_p")
        track = upper if net == "out_p" else lower
        grow = um(case["dx"], dbu)
        box = track.box
        track.box = kdb.Box(box.left - grow, box.bottom, box.right, box.top)
        f = quad._frame
        x, y = (f.riser["s4"][0], f.lower) if net == "out_p" else (f.riser["s2"][0], f.upper)
        other = ending_at(layout, cell, "met1", f.axis + x, y)
        box = other.box
        other.box = kdb.Box(box.left, box.bottom, box.right - grow, box.top)

    elif edit == "extra_via":
        # a via on a track where the other layer is absent: out_p's met2 on the lower track between
        # the core's right upright and its edge, out_n's met1 on the lower track by its inner riser
        upper, lower = levels(layout, cell, "met1")
        if case["net"] == "out_p":
            f = quad._frame
            from jalon.prim.quad import CORE_HALF, CORE_STEP
            x = um(f.axis + CORE_HALF + CORE_STEP / 2, dbu)
            y = um(f.lower, dbu)
        else:
            box = lower.box
            x = box.left + um(0.2 + 0.4, dbu)
            y = box.center().y
        half = um(0.075, dbu)
        cell.shapes(layout.layer(*LAYERS["via1"])).insert(kdb.Box(x - half, y - half, x + half, y + half))

    elif edit == "clock_over":
        # a ph1 strap on met3, dropped from the ph1 line past one out riser
        def box(name, x0, y0, x1, y1):
            cell.shapes(layout.layer(*LAYERS[name])).insert(
                kdb.Box(um(x0, dbu), um(y0, dbu), um(x1, dbu), um(y1, dbu)))

        low, high, y = rows["s1"].spans["ph1"][0], rows["s2"].spans["ph1"][1], rows["s1"].spans["ph1"][2]
        upper = quad._frame.upper
        if case["side"] == "left":
            contact, riser = low, rows["s1"].x_left - 0.6
        else:
            contact, riser = high, rows["s2"].x_right + 0.6
        box("via2", contact - 0.1, y - 0.1, contact + 0.1, y + 0.1)
        box("met3", min(contact, riser) - 0.165, y - 0.165, max(contact, riser) + 0.165, y + 0.165)
        box("met3", riser - 0.165, upper - 0.6, riser + 0.165, y + 0.165)

    elif edit == "remove_via":
        route_vias(layout, cell, quad, case["net"])[case["via"]].delete()

    elif edit == "delete_switch":
        for shape in switch_shapes(layout, cell, quad, case["switch"]):
            shape.delete()

    else:
        raise ValueError(f"unknown edit '{edit}'")
    layout.write(str(path))
