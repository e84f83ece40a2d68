# ==============================================================================
# ring.py    ptap or ntap guard ring around a cell
# ==============================================================================

import os
import re
from pathlib import Path

import klayout.db as kdb

from ..draw import Canvas, cut_positions
from ..gds import LayoutError, read_layout
from ..spice import Subcircuit, read_subcircuit
from ..tech import LAYERS, RULES, TechError, snap, snap_down, snap_up
from .base import Primitive

IMPLANT_ENCLOSURE = RULES["implant_enclosure"]
WELL_ENCLOSURE    = RULES["nwell_ntap_enclosure"]
ROW_INSET         = RULES["tap_licon_enclosure"]   # least inset of the cut rows from the tap edge
NWELL_SPACE       = 1.27     # nwell.2a
MET1_WIDE         = 3.0      # m1.3b   met1 wider than this keeps more space
MET1_WIDE_SPACE   = 0.28     # m1.3b
RES_NTAP_SPACE    = 0.525    # rpm.3 + rpm.6 + nsd.5a, Magic's precision resistor to N+ check
RPM_NTAP_SPACE    = 0.325    # rpm.6 + nsd.5a, Magic's rpm to N+ check
PIN               = 0.3
MARKER            = "guard ring {kind}"
NETS              = {"ptap": "b", "ntap": "vdd"}

# text-only layers, left out of the enclosed cell's box
TEXT_LAYERS = {LAYERS["marker"]} | {LAYERS[name] for name in LAYERS if name.endswith("_label")}


# ------------------------------------------------------------------------------
# rules of each kind
# ------------------------------------------------------------------------------

def least_width():
    return snap(RULES["licon_size"] + 2 * RULES["tap_licon_enclosure"])


def clearances(kind):
    """Least gap from each enclosed layer's box to the ring's inner tap edge, um."""
    gaps = {
        "tap":   RULES["difftap_space"],                                      # difftap.3
        "poly":  RULES["poly_tap_space"],                                     # poly.5
        "licon": max(RULES["poly_licon_diff_space"],                          # licon.14
                     RULES["licon_space"] - ROW_INSET),                       # licon.2
        "li":    RULES["li_space"],                                           # li.3
        "mcon":  RULES["mcon_space"] - ROW_INSET,                             # ct.2
        "met1":  RULES["met1_space"],                                         # m1.2
    }
    if kind == "ptap":
        gaps.update({
            "diff":     RULES["difftap_space"],                               # difftap.3
            "nwell":    RULES["nwell_ptap_space"],                            # difftap.11
            "nsdm":     IMPLANT_ENCLOSURE,                                    # psdm off nsdm
            "psdm":     IMPLANT_ENCLOSURE + RULES["implant_space"],           # psd.2
            "poly_res": RULES["res_space"],                                   # poly.9
        })
        return gaps
    gaps.update({
        "diff":     WELL_ENCLOSURE + RULES["nwell_ndiff_space"],              # difftap.9
        "tap":      max(RULES["difftap_space"],
                        WELL_ENCLOSURE + RULES["nwell_ptap_space"]),          # difftap.11
        "nwell":    WELL_ENCLOSURE + NWELL_SPACE,                             # nwell.2a
        "psdm":     IMPLANT_ENCLOSURE,                                        # nsdm off psdm
        "nsdm":     IMPLANT_ENCLOSURE + RULES["implant_space"],               # nsd.2
        "poly_res": max(RULES["res_space"], RES_NTAP_SPACE),                  # poly.9, rpm.6
        "rpm":      RPM_NTAP_SPACE,                                           # rpm.6
    })
    return gaps


def ring_layers(kind, width):
    """Each ring layer with its growth (inward, outward) beyond the tap, um."""
    layers = {"tap": (0.0, 0.0), "li": (0.0, 0.0), "met1": (0.0, 0.0)}
    if kind == "ptap":
        layers["psdm"] = (IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE)
        return layers

    # the well grows outward to its own least width (nwell.1)
    layers["nsdm"] = (IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE)
    outward = max(WELL_ENCLOSURE, snap(RULES["nwell_width"] - width - WELL_ENCLOSURE))
    layers["nwell"] = (WELL_ENCLOSURE, outward)
    return layers


# ------------------------------------------------------------------------------
# ring drawing
# ------------------------------------------------------------------------------

def grow(box, by):
    x0, y0, x1, y1 = box
    return snap(x0 - by), snap(y0 - by), snap(x1 + by), snap(y1 + by)


