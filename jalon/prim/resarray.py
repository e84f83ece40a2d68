# ==============================================================================
# resarray.py    res_high_po unit row with ratio groups and dummies
# ==============================================================================

from ..draw import Canvas, cut_positions, via1_pad
from ..spice import Subcircuit
from ..tech import RULES, TechError, resistor, snap
from .base import Primitive
from .ratio import GROUPS, least_offset_order, parity_bound, parse_ratio

CONNECTIONS = ("series", "parallel")

ROW_FIRST = 0.3     # first met2 row, from the body end
ROW_PITCH = 0.6
ROW_HALF  = 0.16
RISER     = 0.13    # half width of a met1 riser, as a via1 pad
RING      = 0.41    # ptap ring width, one licon with licon.7 on both sides


# ------------------------------------------------------------------------------
# unit order
# ------------------------------------------------------------------------------

def centroids(order, groups):
    """Centroid of each group, in pitches from the row centre."""
    middle = (len(order) - 1) / 2
    result = []
    for group in range(groups):
        places = [i - middle for i, g in enumerate(order) if g == group]
        result.append(sum(places) / len(places))
    return result


def parse_connect(text, groups):
    words = str(text).split(":")
    if len(words) == 1:
        words = words * groups
    if len(words) != groups:
        raise TechError(f"connect takes one word or one word per group ({groups}), got '{text}'")
    for word in words:
        if word not in CONNECTIONS:
            raise TechError(f"connect words are {' or '.join(CONNECTIONS)}, got '{text}'")
    return words


# ------------------------------------------------------------------------------
# primitive
# ------------------------------------------------------------------------------

