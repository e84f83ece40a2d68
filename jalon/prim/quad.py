# ==============================================================================
# quad.py    chopper quad with mirrored crossings and a layer-exchanged core
# ==============================================================================

import math
from collections import namedtuple

from ..draw import Canvas, Row, draw_row, via1_pad
from ..spice import Subcircuit
from .base import Primitive
from ..tech import RULES, TechError, device, even_steps, snap

PORTS       = ("in_p", "in_n", "out_p", "out_n", "ph1", "ph2", "b")
ROUTE       = 0.4     # riser, track and core width, wide enough to hold every via pad
ROW_GAP     = 1.8     # between switch rows, room for a riser and nwell spacing
RISER_GAP   = 0.6     # riser centre beyond the row's end
TRACK_DROP  = 1.2     # upper track below the lowest tap, at least
CLOCK_CLEAR = 8.0     # upper track edge below the lower clock line, at least: Magic's coupling halo
TRACK_PITCH = 1.2     # room between the tracks for a via pad halfway down each core upright
CORE_HALF   = 0.3     # the core's uprights stand this far either side of the axis
CORE_STEP   = 0.6     # from an upright out to the vias where the core meets the tracks
FINGER_MAX  = 5.0
MARKER      = "quad"

Frame = namedtuple("Frame", "axis riser upper lower mid")


