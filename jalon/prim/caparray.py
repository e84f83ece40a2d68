# ==============================================================================
# caparray.py    MIM capacitor array with common centroid
# ==============================================================================

import math
import re

from ..draw import Canvas, cut_positions
from ..spice import Subcircuit
from .base import Primitive
from .ratio import GROUPS, parse_ratio, spread
from ..tech import RULES, TechError, snap, snap_down, snap_up

MODEL        = "sky130_fd_pr__cap_mim_m3_1"
DUMMY        = "x"
UNIT_GAP     = 1.0     # capm to capm across the array
BUS_WIDTH    = RULES["met5_width"]
BUS_PITCH    = RULES["met5_width"] + RULES["met5_space"]
VIA4_MARGIN  = 0.35    # via4 cut inside a plate end, enough for the met5 bus end too
VIA_CLEAR    = 0.6     # via4 cut to via3 cut on one plate
TIE_OFFSET   = 0.3     # capm edge to the centre of a dummy's tie via3 row
RIM          = 0.6     # met3 sheet beyond the outer capm edges
SPINE_WIDTH  = 1.6
SPINE_SPACE  = 0.4
SPINE_GAP    = 1.0     # outer met4 of the array to the nearest spine
MARKER_STEP  = 1.5


# ------------------------------------------------------------------------------
# input
# ------------------------------------------------------------------------------

def parse_unit(unit):
    if isinstance(unit, str):
        found = re.fullmatch(r"\s*(\d+(?:\.\d+)?)\s*[xX]\s*(\d+(?:\.\d+)?)\s*", unit)
        if not found:
            raise TechError(f"unit must read like 10x10 (W x L in um), got '{unit}'")
        return float(found.group(1)), float(found.group(2))
    try:
        w, l = (float(value) for value in unit)
    except (TypeError, ValueError):
        raise TechError(f"unit must be (W, L) in um or a string like 10x10, got {unit!r}") from None
    return w, l


