# ==============================================================================
# extraction.py    devices and nets read from the GDS alone
# ==============================================================================

from dataclasses import dataclass

import klayout.db as kdb

from ..gds import LayoutError
from ..gds import read_layout as read_gds
from ..tech import LAYERS

IMPLANTS = {"ptap": "psdm", "ntap": "nsdm"}

CONDUCTORS = ("li", "met1", "met2", "met3", "met4", "met5")
STACK = (("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"),
         ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"), ("capm", "via3_cap"),
         ("via3_cap", "met4"), ("met4", "via4"), ("via4", "met5"))
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}


class CheckError(Exception):
    """The layout can't be read, so it can't be judged."""


@dataclass
class Gate:
    row:    int
    x:      float
    y:      float
    w:      float
    l:      float
    net:    str
    left:   str
    right:  str
    tied:   bool
    floats: bool
    along:  str
    kind:   str = "n"

    @property
    def active(self):
        return not self.tied and not self.floats

    @property
    def position(self):
        return self.x if self.along == "x" else self.y


@dataclass
class Resistor:
    x:     float
    y:     float
    w:     float
    l:     float
    ends:  tuple
    along: str

    @property
    def tied(self):
        return self.ends[0] == self.ends[1]

    @property
    def position(self):
        # along the row, which runs across the current
        return self.x if self.along == "y" else self.y


@dataclass
class Capacitor:
    x:         float
    y:         float
    w:         float
    l:         float
    top:       str
    bottom:    str
    rectangle: bool = True

    @property
    def tied(self):
        return self.top == self.bottom


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

def read_layout(path, cell=None):
    try:
        return read_gds(path, cell)
    except LayoutError as error:
        raise CheckError(str(error)) from None


