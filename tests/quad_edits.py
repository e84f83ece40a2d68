# ==============================================================================
# quad_edits.py    edits applied to generated quads for checker cases
# ==============================================================================

import klayout.db as kdb

from jalon.check.extraction import Extraction
from jalon.prim.quad import ROUTE
from jalon.tech import LAYERS

# route vias of one crossing net, named along its path from the pinned switch
VIAS = ("first_landing", "first_corner", "jog", "second_corner", "second_landing")


def um(value, dbu):
    return int(round(value / dbu))


def tracks(layout, cell, layer):
    # horizontal track segments: boxes of the route width longer than 1 um
    dbu = layout.dbu
    found = []
    for shape in cell.shapes(layout.layer(*LAYERS[layer])).each():
        box = shape.box
        if box is not None and abs(box.height() * dbu - ROUTE) < 1e-6 and box.width() * dbu > 1.0:
            found.append(shape)
    return sorted(found, key=lambda s: -s.box.center().y)


def frame(quad):
    rows = quad._rows
    axis = (rows["s3"].x_right + rows["s4"].x_left) / 2
    floor = min(g.bottom for g in rows.values())
    return rows, axis, floor


def route_vias(layout, cell, quad, net):
    # via1 cuts of the net beyond the rows' ends or below them, in the order of VIAS
    dbu = layout.dbu
    rows, axis, floor = frame(quad)
    extraction = Extraction(layout, cell)
    landings, track = [], []
    for shape in cell.shapes(layout.layer(*LAYERS["via1"])).each():
        x, y = shape.box.center().x * dbu, shape.box.center().y * dbu
        if extraction.net_at(extraction.regions["met1"], x, y) != net:
            continue
        if y < floor:
            track.append(shape)
        elif not any(g.x_left <= x <= g.x_right for g in rows.values()):
            landings.append(shape)
    outward = lambda s: -abs(s.box.center().x * dbu - axis)
    landings.sort(key=outward)
    upper = sorted((s for s in track if s.box.center().y == max(v.box.center().y for v in track)), key=outward)
    lower = [s for s in track if s not in upper]
    return dict(zip(VIAS, [landings[0], *upper, *lower, landings[1]]))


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
        # out_p's met1 runs on the upper track and out_n's on the lower one
        upper, lower = tracks(layout, cell, "met1")
        shape = upper if case["net"] == "out_p" else lower
        box = shape.box
        shape.box = kdb.Box(box.left - um(case["dx"], dbu), box.bottom, box.right, box.top)

    elif edit == "trade":
        # One met1 track grows at its outer end while a met1 riser of the same net shrinks as
        # much under a met2 track: out_p's upper track with its riser to S4, or out_n's lower
        # track with its riser from S2.
        upper, lower = tracks(layout, cell, "met1")
        track = upper if case.get("net", "out_p") == "out_p" else lower
        grow = um(case["dx"], dbu)
        box = track.box
        track.box = kdb.Box(box.left - grow, box.bottom, box.right, box.top)
        shapes = cell.shapes(layout.layer(*LAYERS["met1"]))
        risers = [s for s in shapes.each() if s.box is not None and abs(s.box.width() * dbu - ROUTE) < 1e-6
                  and s.box.height() * dbu > 1.0 and s.box.top * dbu > floor and s.box.center().x * dbu > axis]
        pick = min if track is upper else max
        riser = pick(risers, key=lambda s: s.box.center().x)
        box = riser.box
        riser.box = kdb.Box(box.left, box.bottom + grow, box.right, box.top)

    elif edit == "extra_via":
        upper, lower = tracks(layout, cell, "met1")
        met2 = tracks(layout, cell, "met2")
        if case["net"] == "out_p":
            box = next(s.box for s in met2 if s.box.center().y == lower.box.center().y)
            x = box.right - um(0.2 + 0.4, dbu)
        else:
            box = lower.box
            x = box.left + um(0.2 + 0.4, dbu)
        half = um(0.075, dbu)
        y = box.center().y
        cell.shapes(layout.layer(*LAYERS["via1"])).insert(kdb.Box(x - half, y - half, x + half, y + half))

    elif edit == "clock_over":
        # a ph1 strap on met3, dropped from the ph1 line past one out riser
        def box(name, x0, y0, x1, y1):
            cell.shapes(layout.layer(*LAYERS[name])).insert(
                kdb.Box(um(x0, dbu), um(y0, dbu), um(x1, dbu), um(y1, dbu)))

        low, high, y = rows["s1"].spans["ph1"][0], rows["s2"].spans["ph1"][1], rows["s1"].spans["ph1"][2]
        upper = tracks(layout, cell, "met1")[0].box.center().y * dbu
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