def ring_sides(inner, outer):
    # bottom and top run the full length, left and right fit between them
    ix0, iy0, ix1, iy1 = inner
    ox0, oy0, ox1, oy1 = outer
    return [(ox0, oy0, ox1, iy0), (ox0, iy1, ox1, oy1), (ox0, iy0, ix0, iy1), (ix1, iy0, ox1, iy1)]


def cut_edges(start, stop, size, space, margin):
    return [snap(centre - size / 2) for centre in cut_positions(start, stop, size, space, margin)]


def centred(start, stop, size):
    # a space as long as the span leaves room for one cut only
    return cut_edges(start, stop, size, stop - start, 0.0)[0]


def draw_cuts(canvas, box, upright):
    # one row of licon and one of mcon along the side, centred across it
    x0, y0, x1, y1 = box
    rows = (("licon", RULES["licon_size"], RULES["licon_space"], RULES["tap_licon_enclosure"]),
            ("mcon", RULES["mcon_size"], RULES["mcon_space"], RULES["met1_mcon_enclosure"]))
    for layer, size, space, end in rows:
        if upright:
            # The rows of the bottom and top sides take the corners, so this row keeps its
            # spacing from their last cuts.
            margin = max(0.0, space - (x1 - x0 - size) / 2)
            x = centred(x0, x1, size)
            for y in cut_edges(y0, y1, size, space, margin):
                canvas.box(layer, x, y, x + size, y + size)
        else:
            y = centred(y0, y1, size)
            for x in cut_edges(x0, x1, size, space, end):
                canvas.box(layer, x, y, x + size, y + size)


def draw_sides(canvas, inner, outer, layers):
    for side in range(4):
        for layer, (inward, outward) in layers.items():
            canvas.box(layer, *ring_sides(grow(inner, -inward), grow(outer, outward))[side])
        draw_cuts(canvas, ring_sides(inner, outer)[side], upright=side >= 2)


# ------------------------------------------------------------------------------
# enclosed cell read from a GDS and its .spice
# ------------------------------------------------------------------------------

class Enclosed:
    def __init__(self, around):
        if isinstance(around, (str, os.PathLike)):
            path = Path(around)
            try:
                self.layout, self.cell = read_layout(path)
            except LayoutError as error:
                raise TechError(str(error)) from None
            self.name = self.cell.name
            self.subcircuit = read_subcircuit(path.with_suffix(".spice"), self.name)
            self.devices = []
        elif all(hasattr(around, attribute) for attribute in ("name", "draw", "subcircuit")):
            canvas = around.draw()
            self.layout, self.cell, self.name = canvas.layout, canvas.cell, around.name
            self.subcircuit = around.subcircuit()
            self.devices = list(around.devices()) if hasattr(around, "devices") else []
        else:
            raise TechError(f"around takes a primitive or the path of a GDS, got {type(around).__name__}")


# ------------------------------------------------------------------------------
# primitive
# ------------------------------------------------------------------------------

