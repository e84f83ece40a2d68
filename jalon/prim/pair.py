# ==============================================================================
# pair.py    differential pair with dummies and common centroid
# ==============================================================================

from ..draw import Canvas, Row, draw_row, via1_pad, via2_pad
from ..spice import Subcircuit
from .base import Primitive
from .ratio import GROUPS, parse_ratio, spread
from ..tech import RULES, TechError, device, even_steps, snap

PATTERNS = ("ABBA", "ABBA/BAAB")


class DiffPair(Primitive):
    def __init__(self, dev="nfet_01v8", w=4.0, l=1.0, fingers=8, pattern="ABBA", dummies=2, name="pair",
                 ratio=None):
        self.device = device(dev)
        if pattern == "AB":
            raise TechError("pattern AB puts the centroids of A and B one unit apart, and the check holds them "
                            "within 5 nm; draw ABBA or ABBA/BAAB")
        if pattern not in PATTERNS:
            raise TechError(f"unknown pattern '{pattern}' (known: {', '.join(PATTERNS)})")
        self.ratio = parse_ratio(ratio)
        if self.ratio and pattern != "ABBA":
            raise TechError(f"a ratio is drawn as one common-centroid row, so it needs pattern ABBA, got {pattern}")
        if w <= 0 or l <= 0:
            raise TechError(f"width and length must be positive, got w={w} l={l}")
        if w < self.device.min_w or l < self.device.min_l:
            raise TechError(f"{dev} needs w >= {self.device.min_w} and l >= {self.device.min_l}, got w={w} l={l}")
        if snap(w) != w or snap(l) != l:
            raise TechError(f"w and l must lie on the {RULES['grid']} um grid, got w={w} l={l}")
        even_steps("l", l)
        if fingers < 2 or fingers % 2:
            raise TechError(f"fingers must be even and at least 2 (two fingers share each drain), got {fingers}")
        if self.ratio:
            odd = [GROUPS[i] for i, part in enumerate(self.ratio) if (part * fingers // 2) % 2]
            if len(odd) > 1:
                raise TechError(f"ratio {ratio} with {fingers} fingers for each part leaves groups {', '.join(odd)} "
                                f"with an odd unit count, and only one can sit at the centre")
        elif fingers % 4:
            raise TechError(f"pattern {pattern} needs fingers in multiples of 4, got {fingers}")
        if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 1:
            raise TechError(f"dummies must be a whole number of at least 1, since the check asks for a dummy gate "
                            f"at each row end, got {dummies}")
        self.dev, self.w, self.l = dev, float(w), float(l)
        self.fingers, self.pattern, self.dummies, self.name = fingers, pattern, dummies, name
        self._canvas = None
        self._devices = None

    # --------------------------------------------------------------------------
    # unit order
    # --------------------------------------------------------------------------

    @property
    def groups(self):
        return GROUPS[:len(self.ratio)] if self.ratio else GROUPS[:2]

    @property
    def ports(self):
        return tuple(f"d{g}" for g in self.groups) + tuple(f"g{g}" for g in self.groups) + ("s", "b")

    def unit_rows(self):
        units = self.fingers // 2
        if self.ratio:
            # a palindrome of units puts every group's centroid at the row centre
            counts = [part * units for part in self.ratio]
            half = spread([count // 2 for count in counts])
            centre = [i for i, count in enumerate(counts) if count % 2]
            order = half + centre + half[::-1]
            return ["".join(GROUPS[i].upper() for i in order)]
        if self.pattern == "ABBA":
            return ["ABBA" * (units // 2)]
        per_row = units // 2
        first = ("ABBA" * per_row)[: 2 * per_row]
        second = ("BAAB" * per_row)[: 2 * per_row]
        return [first, second]

    def row(self, units):
        gates, strips, groups = [], ["s"], []
        for _ in range(self.dummies):
            gates.append("s")
            strips.append("s")
        groups.append((0, self.dummies - 1))
        for unit in units:
            net = "g" + unit.lower()
            drain = "d" + unit.lower()
            start = len(gates)
            gates += [net, net]
            strips += [drain, "s"]
            groups.append((start, start + 1))
        start = len(gates)
        for _ in range(self.dummies):
            gates.append("s")
            strips.append("s")
        groups.append((start, start + self.dummies - 1))
        return Row(gates, strips, groups)

    # --------------------------------------------------------------------------
    # drawing
    # --------------------------------------------------------------------------

    def draw(self):
        if self._canvas is not None:
            return self._canvas
        canvas = Canvas(self.name)
        rows = []
        y0 = 0.0
        for units in self.unit_rows():
            geometry = draw_row(canvas, self.device, self.w, self.l, self.row(units), y0=y0,
                                strip_buses=self.strip_buses, gate_buses=self.gate_buses, tie_nets=("s",))
            rows.append(geometry)
            if len(rows) < len(self.unit_rows()):
                y0 = snap(geometry.top + 0.6 - self._row_bottom_offset())
        if len(rows) > 1:
            self._stitch(canvas, rows)
        self._ports(canvas, rows[0])
        if self.ratio:
            self._marker(canvas)
        self._devices = [d for geometry in rows for d in geometry.devices]
        self._canvas = canvas
        return canvas

    @property
    def strip_buses(self):
        return ("s",) + tuple(f"d{g}" for g in self.groups)

    @property
    def gate_buses(self):
        return tuple(f"g{g}" for g in self.groups)

    def _marker(self, canvas):
        x0, y0, x1, y1 = canvas.bbox()
        canvas.label("marker", "ratio " + ":".join(map(str, self.ratio)), (x0 + x1) / 2, (y0 + y1) / 2)

    def _row_bottom_offset(self):
        probe = Canvas("probe")
        geometry = draw_row(probe, self.device, self.w, self.l, self.row(self.unit_rows()[0]),
                            strip_buses=self.strip_buses, gate_buses=self.gate_buses, tie_nets=("s",))
        return geometry.bottom

    def _stitch(self, canvas, rows):
        # met3 columns on the right join the buses of every row
        x_right = max(g.x_right for g in rows)
        for k, net in enumerate(("s", "da", "db", "ga", "gb")):
            x = snap(x_right + 0.6 + k * 0.8)
            ys = []
            for geometry in rows:
                by = geometry.bus_y.get(net, geometry.gate_bus_y.get(net))
                canvas.box("met2", geometry.x_left + 0.5, by - 0.16, x + 0.185, by + 0.16)
                via2_pad(canvas, x, by)
                ys.append(by)
            canvas.box("met3", x - 0.165, min(ys) - 0.165, x + 0.165, max(ys) + 0.165)

        # met1 column on the left joins the body taps
        x = snap(rows[0].x_left - 0.6)
        ys = []
        for geometry in rows:
            mid = snap(sum(geometry.tap_y) / 2)
            canvas.box("met1", x - 0.15, mid - 0.175, geometry.x_left + 0.2, mid + 0.175)
            ys.append(mid)
        canvas.box("met1", x - 0.15, min(ys) - 0.175, x + 0.15, max(ys) + 0.175)

    def _ports(self, canvas, geometry):
        size = 0.3
        left = geometry.x_left
        for net, (x, _, by) in geometry.spans.items():
            canvas.pin("met2", net, x - 0.15, by - 0.15, x + 0.15, by + 0.15)
        mid = snap(sum(geometry.tap_y) / 2)
        canvas.pin("met1", "b", left + 0.1, mid - 0.15, left + 0.1 + size, mid + 0.15)

    # --------------------------------------------------------------------------
    # views
    # --------------------------------------------------------------------------

    def subcircuit(self):
        sub = Subcircuit(self.name, self.ports)
        for index, (left, gate, right, _) in enumerate(self.devices()):
            dummy = gate == "s"
            prefix = "XD" if dummy else "XM"
            drain, source = (left, right) if left.startswith("d") else (right, left)
            sub.mos(f"{prefix}{index}", drain, gate, source, "b", self.device.model, self.w, self.l)
        return sub
