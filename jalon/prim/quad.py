# ==============================================================================
# quad.py    chopper quad with mirrored, layer-swapped crossings
# ==============================================================================

import math

from ..draw import Canvas, Row, draw_row, via1_pad
from ..spice import Subcircuit
from .base import Primitive
from ..tech import RULES, TechError, device, snap

PORTS       = ("in_p", "in_n", "out_p", "out_n", "ph1", "ph2", "b")
ROUTE       = 0.4     # riser and track width, wide enough to hold every via pad
ROW_GAP     = 1.8     # between switch rows, room for a riser and nwell spacing
RISER_GAP   = 0.6     # riser centre beyond the row's end
TRACK_DROP  = 0.6     # upper track below the lowest tap
TRACK_PITCH = 0.8
FINGER_MAX  = 5.0
MARKER      = "quad"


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
        # Risers drop from each out bus beyond the row's outer end. out_n is the mirror of out_p
        # with met1 and met2 exchanged; the jog at -d makes each net's met1 and met2 equally long.
        axis = snap((rows["s3"].x_right + rows["s4"].x_left) / 2)
        bottom = min(g.bottom for g in rows.values())
        upper = snap(bottom - TRACK_DROP)
        lower = snap(upper - TRACK_PITCH)
        riser = {}
        for label, geometry in rows.items():
            low, high, bus = geometry.spans["out"]
            side = "left" if geometry.x_right < axis else "right"
            x = snap(geometry.x_left - RISER_GAP) if side == "left" else snap(geometry.x_right + RISER_GAP)
            canvas.box("met2", min(x, low - 0.16), bus - 0.16, max(x, high + 0.16), bus + 0.16)
            riser[label] = (x - axis, bus)
        outer, inner = -riser["s1"][0], -riser["s3"][0]
        jog = snap((outer - inner) / 2)

        # unequal rows cannot give equal lengths; the jog then stays clear of the inner risers
        clear = min(inner, riser["s4"][0]) - ROUTE - 2 * RULES["met2_space"]
        jog = max(min(jog, snap(clear)), ROUTE)

        frame = (axis, riser, upper, lower, jog)
        self._route(canvas, frame, mirror=False, swap=False)
        self._route(canvas, frame, mirror=True, swap=True)
        a, b = rows["s1"].spans["out"], rows["s2"].spans["out"]
        canvas.pin("met2", "out_p", a[1] - 0.15, a[2] - 0.15, a[1] + 0.15, a[2] + 0.15)
        canvas.pin("met2", "out_n", b[0] - 0.15, b[2] - 0.15, b[0] + 0.15, b[2] + 0.15)

    def _route(self, canvas, frame, mirror, swap):
        axis, riser, upper, lower, jog = frame

        def segment(layer, x0, y0, x1, y1):
            half = ROUTE / 2
            canvas.box(layer, axis + min(x0, x1) - half, min(y0, y1) - half,
                       axis + max(x0, x1) + half, max(y0, y1) + half)

        def via(x, y):
            via1_pad(canvas, axis + x, y)

        m1, m2 = ("met2", "met1") if swap else ("met1", "met2")
        side = -1 if mirror else 1
        first, second = ("s2", "s3") if mirror else ("s1", "s4")
        x1, bus1 = riser[first]
        x4, bus4 = riser[second]
        segment(m2, x1, bus1, x1, upper)
        via(x1, upper)
        segment(m1, x1, upper, -side * jog, upper)
        via(-side * jog, upper)
        segment(m2, -side * jog, upper, -side * jog, lower)
        segment(m2, -side * jog, lower, x4, lower)
        via(x4, lower)
        segment(m1, x4, lower, x4, bus4)

        # Every riser lands on its met2 bus through a via with square met1 and met2 pads, a met2
        # riser too, so that each landing is its own image with met1 and met2 exchanged.
        for x, y in ((x1, bus1), (x4, bus4)):
            via(x, y)
            segment("met1", x, y, x, y)
            segment("met2", x, y, x, y)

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