class GuardRing(Primitive):
    def __init__(self, kind="ptap", around=None, width=None, spacing=None, net=None, name=None):
        if kind not in NETS:
            raise TechError(f"unknown ring kind '{kind}' (known: {', '.join(NETS)})")
        self.kind = kind
        self.width = least_width() if width is None else self._length("width", width)
        if self.width < least_width():
            raise TechError(f"width must hold one licon with its tap enclosure, at least {least_width()} um, "
                            f"got {self.width}")
        if around is None:
            raise TechError("a guard ring needs a cell to go around")
        self.enclosed = Enclosed(around)
        self.net = NETS[kind] if net is None else str(net)
        if not re.fullmatch(r"[A-Za-z_][\w]*", self.net):
            raise TechError(f"the ring's net needs a plain name, got '{self.net}'")
        self._check_net()
        self.name = name or f"{self.enclosed.name}_ring"
        self.least_spacing = self._least_spacing()
        self.spacing = self.least_spacing if spacing is None else self._length("spacing", spacing)
        if self.spacing < self.least_spacing:
            raise TechError(f"a {kind} ring around {self.enclosed.name} needs spacing of at least "
                            f"{self.least_spacing} um, got {self.spacing}")
        self._canvas = None
        self._devices = None

    def _check_net(self):
        # Magic joins a ptap ring to every ptap body inside through the substrate, while an
        # ntap ring's well touches nothing inside.
        ports = self.enclosed.subcircuit.ports
        if self.kind == "ntap" and self.net in ports:
            raise TechError(f"an ntap ring's well joins no net of {self.enclosed.name}, so its net needs a name "
                            f"other than the ports {' '.join(ports)}, got '{self.net}'")
        if self.kind == "ptap" and (self.net in ports) != self._taps_substrate():
            if self.net in ports:
                raise TechError(f"nothing in {self.enclosed.name} taps the substrate, so a ptap ring cannot be its "
                                f"port '{self.net}'")
            raise TechError(f"{self.enclosed.name} taps the substrate already and a ptap ring joins that net, "
                            f"so the ring's net must be the cell's body port, not the new name '{self.net}'")

    def _taps_substrate(self):
        layout, cell = self.enclosed.layout, self.enclosed.cell
        regions = {}
        for name in ("tap", "nwell"):
            index = layout.find_layer(*LAYERS[name])
            regions[name] = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
        return not (regions["tap"] - regions["nwell"]).is_empty()

    @staticmethod
    def _length(label, value):
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise TechError(f"{label} must be a number of um, got {value!r}") from None
        if not value > 0:
            raise TechError(f"{label} must be positive, got {value:g}")
        if abs(snap(value) - value) > 1e-9:
            raise TechError(f"{label} must lie on the {RULES['grid']} um grid, got {value:g}")
        return snap(value)

    # --------------------------------------------------------------------------
    # enclosed geometry
    # --------------------------------------------------------------------------

    def _layer_boxes(self):
        layout, cell = self.enclosed.layout, self.enclosed.cell
        boxes = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            box = cell.dbbox(index)
            if not box.empty():
                boxes[(info.layer, info.datatype)] = box
        return boxes

    def _wide_met1(self):
        layout, cell = self.enclosed.layout, self.enclosed.cell
        index = layout.find_layer(*LAYERS["met1"])
        if index is None:
            return False
        metal = kdb.Region(cell.begin_shapes_rec(index)).merged()
        half = int(round(MET1_WIDE / 2 / layout.dbu))
        return not metal.sized(-half).is_empty()

    def reference(self):
        """Box of the enclosed cell's drawn layers, um."""
        boxes = [box for layer, box in self._layer_boxes().items() if layer not in TEXT_LAYERS]
        if not boxes:
            raise TechError(f"cell {self.enclosed.name} has nothing drawn to go around")
        total = kdb.DBox()
        for box in boxes:
            total += box
        return total.left, total.bottom, total.right, total.top

    def _least_spacing(self):
        gaps = clearances(self.kind)
        if self._wide_met1():
            gaps["met1"] = MET1_WIDE_SPACE
        boxes = self._layer_boxes()
        x0, y0, x1, y1 = self.reference()

        # With no layer bound by a rule (a MIM array has nothing below met3) the ring still
        # keeps the tap's own spacing from the cell, and it never enters the cell's box.
        bound = any(LAYERS[name] in boxes for name in gaps)
        least = RULES["grid"] if bound else RULES["difftap_space"]
        for name, gap in gaps.items():
            box = boxes.get(LAYERS[name])
            if box is None:
                continue
            reach = max(x0 - box.left, y0 - box.bottom, box.right - x1, box.top - y1)
            least = max(least, gap + reach)
        return snap_up(least)

    def inner(self):
        # reference box grown by the spacing, outward onto the grid
        x0, y0, x1, y1 = self.reference()
        gap = self.spacing
        return snap_down(x0 - gap), snap_down(y0 - gap), snap_up(x1 + gap), snap_up(y1 + gap)

    # --------------------------------------------------------------------------
    # drawing
    # --------------------------------------------------------------------------

    def draw(self):
        if self._canvas is not None:
            return self._canvas
        canvas = Canvas(self.name)

        # enclosed cell, flattened into the top cell
        canvas.cell.copy_tree(self.enclosed.cell)
        canvas.cell.flatten(-1, True)

        # ring
        inner = self.inner()
        outer = grow(inner, self.width)
        draw_sides(canvas, inner, outer, ring_layers(self.kind, self.width))

        # port and marker
        x = snap(outer[0] + self.width / 2)
        y = snap((inner[1] + inner[3]) / 2)
        canvas.pin("met1", self.net, x - PIN / 2, y - PIN / 2, x + PIN / 2, y + PIN / 2)
        canvas.label("marker", MARKER.format(kind=self.kind), snap((inner[0] + inner[2]) / 2),
                     snap(outer[1] + self.width / 2))

        self._devices = list(self.enclosed.devices)
        self._canvas = canvas
        return canvas

    # --------------------------------------------------------------------------
    # views
    # --------------------------------------------------------------------------

    @property
    def ports(self):
        ports = list(self.enclosed.subcircuit.ports)
        return ports if self.net in ports else ports + [self.net]

    def subcircuit(self):
        sub = Subcircuit(self.name, self.ports)
        sub.lines = list(self.enclosed.subcircuit.lines)
        return sub