class Extraction:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.regions = {}
        for name in ("diff", "tap", "poly", "poly_res", "nwell", "lvtn", "licon", "mcon", "via1", "via2", "via3",
                     "via4", "capm", "psdm", "nsdm") + CONDUCTORS:
            number, datatype = LAYERS[name]
            self.regions[name] = self.l2n.make_layer(layout.layer(number, datatype), name)
        diff, poly = self.regions["diff"], self.regions["poly"]
        self.gate = diff & poly
        self.sd = diff - poly
        self.l2n.register(self.sd, "sd")
        self.regions["sd"] = self.sd

        # a poly resistor body is a device, so only the poly outside 66/13 conducts
        self.body = poly & self.regions["poly_res"]
        self.regions["poly"] = poly - self.regions["poly_res"]
        self.l2n.register(self.regions["poly"], "poly_conductor")

        # via3 on a MIM cap lands on its top plate, elsewhere on met3
        via3, capm = self.regions["via3"], self.regions["capm"]
        self.regions["via3_cap"] = via3 & capm
        self.regions["via3"] = via3 - capm
        self.l2n.register(self.regions["via3_cap"], "via3_cap")
        self.l2n.register(self.regions["via3"], "via3_plain")

        l2n = self.l2n
        for name in ("sd", "poly", "tap", "capm") + CONDUCTORS + ("licon", "mcon", "via1", "via2", "via3", "via3_cap",
                                                                 "via4"):
            l2n.connect(self.regions[name])
        l2n.connect(self.sd, self.regions["licon"])
        l2n.connect(self.regions["poly"], self.regions["licon"])
        l2n.connect(self.regions["tap"], self.regions["licon"])
        for lower, upper in STACK:
            l2n.connect(self.regions[lower], self.regions[upper])
        for metal, (number, datatype) in LABELS.items():
            for purpose in (datatype, 20):
                text = l2n.make_text_layer(layout.layer(number, purpose), f"{metal}_text_{purpose}")
                l2n.connect(self.regions[metal], text)
        l2n.extract_netlist()

    def um(self, value):
        return value * self.dbu

    def net_at(self, region, x, y):
        net = self.l2n.probe_net(region, kdb.DPoint(x, y))
        if net is None:
            return None
        return net.expanded_name()

    def poly_contacted(self, x, y):
        net = self.l2n.probe_net(self.regions["poly"], kdb.DPoint(x, y))
        if net is None:
            return False
        shapes = self.l2n.shapes_of_net(net, self.regions["licon"], True)
        return not shapes.is_empty()

    # --------------------------------------------------------------------------
    # gates
    # --------------------------------------------------------------------------

    def diffusions(self):
        # merged diffusion polygons, indexed by Gate.row
        return list(self.regions["diff"].merged().each())

    def gates(self):
        diffusions = self.diffusions()
        pmos = self.gate & self.regions["nwell"]
        lvt = self.gate & self.regions["lvtn"]
        result = []
        step = 0.02
        for polygon in self.gate.merged().each():
            box = polygon.bbox()
            x0, y0, x1, y1 = (self.um(v) for v in (box.left, box.bottom, box.right, box.top))
            single = kdb.Region(polygon)
            kind = "p" if not (single & pmos).is_empty() else "n"
            if not (single & lvt).is_empty():
                kind += "_lvt"
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            row = next((i for i, d in enumerate(diffusions) if d.touches(polygon)), -1)
            left = self.net_at(self.sd, x0 - step, cy)
            right = self.net_at(self.sd, x1 + step, cy)
            along = "x"
            if left is None and right is None:
                left = self.net_at(self.sd, cx, y0 - step)
                right = self.net_at(self.sd, cx, y1 + step)
                along = "y"
            if left is None or right is None:
                raise CheckError(f"gate at ({cx:.3f}, {cy:.3f}) has no source or drain beside it")
            net = self.net_at(self.regions["poly"], cx, cy)
            # a notch shortens W without changing the bounding box, so W is area over L
            l = x1 - x0 if along == "x" else y1 - y0
            w = polygon.area() * self.dbu * self.dbu / l
            tied = net in (left, right)
            floats = not tied and not self.poly_contacted(cx, cy)
            result.append(Gate(row, round(cx, 4), round(cy, 4), round(w, 4), round(l, 4),
                               net, left, right, tied, floats, along, kind))
        return result

    # --------------------------------------------------------------------------
    # resistors and capacitors
    # --------------------------------------------------------------------------

    def resistors(self):
        result = []
        step = 0.02
        poly = self.regions["poly"]
        for polygon in self.body.merged().each():
            box = polygon.bbox()
            x0, y0, x1, y1 = (self.um(v) for v in (box.left, box.bottom, box.right, box.top))
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            ends = (self.net_at(poly, cx, y0 - step), self.net_at(poly, cx, y1 + step))
            along = "y"
            if None in ends:
                ends = (self.net_at(poly, x0 - step, cy), self.net_at(poly, x1 + step, cy))
                along = "x"
            if None in ends:
                raise CheckError(f"resistor body at ({cx:.3f}, {cy:.3f}) has no poly head at both ends")
            l = y1 - y0 if along == "y" else x1 - x0
            w = polygon.area() * self.dbu * self.dbu / l
            result.append(Resistor(round(cx, 4), round(cy, 4), round(w, 4), round(l, 4), ends, along))
        return result

    def capacitors(self):
        result = []
        for polygon in self.regions["capm"].merged().each():
            box = polygon.bbox()
            x0, y0, x1, y1 = (self.um(v) for v in (box.left, box.bottom, box.right, box.top))
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            top = self.net_at(self.regions["capm"], cx, cy)
            bottom = self.net_at(self.regions["met3"], cx, cy)
            if bottom is None:
                raise CheckError(f"capacitor at ({cx:.3f}, {cy:.3f}) has no met3 bottom plate beneath its centre")
            rectangle = polygon.area() == box.area()
            result.append(Capacitor(round(cx, 4), round(cy, 4), round(x1 - x0, 4), round(y1 - y0, 4), top, bottom,
                                    rectangle))
        return result

    # --------------------------------------------------------------------------
    # guard rings
    # --------------------------------------------------------------------------

    def devices(self):
        return (self.gate + self.body + self.regions["capm"]).merged()

    def taps(self, kind):
        return (self.regions["tap"] & self.regions[IMPLANTS[kind]]).merged()

    # --------------------------------------------------------------------------
    # nets and markers
    # --------------------------------------------------------------------------

    def nets(self):
        found = {}
        for circuit in self.l2n.netlist().each_circuit():
            for net in circuit.each_net():
                found[net.expanded_name()] = net
        return found

    def net_region(self, net, layer):
        return self.l2n.shapes_of_net(net, self.regions[layer], True).merged()

    def labelled_nets(self):
        # each net with its labels, more than one where ports are shorted
        return [(sorted(set(net.expanded_name().split(","))), net) for circuit in self.l2n.netlist().each_circuit()
                for net in circuit.each_net()]

    def shorted_ports(self):
        return sorted(names for names, _ in self.labelled_nets() if len(names) > 1)

    def taps_substrate(self, net):
        substrate = self.taps("ptap") - self.regions["nwell"]
        return not (self.l2n.shapes_of_net(net, self.regions["tap"], True) & substrate).is_empty()

    def marker_shapes(self):
        number, datatype = LAYERS["marker"]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return []
        return list(self.top.shapes(index).each())

    def markers(self):
        return sorted(shape.text_string for shape in self.marker_shapes() if shape.is_text())

    def marker_boxes(self):
        # rectangles, and apart from them the bounding box of every other outline
        boxes, outlines = [], []
        for shape in self.marker_shapes():
            if shape.is_text():
                continue
            polygon = shape.polygon
            if polygon is not None and polygon.is_box():
                boxes.append(polygon.bbox())
            else:
                outlines.append(shape.bbox())
        return boxes, outlines