class ResArray(Primitive):
    def __init__(self, dev="res_high_po", units=11, ratio="1:10", w=2.0, l=32.0, dummies=1, connect="series",
                 name="resarray"):
        self.device = resistor(dev)
        self.ratio = parse_ratio(ratio)
        if self.ratio is None:
            raise TechError("a resistor array needs a ratio such as 1:10")
        if not isinstance(units, int) or isinstance(units, bool) or units < 1:
            raise TechError(f"units must be a positive whole number, got {units}")
        total = sum(self.ratio)
        if units % total:
            raise TechError(f"ratio {ratio} needs units in multiples of {total}, got {units}")
        counts = [part * units // total for part in self.ratio]
        self.order, offset = least_offset_order(counts)
        allowed = parity_bound(counts)
        if offset > allowed:
            raise TechError(f"ratio {ratio} with {units} units has no common-centroid order in one row: the least "
                            f"centroid offset is {float(offset):.2f} pitch where the unit counts allow {float(allowed):.2f}")
        if w <= 0 or l <= 0:
            raise TechError(f"width and length must be positive, got w={w} l={l}")
        if snap(w) != w or snap(l) != l:
            raise TechError(f"w and l must lie on the {RULES['grid']} um grid, got w={w} l={l}")
        if w < self.device.min_w or l < self.device.min_l:
            raise TechError(f"{dev} needs w >= {self.device.min_w} and l >= {self.device.min_l}, got w={w} l={l}")
        if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 1:
            raise TechError(f"dummies must be a whole number of at least 1, since the check asks for a dummy unit "
                            f"at each row end, got {dummies}")
        self.connections = parse_connect(connect, len(self.ratio))
        self.ratio_text, self.connect_text = str(ratio), str(connect)
        self.dev, self.units, self.w, self.l = dev, units, float(w), float(l)
        self.dummies, self.name = dummies, name
        self._canvas = None
        self._devices = None

    @property
    def groups(self):
        return GROUPS[:len(self.ratio)]

    @property
    def counts(self):
        return [part * self.units // sum(self.ratio) for part in self.ratio]

    @property
    def ports(self):
        return tuple(f"{end}{g}" for g in self.groups for end in "pn") + ("b",)

    @property
    def pitch(self):
        return snap(self.w + RULES["res_space"])

    def plan(self):
        """Group of each place in the row, its (top, bottom) nets, and the units in netlist order."""
        slots = [None] * self.dummies + list(self.order) + [None] * self.dummies
        ends = [("b", "b")] * len(slots)
        units = []
        for group, letter in enumerate(self.groups):
            places = [i for i, slot in enumerate(slots) if slot == group]
            plus, minus = f"p{letter}", f"n{letter}"
            if self.connections[group] == "parallel":
                for place in places:
                    ends[place] = (plus, minus)
                    units.append((plus, minus, letter, place))
                continue

            # chain left to right, entering each unit at the end where the last one left
            nodes = [plus] + [f"{letter}_{k}" for k in range(1, len(places))] + [minus]
            for k, place in enumerate(places):
                entry, leave = nodes[k], nodes[k + 1]
                ends[place] = (entry, leave) if k % 2 == 0 else (leave, entry)
                units.append((entry, leave, letter, place))
        units += [("b", "b", None, i) for i, slot in enumerate(slots) if slot is None]
        return slots, ends, units

    # --------------------------------------------------------------------------
    # drawing
    # --------------------------------------------------------------------------

    def draw(self):
        if self._canvas is not None:
            return self._canvas
        canvas = Canvas(self.name)
        slots, ends, units = self.plan()
        w, l = self.w, self.l
        lefts = [snap(i * self.pitch) for i in range(len(slots))]
        centres = [snap(x + w / 2) for x in lefts]
        head = snap(RULES["res_contact_length"] + RULES["poly_licon_enclosure"])

        # units
        heads = []
        for x in lefts:
            canvas.box("poly", x, -head, x + w, l + head)
            canvas.box("poly_res", x, 0, x + w, l)
            heads.append((self._head(canvas, x, l, 1), self._head(canvas, x, 0, -1)))

        # met2 rows at each end
        outer_left = snap(-RULES["res_space"] - RING)
        outer_right = snap(lefts[-1] + w + RULES["res_space"] + RING)
        reach = {}
        for side, column in ((1, 0), (-1, 1)):
            nets = [end[column] for end in ends]
            rows = self._rows(nets, centres, outer_left)
            reach[side] = self._draw_rows(canvas, rows, nets, centres, l if side > 0 else 0.0, side, head)

        # ptap ring
        top = snap(max(l + head + RULES["res_space"], reach[1] + RULES["met1_space"]))
        bottom = snap(min(-head - RULES["res_space"], reach[-1] - RULES["met1_space"]))
        self._ring(canvas, outer_left, bottom - RING, outer_right, top + RING)

        # dummies tied to the ring through li
        for end in (0, 1):
            last = heads[self.dummies - 1][end]
            first = heads[len(slots) - self.dummies][end]
            canvas.box("li", outer_left, last[1], last[2], last[3])
            canvas.box("li", first[0], first[1], outer_right, first[3])

        # rpm, npc and psdm
        poly_box = (lefts[0], -head, lefts[-1] + w, l + head)
        self._implants(canvas, poly_box, (outer_left, bottom - RING, outer_right, top + RING))

        # body pin and markers
        middle = snap(l / 2)
        canvas.pin("met1", "b", outer_left + 0.055, middle - 0.15, outer_left + 0.355, middle + 0.15)
        centre_x = snap((lefts[0] + lefts[-1] + w) / 2)
        canvas.label("marker", f"ratio {self.ratio_text}", centre_x, middle)
        canvas.label("marker", f"connect {self.connect_text}", centre_x, snap(middle - 1.0))

        self._devices = [(plus, minus, group, centres[place]) for plus, minus, group, place in units]
        self._canvas = canvas
        return canvas

    def _head(self, canvas, x, edge, side):
        # contact slots across the head, li and met1 over them, mcons between
        width = RULES["res_contact_width"]
        length = RULES["res_contact_length"]
        enclosure = RULES["poly_licon_enclosure"]
        far = edge + side * length
        y0, y1 = min(edge, far), max(edge, far)
        slots = cut_positions(x, x + self.w, width, RULES["res_contact_space"], enclosure)
        for cx in slots:
            canvas.box("licon", cx - width / 2, y0, cx + width / 2, y1)
        li = RULES["li_licon_enclosure"]
        box = (snap(slots[0] - width / 2 - li), snap(y0 - li), snap(slots[-1] + width / 2 + li), snap(y1 + li))
        canvas.box("li", *box)
        canvas.box("met1", *box)
        size = RULES["mcon_size"]
        margin = RULES["met1_mcon_enclosure"]
        for mx in cut_positions(box[0], box[2], size, RULES["mcon_space"], margin):
            for my in cut_positions(box[1], box[3], size, RULES["mcon_space"], margin):
                canvas.square("mcon", mx, my, size)
        return box

    def _rows(self, nets, centres, outer_left):
        # first fit of net spans into rows; ports run to the left edge for their pins
        spans = {}
        for net, x in zip(nets, centres):
            if net != "b":
                spans.setdefault(net, []).append(x)
        intervals = []
        for net, xs in spans.items():
            low = outer_left if net in self.ports else min(xs) - ROW_HALF
            intervals.append((low, max(xs) + ROW_HALF, net))
        rows, ends = {}, []
        for low, high, net in sorted(intervals):
            for k, right in enumerate(ends):
                if low >= right + RULES["met2_space"]:
                    break
            else:
                k = len(ends)
                ends.append(None)
            ends[k] = high
            rows[net] = (k, low, high)
        return rows

    def _draw_rows(self, canvas, rows, nets, centres, edge, side, head):
        reach = edge
        for net, (k, low, high) in rows.items():
            y = snap(edge + side * (ROW_FIRST + k * ROW_PITCH))
            canvas.box("met2", low, y - ROW_HALF, high, y + ROW_HALF)
            for x, other in zip(centres, nets):
                if other != net:
                    continue
                via1_pad(canvas, x, y)
                if abs(y - edge) + ROW_HALF > head:
                    canvas.box("met1", x - RISER, edge + side * head / 2, x + RISER, y + side * ROW_HALF)
            if net in self.ports:
                canvas.pin("met2", net, low, y - 0.15, low + 0.3, y + 0.15)
            reach = max(reach, y + ROW_HALF) if side > 0 else min(reach, y - ROW_HALF)
        return reach

    def _ring(self, canvas, x0, y0, x1, y1):
        licon, mcon = RULES["licon_size"], RULES["mcon_size"]
        sides = ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1))
        for index, (a, b, c, d) in enumerate(sides):
            canvas.box("tap", a, b, c, d)
            canvas.box("li", a, b, c, d)
            canvas.box("met1", a, b, c, d)
            if index < 2:
                mid = snap((b + d) / 2)
                for cx in cut_positions(a, c, licon, RULES["licon_space"], RULES["tap_licon_enclosure"]):
                    canvas.square("licon", cx, mid, licon)
                for cx in cut_positions(a, c, mcon, RULES["mcon_space"], RULES["met1_mcon_enclosure"]):
                    canvas.square("mcon", cx, mid, mcon)
            else:
                mid = snap((a + c) / 2)
                for cy in cut_positions(b + RING, d - RING, licon, RULES["licon_space"], RULES["licon_space"]):
                    canvas.square("licon", mid, cy, licon)
                for cy in cut_positions(b + RING, d - RING, mcon, RULES["mcon_space"], RULES["mcon_space"]):
                    canvas.square("mcon", mid, cy, mcon)

    def _implants(self, canvas, poly_box, ring_box):
        x0, y0, x1, y1 = poly_box
        # one rpm over the row, never under rpm.1a since a ratio has two units at least
        grow = RULES["rpm_res_enclosure"]
        canvas.box("rpm", x0 - grow, y0 - grow, x1 + grow, y1 + grow)

        # npc around the contact slots (licon.15) as well as the body (rpm.5)
        npc = max(RULES["npc_licon_enclosure"], RULES["npc_res_enclosure"])
        canvas.box("npc", x0 - npc, y0 - npc, x1 + npc, y1 + npc)
        grow = RULES["implant_enclosure"]
        canvas.box("psdm", ring_box[0] - grow, ring_box[1] - grow, ring_box[2] + grow, ring_box[3] + grow)

    # --------------------------------------------------------------------------
    # views
    # --------------------------------------------------------------------------

    def subcircuit(self):
        sub = Subcircuit(self.name, self.ports)
        units = self.devices()
        active = [unit for unit in units if unit[2] is not None]
        dummies = [unit for unit in units if unit[2] is None]
        model = self.device.model
        for index, (plus, minus, _, _) in enumerate(active):
            sub.resistor(f"XR{index}", plus, minus, "b", model, self.w, self.l)
        for index, _ in enumerate(dummies):
            sub.resistor(f"XD{index}", "b", "b", "b", model, self.w, self.l)
        return sub
