# ==============================================================================
# draw.py    klayout.db canvas and transistor finger rows
# ==============================================================================

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from .tech import LAYERS, RULES, Device, snap

DBU = 0.001


# ------------------------------------------------------------------------------
# canvas
# ------------------------------------------------------------------------------

class Canvas:
    def __init__(self, name, layout=None):
        self.layout = layout or kdb.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            number, datatype = LAYERS[name]
            self._index[name] = self.layout.layer(number, datatype)
        return self._index[name]

    @staticmethod
    def to_dbu(value):
        return int(round(value / DBU))

    def box(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        shape = kdb.Box(self.to_dbu(x0), self.to_dbu(y0), self.to_dbu(x1), self.to_dbu(y1))
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def square(self, layer, x, y, size):
        half = size / 2
        return self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer(layer)).insert(kdb.Text(text, self.to_dbu(x), self.to_dbu(y)))

    def pin(self, metal, text, x0, y0, x1, y1):
        self.box(f"{metal}_pin", x0, y0, x1, y1)
        self.label(f"{metal}_label", text, (x0 + x1) / 2, (y0 + y1) / 2)

    def bbox(self):
        box = self.cell.bbox()
        return box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU

    def write(self, path):
        self.layout.write(str(path))


# ------------------------------------------------------------------------------
# contact stacks
# ------------------------------------------------------------------------------

def grid_steps(value, up=False):
    steps = value / RULES["grid"]
    return math.ceil(steps - 1e-6) if up else int(round(steps))


def cut_positions(start, stop, size, space, margin):
    # centres of as many cuts as fit between start and stop, centred
    # Counted in whole grid steps, because snapping each centre alone rounds halves to even and
    # lets the pitch alternate a grid step short of the cut spacing.
    size_steps, space_steps = grid_steps(size), grid_steps(space)
    low = grid_steps(start) + grid_steps(margin, up=True)
    span = grid_steps(stop) - grid_steps(margin, up=True) - low
    count = (span + space_steps) // (size_steps + space_steps)
    if count < 1:
        return []
    slack = span - count * size_steps - (count - 1) * space_steps
    first = low + slack // 2
    return [round((first + i * (size_steps + space_steps)) * RULES["grid"] + size / 2, 4) for i in range(count)]


def via1_pad(canvas, x, y):
    size = RULES["via1_size"]
    canvas.square("via1", x, y, size)
    m1 = RULES["met1_via1_enclosure"]
    m2 = RULES["met2_via1_enclosure"]
    canvas.box("met1", x - size / 2 - 0.055, y - size / 2 - m1, x + size / 2 + 0.055, y + size / 2 + m1)
    canvas.box("met2", x - size / 2 - m2, y - size / 2 - 0.055, x + size / 2 + m2, y + size / 2 + 0.055)


def via2_pad(canvas, x, y):
    size = RULES["via2_size"]
    canvas.square("via2", x, y, size)
    m2 = RULES["met2_via2_enclosure"]
    m3 = RULES["met3_via2_enclosure"]
    canvas.box("met2", x - size / 2 - 0.04, y - size / 2 - m2, x + size / 2 + 0.04, y + size / 2 + m2)
    canvas.box("met3", x - size / 2 - m3, y - size / 2 - m3, x + size / 2 + m3, y + size / 2 + m3)


def poly_contact(canvas, x, y):
    # licon on poly, li pad, mcon and met1 pad, with npc around the cut
    size = RULES["licon_size"]
    enclosure = RULES["poly_licon_enclosure"]
    canvas.square("licon", x, y, size)
    canvas.square("poly", x, y, size + 2 * enclosure)
    canvas.square("li", x, y, size + 2 * RULES["li_licon_enclosure"])
    canvas.square("npc", x, y, size + 2 * RULES["npc_licon_enclosure"])


def mcon_pad(canvas, x, y):
    size = RULES["mcon_size"]
    canvas.square("mcon", x, y, size)
    canvas.box("met1", x - size / 2 - 0.03, y - size / 2 - RULES["met1_mcon_enclosure"],
               x + size / 2 + 0.03, y + size / 2 + RULES["met1_mcon_enclosure"])


# ------------------------------------------------------------------------------
# finger row
# ------------------------------------------------------------------------------