def group_counts(ratio, count):
    total = sum(ratio)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1 or count % total:
        raise TechError(f"count must be a positive multiple of {total} for ratio {':'.join(map(str, ratio))}, "
                        f"got {count}")
    return [part * count // total for part in ratio]


# ------------------------------------------------------------------------------
# unit assignment
# ------------------------------------------------------------------------------

def grid_shape(total):
    rows = max(d for d in range(1, math.isqrt(total) + 1) if total % d == 0)
    return rows, total // rows


def assign(counts, centroid=True):
    """Group letters of a near-square grid, one string per row, top row first."""
    total = sum(counts)
    rows, columns = grid_shape(total)
    cells = [None] * total

    # groups in blocks, column by column
    if not centroid:
        order = [g for g, count in enumerate(counts) for _ in range(count)]
        for k, g in enumerate(order):
            column, row = divmod(k, rows)
            cells[row * columns + column] = g
        return ["".join(GROUPS[g].upper() for g in cells[r * columns:(r + 1) * columns]) for r in range(rows)]

    # only the centre cell of an odd-by-odd grid holds a group without its mirror partner
    odd = [GROUPS[g] for g, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        listing = ", ".join(f"{GROUPS[g]}={count}" for g, count in enumerate(counts))
        raise TechError(f"units {listing} leave groups {', '.join(odd)} odd, and only one can take the centre cell")

    # point-symmetric pairs: cell k and cell total-1-k, walked row by row in a serpentine
    half = total // 2
    walk = []
    for row in range(rows):
        span = range(columns) if row % 2 == 0 else range(columns - 1, -1, -1)
        walk += [row * columns + column for column in span if row * columns + column < half]
    for index, g in zip(walk, spread([count // 2 for count in counts])):
        cells[index] = g
        cells[total - 1 - index] = g
    if total % 2:
        cells[half] = next(g for g, count in enumerate(counts) if count % 2)
    return ["".join(GROUPS[g].upper() for g in cells[r * columns:(r + 1) * columns]) for r in range(rows)]


def centroids(rows):
    found = {}
    for r, text in enumerate(rows):
        for c, letter in enumerate(text):
            found.setdefault(letter, []).append((c, -r))
    return {letter: (sum(x for x, _ in cells) / len(cells), sum(y for _, y in cells) / len(cells))
            for letter, cells in found.items()}


# ------------------------------------------------------------------------------
# array
# ------------------------------------------------------------------------------

class CapArray(Primitive):
    def __init__(self, dev="cap_mim_m3_1", unit=(10.0, 10.0), count=8, centroid=True, dummies=False, ratio="1:1",
                 name="caparray"):
        if dev != "cap_mim_m3_1":
            raise TechError(f"unknown device '{dev}' (known: cap_mim_m3_1)")
        w, l = parse_unit(unit)
        if w <= 0 or l <= 0:
            raise TechError(f"unit W and L must be positive, got W={w:g} L={l:g}")
        if snap(w) != w or snap(l) != l:
            raise TechError(f"unit W and L must lie on the {RULES['grid']} um grid, got W={w:g} L={l:g}")
        if min(w, l) < RULES["capm_width"]:
            raise TechError(f"unit W and L must be at least {RULES['capm_width']} um (capm.1), got W={w:g} L={l:g}")
        self.ratio = parse_ratio(ratio if ratio is not None else "1:1")
        self.counts = group_counts(self.ratio, count)
        self.centroid = bool(centroid)
        self.layout_rows = assign(self.counts, self.centroid)
        self.dev, self.w, self.l, self.count = dev, w, l, count
        self.dummies, self.name = bool(dummies), name
        self._canvas = None
        self._devices = None

    @property
    def groups(self):
        return GROUPS[:len(self.ratio)]

    @property
    def ports(self):
        return tuple(f"t{g}" for g in self.groups) + ("bot",)

    def grid(self):
        # group letter of every cell, top row first, with DUMMY for the ring
        if not self.dummies:
            return list(self.layout_rows)
        border = DUMMY * (len(self.layout_rows[0]) + 2)
        return [border] + [f"{DUMMY}{row}{DUMMY}" for row in self.layout_rows] + [border]

    # --------------------------------------------------------------------------
    # unit geometry
    # --------------------------------------------------------------------------

    def bands(self):
        # met5 bus offsets from a unit's centre, one per group; an odd count keeps the centre free for via3
        n = len(self.groups)
        shift = BUS_PITCH / 2 if n % 2 else 0.0
        return [snap((k - (n - 1) / 2) * BUS_PITCH + shift) for k in range(n)]

    def plate(self):
        # met4 top plate around a unit's centre: wide enough for a via4, tall enough for every band
        pad = RULES["via4_size"] / 2 + RULES["met4_via4_enclosure"]
        half_w = max(self.w / 2, RULES["via4_size"] / 2 + VIA4_MARGIN)
        bands = self.bands()
        below = max(self.l / 2, -min(bands) + pad)
        above = max(self.l / 2, max(bands) + pad)
        return half_w, below, above

    def pitch(self):
        half_w, below, above = self.plate()
        wide = RULES["met4_wide_space"]
        x = max(self.w + UNIT_GAP, 2 * half_w + wide)
        y = max(self.l + UNIT_GAP, below + above + wide, len(self.groups) * BUS_PITCH)
        return snap_up(x), snap_up(y)

    def via3_rows(self, y0, y1, cy):
        # Magic cannot stack a via4 on a MiM cap contact, so the via3 field leaves every bus band clear.
        size = RULES["via3_size"]
        rows = cut_positions(y0, y1, size, RULES["via3_space"], RULES["capm_via3_enclosure"])
        keep = RULES["via4_size"] / 2 + VIA_CLEAR + size / 2
        return [y for y in rows if all(abs(y - (cy + band)) >= keep - 1e-9 for band in self.bands())]

    # --------------------------------------------------------------------------
    # drawing
    # --------------------------------------------------------------------------

    def draw(self):
        if self._canvas is not None:
            return self._canvas
        canvas = Canvas(self.name)
        grid = self.grid()
        pitch_x, pitch_y = self.pitch()
        half_w, below, above = self.plate()
        bands = dict(zip(self.groups, self.bands()))
        size3, size4 = RULES["via3_size"], RULES["via4_size"]
        count_rows, count_columns = len(grid), len(grid[0])
        self._devices = []
        buses = {}

        # units
        for r, text in enumerate(grid):
            for c, letter in enumerate(text):
                x0, y0 = snap(c * pitch_x), snap((count_rows - 1 - r) * pitch_y)
                x1, y1 = snap(x0 + self.w), snap(y0 + self.l)
                cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
                canvas.box("capm", x0, y0, x1, y1)
                px0, px1 = snap_down(cx - half_w), snap_up(cx + half_w)
                canvas.box("met4", px0, snap(cy - below), px1, snap(cy + above))
                columns = cut_positions(x0, x1, size3, RULES["via3_space"], RULES["capm_via3_enclosure"])
                for vy in self.via3_rows(y0, y1, cy):
                    for vx in columns:
                        canvas.square("via3", vx, vy, size3)
                if letter == DUMMY:
                    self._tie(canvas, (x0, y0, x1, y1), r, c, count_rows, count_columns)
                    self._devices.append(("bot", "bot", cx, cy))
                    continue
                group = letter.lower()
                vy = snap(cy + bands[group])
                for vx in cut_positions(px0, px1, size4, RULES["via4_space"], VIA4_MARGIN):
                    canvas.square("via4", vx, vy, size4)
                high = buses.get((group, r), (px1, vy))[0]
                buses[(group, r)] = (max(high, px1), vy)
                self._devices.append((f"t{group}", "bot", cx, cy))

        # bottom plate sheet
        sheet = (-RIM, -RIM, snap((count_columns - 1) * pitch_x + self.w + RIM),
                 snap((count_rows - 1) * pitch_y + self.l + RIM))
        canvas.box("met3", *sheet)
        canvas.pin("met3", "bot", sheet[0] + 0.1, sheet[1] + 0.1, sheet[0] + 0.5, sheet[1] + 0.5)

        self._route(canvas, buses)
        self._markers(canvas, sheet)
        self._canvas = canvas
        return canvas

    def _tie(self, canvas, box, r, c, count_rows, count_columns):
        # a dummy's plate reaches out past its capm and drops through via3 onto the met3 sheet
        x0, y0, x1, y1 = box
        size = RULES["via3_size"]
        reach = snap_up(TIE_OFFSET + size / 2 + RULES["met4_via3_enclosure"])
        if r in (0, count_rows - 1):
            edge = y1 if r == 0 else y0
            out = 1 if r == 0 else -1
            line = snap(edge + out * TIE_OFFSET)
            canvas.box("met4", x0, edge, x1, snap(edge + out * reach))
            for x in cut_positions(x0, x1, size, RULES["via3_space"], TIE_OFFSET):
                canvas.square("via3", x, line, size)
        else:
            edge = x0 if c == 0 else x1
            out = -1 if c == 0 else 1
            line = snap(edge + out * TIE_OFFSET)
            canvas.box("met4", edge, y0, snap(edge + out * reach), y1)
            for y in cut_positions(y0, y1, size, RULES["via3_space"], TIE_OFFSET):
                canvas.square("via3", line, y, size)

    def _route(self, canvas, buses):
        # met4 spines left of the array, one for each group, gather the met5 bus of every row
        size4 = RULES["via4_size"]
        left = -RIM if self.dummies else 0.0
        pitch = SPINE_WIDTH + SPINE_SPACE
        outer = snap(left - SPINE_GAP - len(self.groups) * pitch + SPINE_SPACE)
        for k, group in enumerate(self.groups):
            sx0 = snap(outer + k * pitch)
            sx1 = snap(sx0 + SPINE_WIDTH)
            rows = [bus for (g, _), bus in buses.items() if g == group]
            ys = [vy for _, vy in rows]
            canvas.box("met4", sx0, snap(min(ys) - BUS_WIDTH / 2), sx1, snap(max(ys) + BUS_WIDTH / 2))
            for high, vy in rows:
                canvas.box("met5", sx0, snap(vy - BUS_WIDTH / 2), high, snap(vy + BUS_WIDTH / 2))
                canvas.square("via4", snap((sx0 + sx1) / 2), vy, size4)
            bottom = min(ys)
            canvas.pin("met4", f"t{group}", sx0, snap(bottom - BUS_WIDTH / 2), sx1, snap(bottom + BUS_WIDTH / 2))

    def _markers(self, canvas, sheet):
        x = snap((sheet[0] + sheet[2]) / 2)
        y = snap((sheet[1] + sheet[3]) / 2)
        texts = ["ratio " + ":".join(map(str, self.ratio))]
        if self.centroid:
            texts.append("centroid")
        if self.dummies:
            texts.append("dummy ring")
        for k, text in enumerate(texts):
            canvas.label("marker", text, x, snap(y - k * MARKER_STEP))

    # --------------------------------------------------------------------------
    # views
    # --------------------------------------------------------------------------

    def subcircuit(self):
        sub = Subcircuit(self.name, self.ports)
        active = dummy = 0
        for top, bottom, _, _ in self.devices():
            if top == bottom:
                sub.capacitor(f"XD{dummy}", top, bottom, MODEL, self.w, self.l)
                dummy += 1
            else:
                sub.capacitor(f"XC{active}", top, bottom, MODEL, self.w, self.l)
                active += 1
        return sub