class ChopperQuad(Primitive):
    def __init__(self, dev="nfet_01v8", w=1.0, l=0.15, fingers=1, half_dummies=False, name="quad"):
        self.device = device(dev)
        if dev not in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"):
            raise TechError(f"a chopper quad is drawn in nfet_01v8, nfet_01v8_lvt or pfet_01v8_lvt, got {dev}")
        if w <= 0 or l <= 0:
            raise TechError(f"width and length must be positive, got w={w} l={l}")
        if fingers < 1:
            raise TechError(f"fingers must be at least 1, got {fingers}")
        finger_w = w / fingers
        if snap(finger_w) != round(finger_w, 6) or snap(l) != l:
            raise TechError(f"w/fingers and l must lie on the {RULES['grid']} um grid, got {finger_w:g} and {l}")
        even_steps("l", l)
        if finger_w < self.device.min_w or l < self.device.min_l:
            raise TechError(f"{dev} needs a finger of w >= {self.device.min_w} and l >= {self.device.min_l}, "
                            f"got w={finger_w:g} l={l}")
        if finger_w > FINGER_MAX:
            raise TechError(f"a finger is at most {FINGER_MAX} um wide, so {w} um needs at least "
                            f"{math.ceil(w / FINGER_MAX)} fingers")
        self.dev, self.w, self.l, self.fingers = dev, float(w), float(l), int(fingers)
        self.finger_w = snap(finger_w)
        self.half_dummies, self.name = bool(half_dummies), name
        self._canvas = None
        self._devices = None

    # --------------------------------------------------------------------------
    # switches, left to right: S1 and S3 on the left half, S4 and S2 mirrored
    # --------------------------------------------------------------------------

    def switches(self):
        return [
            ("s1", "ph1", "in_p", "out_p", "left"),
            ("s3", "ph2", "in_p", "out_n", "left"),
            ("s4", "ph2", "in_n", "out_p", "right"),
            ("s2", "ph1", "in_n", "out_n", "right"),
        ]

    @property
    def dummies(self):
        # a half-size dummy switch has half the fingers of a switch, rounded up
        return (self.fingers + 1) // 2 if self.half_dummies else 0

    def finger_width(self, index):
        return self.finger_w

    def finger_count(self, index):
        return self.fingers

    def row(self, gate, source, drain, side, fingers):
        strips = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
        if side == "right":
            strips.reverse()
        gates = [gate] * fingers
        groups = [(0, fingers - 1)]
        left, right = strips[0], strips[-1]
        if self.dummies:
            gates = [left] * self.dummies + gates + [right] * self.dummies
            strips = [left] * self.dummies + strips + [right] * self.dummies
            groups = [(0, self.dummies - 1),
                      (self.dummies, self.dummies + fingers - 1),
                      (self.dummies + fingers, 2 * self.dummies + fingers - 1)]
        return Row(gates, strips, groups)

    # --------------------------------------------------------------------------
    # drawing
    # --------------------------------------------------------------------------

    def draw(self):
        if self._canvas is not None:
            return self._canvas
        canvas = Canvas(self.name)
        rows = {}
        x = 0.0
        for index, (label, gate, source, drain, side) in enumerate(self.switches()):
            geometry = draw_row(canvas, self.device, self.finger_width(index), self.l,
                                self.row(gate, source, drain, side, self.finger_count(index)), x0=x,
                                strip_buses=(source, drain), gate_buses=("ph1", "ph2"), tie_nets=(source, drain))
            geometry.spans["in"] = geometry.spans[source]
            geometry.spans["out"] = geometry.spans[drain]
            rows[label] = geometry
            x = snap(geometry.x_right + ROW_GAP)
        self._rows = rows
        self._inputs(canvas, rows)
        self._clocks(canvas, rows)
        self._crossings(canvas, rows)
        self._body(canvas, rows)
        self._marker(canvas, rows)
        self._devices = [(label, d) for label, geometry in rows.items() for d in geometry.devices]
        self._canvas = canvas
        return canvas

    def _inputs(self, canvas, rows):
        for first, second in (("s1", "s3"), ("s4", "s2")):
            a, b = rows[first].spans["in"], rows[second].spans["in"]
            canvas.box("met2", a[1], a[2] - 0.16, b[0], b[2] + 0.16)
        a, b = rows["s1"].spans["in"], rows["s2"].spans["in"]
        canvas.pin("met2", "in_p", a[0] - 0.15, a[2] - 0.15, a[0] + 0.15, a[2] + 0.15)
        canvas.pin("met2", "in_n", b[1] - 0.15, b[2] - 0.15, b[1] + 0.15, b[2] + 0.15)

    def _clocks(self, canvas, rows):
        for net, outer in (("ph1", ("s1", "s2")), ("ph2", ("s3", "s4"))):
            a, b = rows[outer[0]].spans[net], rows[outer[1]].spans[net]
            canvas.box("met2", a[0] - 0.16, a[2] - 0.16, b[1] + 0.16, a[2] + 0.16)
            canvas.pin("met2", net, a[0] - 0.15, a[2] - 0.15, a[0] + 0.15, a[2] + 0.15)

    def _crossings(self, canvas, rows):
        # Met2 risers drop from each out bus beyond the row's outer end to two tracks below the
        # rows. out_n's route is the mirror of out_p's, on the same layers except in the core at
        # the axis, where the two must cross and exchange met1 and met2 (see _path).
        axis = snap((rows["s3"].x_right + rows["s4"].x_left) / 2)
        bottom = min(g.bottom for g in rows.values())
        clock = min(rows["s1"].spans["ph1"][2], rows["s3"].spans["ph2"][2]) - 0.16
        upper = snap(min(bottom - TRACK_DROP, clock - CLOCK_CLEAR - ROUTE / 2))
        lower = snap(upper - TRACK_PITCH)
        riser = {}
        for label, geometry in rows.items():
            low, high, bus = geometry.spans["out"]
            side = "left" if geometry.x_right < axis else "right"
            x = snap(geometry.x_left - RISER_GAP) if side == "left" else snap(geometry.x_right + RISER_GAP)
            canvas.box("met2", min(x, low - 0.16), bus - 0.16, max(x, high + 0.16), bus + 0.16)
            riser[label] = (snap(x - axis), bus)
        self._frame = Frame(axis, riser, upper, lower, snap((upper + lower) / 2))
        for net in ("out_p", "out_n"):
            self._draw_path(canvas, axis, self._path(net, self._frame))
        a, b = rows["s1"].spans["out"], rows["s2"].spans["out"]
        canvas.pin("met2", "out_p", a[1] - 0.15, a[2] - 0.15, a[1] + 0.15, a[2] + 0.15)
        canvas.pin("met2", "out_n", b[0] - 0.15, b[2] - 0.15, b[0] + 0.15, b[2] + 0.15)

    def _path(self, net, frame):
        # Segments (layer, x0, y0, x1, y1) and vias ("via", x, y) of one out net, x from the axis,
        # planned for out_p and turned for out_n. Met1 and met2 extract differently wherever they
        # lie, so out_n is out_p's mirror on the same layers except in the core at the axis, where
        # the nets cross with met1 and met2 exchanged and each runs under the other as far.
        riser, upper, lower, mid = frame.riser, frame.upper, frame.lower, frame.mid
        side = 1 if net == "out_p" else -1
        (xo, bus_o), (xi, bus_i) = (riser["s1"], riser["s4"]) if net == "out_p" else (riser["s2"], riser["s3"])
        xo, xi = side * xo, side * xi
        j, c = CORE_HALF, snap(CORE_HALF + CORE_STEP)
        plan = [
            # layer on out_p, exchanged on out_n, from, to
            ("met2", False, xo, bus_o, xo, upper), ("via", xo, upper),
            ("met1", False, xo, upper, -c, upper), ("via", -c, upper),
            ("met1", True, -c, upper, j, upper),
            ("met1", True, j, upper, j, mid), ("via", j, mid), ("met2", True, j, mid, j, lower),
            ("met2", True, -j, lower, c, lower), ("via", c, lower),
            ("met1", False, c, lower, xi, lower), ("via", xi, lower),
            ("met2", False, xi, lower, xi, bus_i),
        ]
        path = []
        for item in plan:
            if item[0] == "via":
                path.append(("via", snap(side * item[1]), item[2]))
                continue
            layer, exchanged, x0, y0, x1, y1 = item
            path.append((self._layer(layer, net, exchanged), snap(side * x0), y0, snap(side * x1), y1))
        return path

    def _layer(self, layer, net, exchanged):
        if net == "out_n" and exchanged:
            return {"met1": "met2", "met2": "met1"}[layer]
        return layer

    def _draw_path(self, canvas, axis, path):
        # Each via's square of the route width is filled on both layers: where a segment of a
        # layer ends at the via it fills it, and where one runs through, the other layer gets a pad.
        half = ROUTE / 2
        ends = {}
        for item in path:
            if item[0] != "via":
                layer, x0, y0, x1, y1 = item
                ends.setdefault((x0, y0), set()).add(layer)
                ends.setdefault((x1, y1), set()).add(layer)
                canvas.box(layer, axis + min(x0, x1) - half, min(y0, y1) - half,
                           axis + max(x0, x1) + half, max(y0, y1) + half)
        for item in path:
            if item[0] == "via":
                x, y = item[1], item[2]
                via1_pad(canvas, axis + x, y)
                for layer in {"met1", "met2"} - ends.get((x, y), set()):
                    canvas.box(layer, axis + x - half, y - half, axis + x + half, y + half)

    def _body(self, canvas, rows):
        ordered = list(rows.values())
        for a, b in zip(ordered, ordered[1:]):
            mid = snap(sum(a.tap_y) / 2)
            canvas.box("li", a.x_right - 0.2, mid - 0.165, b.x_left + 0.2, mid + 0.165)
        first = ordered[0]
        mid = snap(sum(first.tap_y) / 2)
        canvas.pin("met1", "b", first.x_left + 0.1, mid - 0.15, first.x_left + 0.4, mid + 0.15)

    def _marker(self, canvas, rows):
        # the check holds a cell with this text to exactly four switches
        axis = snap((rows["s3"].x_right + rows["s4"].x_left) / 2)
        top = max(g.top for g in rows.values())
        canvas.label("marker", MARKER, axis, snap(top + 0.5))

    # --------------------------------------------------------------------------
    # views
    # --------------------------------------------------------------------------

    def subcircuit(self):
        sub = Subcircuit(self.name, PORTS)
        index = 0
        for label, (left, gate, right, _) in self.devices():
            width = self.finger_width([s[0] for s in self.switches()].index(label))
            prefix = "XD" if gate not in ("ph1", "ph2") else "XM"
            sub.mos(f"{prefix}{index}", left, gate, right, "b", self.device.model, width, self.l)
            index += 1
        return sub