@dataclass
class Row:
    gates:  list                     # gate net of each finger, left to right
    strips: list                     # net of each diffusion strip, one more than gates
    groups: list = field(default_factory=list)   # (first, last) gate indices joined by a poly bar


@dataclass
class RowGeometry:
    gate_x:     list
    strip_x:    list
    x_left:     float
    x_right:    float
    bus_y:      dict
    gate_bus_y: dict
    tap_y:      tuple
    spans:      dict
    top:        float
    bottom:     float
    devices:    list


def strip_width(outer, l=None):
    inner = 2 * RULES["licon_gate_space"] + RULES["licon_size"]
    if l is not None:
        # a gate contact pad is wider than a short gate, so the strip grows to keep poly.2 to the next gate
        pad = RULES["licon_size"] + 2 * RULES["poly_licon_enclosure"]
        inner = max(inner, RULES["poly_space"] + pad / 2 - l / 2)
    if outer:
        return snap(max(RULES["diff_past_gate"],
                        RULES["licon_gate_space"] + RULES["licon_size"] + RULES["diff_licon_enclosure"]) + 0.005)
    return snap(inner)


def draw_row(canvas, dev: Device, w, l, row: Row, y0=0.0, strip_buses=(), gate_buses=(), tie_nets=(),
             body="b", x0=0.0):
    """Draw one row of fingers on shared diffusion, buses below and gate buses above."""
    sd_inner = strip_width(False, l)
    sd_outer = strip_width(True)
    pitch = snap(l + sd_inner)
    count = len(row.gates)

    # x positions
    gate_x = []
    x = x0 + sd_outer + l / 2
    for _ in range(count):
        gate_x.append(snap(x))
        x += pitch
    strip_x = [snap(x0 + sd_outer / 2)]
    strip_x += [snap(gate_x[i] + pitch / 2) for i in range(count - 1)]
    x_right = snap(gate_x[-1] + l / 2 + sd_outer)
    strip_x.append(snap(x_right - sd_outer / 2))

    # diffusion, implant, well
    canvas.box("diff", x0, y0, x_right, y0 + w)
    implant_diff = "nsdm" if dev.polarity == "n" else "psdm"
    implant_tap = "psdm" if dev.polarity == "n" else "nsdm"
    enc = RULES["implant_enclosure"]
    canvas.box(implant_diff, x0 - enc, y0 - enc, x_right + enc, y0 + w + enc)

    # gates and bars
    e = 0.25
    bar_bottom = y0 + w + e
    bar_height = RULES["licon_size"] + 2 * RULES["poly_licon_enclosure"]
    bar_top = bar_bottom + bar_height
    contact_y = snap(bar_bottom + bar_height / 2)
    for gx in gate_x:
        canvas.box("poly", gx - l / 2, y0 - RULES["poly_endcap"], gx + l / 2, bar_bottom)
    groups = row.groups or [(i, i) for i in range(count)]
    gate_contacts = []
    for first, last in groups:
        net = row.gates[first]
        left = gate_x[first] - l / 2
        right = gate_x[last] + l / 2
        if net in tie_nets:
            # tied-off group: contact above the outer strip next to the group
            side = last + 1 if last == count - 1 else first
            cx = strip_x[side]
            left = min(left, cx - bar_height / 2)
            right = max(right, cx + bar_height / 2)
            canvas.box("poly", left, bar_bottom, right, bar_top)
            poly_contact(canvas, cx, contact_y)
            canvas.box("li", cx - RULES["li_width"] / 2, y0, cx + RULES["li_width"] / 2, contact_y)
            continue
        cx = snap((gate_x[first] + gate_x[last]) / 2)
        canvas.box("poly", left, bar_bottom, right, bar_top)
        poly_contact(canvas, cx, contact_y)
        mcon_pad(canvas, cx, contact_y)
        gate_contacts.append((cx, net))

    # strips: licon column, li, mcon column, met1 strap
    licon = RULES["licon_size"]
    mcon = RULES["mcon_size"]
    cuts = cut_positions(y0, y0 + w, licon, RULES["licon_space"], RULES["diff_licon_enclosure"])
    li_bottom = cuts[0] - licon / 2 - RULES["li_licon_enclosure"]
    li_top = cuts[-1] + licon / 2 + RULES["li_licon_enclosure"]
    mcons = cut_positions(li_bottom, li_top, mcon, RULES["mcon_space"], 0.0)
    strap_top = mcons[-1] + mcon / 2 + RULES["met1_mcon_enclosure"]
    for sx in strip_x:
        for cy in cuts:
            canvas.square("licon", sx, cy, licon)
        canvas.box("li", sx - RULES["li_width"] / 2, li_bottom, sx + RULES["li_width"] / 2, li_top)
        for cy in mcons:
            canvas.square("mcon", sx, cy, mcon)

    # buses below
    bus_pitch = 0.6
    bus_y = {}
    for k, net in enumerate(strip_buses):
        bus_y[net] = snap(y0 - RULES["poly_endcap"] - 0.45 - k * bus_pitch)
    strap = 0.26
    for sx, net in zip(strip_x, row.strips):
        by = bus_y[net]
        canvas.box("met1", sx - strap / 2, by - 0.16, sx + strap / 2, strap_top)
        via1_pad(canvas, sx, by)
    spans = {}
    for net, by in bus_y.items():
        xs = [sx for sx, n in zip(strip_x, row.strips) if n == net]
        canvas.box("met2", min(xs) - 0.16, by - 0.16, max(xs) + 0.16, by + 0.16)
        spans[net] = (min(xs), max(xs), by)

    # gate buses above
    gate_bus_y = {}
    for k, net in enumerate(gate_buses):
        gate_bus_y[net] = snap(contact_y + 0.6 + k * bus_pitch)
    for cx, net in gate_contacts:
        by = gate_bus_y[net]
        canvas.box("met1", cx - strap / 2, contact_y - 0.145, cx + strap / 2, by + 0.16)
        via1_pad(canvas, cx, by)
    for net, by in gate_bus_y.items():
        xs = [cx for cx, n in gate_contacts if n == net]
        if xs:
            canvas.box("met2", min(xs) - 0.16, by - 0.16, max(xs) + 0.16, by + 0.16)
            spans[net] = (min(xs), max(xs), by)

    # npc band over the poly contacts
    npc = RULES["npc_licon_enclosure"]
    canvas.box("npc", x0, contact_y - licon / 2 - npc, x_right, contact_y + licon / 2 + npc)

    # body tap
    low_bus = min(bus_y.values()) if bus_y else y0 - RULES["poly_endcap"]
    tap_top = snap(low_bus - 0.16 - 0.2)
    tap_height = 0.41
    tap_bottom = snap(tap_top - tap_height)
    canvas.box("tap", x0, tap_bottom, x_right, tap_top)
    canvas.box(implant_tap, x0 - enc, tap_bottom - enc, x_right + enc, tap_top + enc)
    tap_mid = snap((tap_top + tap_bottom) / 2)
    for cx in cut_positions(x0, x_right, licon, RULES["licon_space"], RULES["tap_licon_enclosure"]):
        canvas.square("licon", cx, tap_mid, licon)
    canvas.box("li", x0, tap_mid - 0.165, x_right, tap_mid + 0.165)
    for cx in cut_positions(x0, x_right, mcon, RULES["mcon_space"], 0.06):
        canvas.square("mcon", cx, tap_mid, mcon)
    canvas.box("met1", x0, tap_mid - 0.175, x_right, tap_mid + 0.175)

    top = contact_y + bar_height / 2
    if gate_bus_y:
        top = max(gate_bus_y.values()) + 0.16
    bottom = tap_bottom

    # threshold adjust and well
    if dev.lvt:
        margin = RULES["lvtn_gate_enclosure"]
        canvas.box("lvtn", x0 - margin, y0 - RULES["poly_endcap"] - margin, x_right + margin, bar_top + margin)
    if dev.polarity == "p":
        well = RULES["nwell_pdiff_enclosure"]
        canvas.box("nwell", x0 - well, tap_bottom - well, x_right + well, y0 + w + well)

    devices = []
    for i, net in enumerate(row.gates):
        devices.append((row.strips[i], net, row.strips[i + 1], gate_x[i]))
    return RowGeometry(gate_x, strip_x, x0, x_right, bus_y, gate_bus_y, (tap_bottom, tap_top),
                       spans, top, bottom, devices)
