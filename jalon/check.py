# ==============================================================================
# check.py    layout check read from the GDS alone
# ==============================================================================

import os
from collections import defaultdict
from dataclasses import dataclass

import klayout.db as kdb

from .tech import LAYERS

TOLERANCE = 0.005
EPSILON = 1e-6

CONDUCTORS = ("li", "met1", "met2", "met3", "met4")
STACK = (("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"),
         ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"))
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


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

    @property
    def active(self):
        return not self.tied and not self.floats

    @property
    def position(self):
        return self.x if self.along == "x" else self.y


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

def read_layout(path, cell=None):
    path = os.fspath(path)
    if not os.path.exists(path):
        raise CheckError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise CheckError(f"{path}: empty file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0]
        raise CheckError(f"{path}: unreadable GDS ({reason})") from None
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise CheckError(f"{path}: no cell named '{cell}'")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops) or "none"
            raise CheckError(f"{path}: expected one top cell, found {names}; name one with --cell")
        top = tops[0]
    if top.bbox().empty():
        raise CheckError(f"{path}: cell '{top.name}' is empty")
    return layout, top


class Extraction:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.regions = {}
        for name in ("diff", "tap", "poly", "licon", "mcon", "via1", "via2", "via3") + CONDUCTORS:
            number, datatype = LAYERS[name]
            self.regions[name] = self.l2n.make_layer(layout.layer(number, datatype), name)
        diff, poly = self.regions["diff"], self.regions["poly"]
        self.gate = diff & poly
        self.sd = diff - poly
        self.l2n.register(self.sd, "sd")

        l2n = self.l2n
        for name in ("sd", "poly", "tap") + CONDUCTORS + ("licon", "mcon", "via1", "via2", "via3"):
            l2n.connect(self.sd if name == "sd" else self.regions[name])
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

    def labels(self):
        found = {}
        for metal, (number, datatype) in LABELS.items():
            for purpose in (datatype, 20):
                index = self.layout.find_layer(number, purpose)
                if index is None:
                    continue
                for shape in self.top.begin_shapes_rec(index):
                    if shape.shape().is_text():
                        found[shape.shape().text_string] = metal
        return found

    # --------------------------------------------------------------------------
    # gates
    # --------------------------------------------------------------------------

    def gates(self):
        diffusions = list(self.regions["diff"].merged().each())
        result = []
        step = 0.02
        for polygon in self.gate.merged().each():
            box = polygon.bbox()
            x0, y0, x1, y1 = (self.um(v) for v in (box.left, box.bottom, box.right, box.top))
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
            w, l = (y1 - y0, x1 - x0) if along == "x" else (x1 - x0, y1 - y0)
            tied = net in (left, right)
            floats = not tied and not self.poly_contacted(cx, cy)
            result.append(Gate(row, round(cx, 4), round(cy, 4), round(w, 4), round(l, 4),
                               net, left, right, tied, floats, along))
        return result


# ------------------------------------------------------------------------------
# rules
# ------------------------------------------------------------------------------

def rows_of(gates):
    rows = defaultdict(list)
    for gate in gates:
        rows[gate.row].append(gate)
    ordered = []
    for key in sorted(rows):
        members = sorted(rows[key], key=lambda g: g.position)
        ordered.append(members)
    ordered.sort(key=lambda members: (round(members[0].y, 3), round(members[0].x, 3)))
    return ordered


def most_common(values):
    counts = defaultdict(int)
    for value in values:
        counts[round(value, 3)] += 1
    return max(counts, key=lambda v: (counts[v], -v))


def dummy_findings(gates):
    findings = []
    rows = rows_of(gates)
    for number, row in enumerate(rows, start=1):
        active = [g for g in row if g.active]
        if not active:
            continue
        lead = 0
        while lead < len(row) and not row[lead].active:
            lead += 1
        trail = 0
        while trail < len(row) and not row[-1 - trail].active:
            trail += 1
        if lead == 0:
            findings.append(f"dummies: row {number} has no dummy gate at its left end")
        if trail == 0:
            findings.append(f"dummies: row {number} has no dummy gate at its right end")
        if lead and trail and lead != trail:
            findings.append(f"dummies: row {number} has {lead} dummy gates at its left end and {trail} at its right end")

        w = most_common([g.w for g in active])
        l = most_common([g.l for g in active])
        pitches = [b.position - a.position for a, b in zip(row, row[1:])
                   if a.active and b.active]
        pitch = most_common(pitches) if pitches else None
        dummies = row[:lead] + row[len(row) - trail:]
        for gate in dummies:
            where = f"row {number} at {gate.position:.3f}"
            if abs(gate.w - w) > TOLERANCE + EPSILON:
                findings.append(f"dummies: dummy {where} has W {gate.w:.3f}, active fingers {w:.3f}")
            if abs(gate.l - l) > TOLERANCE + EPSILON:
                findings.append(f"dummies: dummy {where} has L {gate.l:.3f}, active fingers {l:.3f}")
            if gate.floats:
                findings.append(f"dummies: dummy {where} is not tied off")
        if pitch is not None:
            for a, b in zip(row, row[1:]):
                if a.active and b.active:
                    continue
                if a in dummies or b in dummies:
                    gap = b.position - a.position
                    if abs(gap - pitch) > TOLERANCE + EPSILON:
                        findings.append(f"dummies: row {number} has dummy pitch {gap:.3f}, active pitch {pitch:.3f}")
        for gate in row[lead:len(row) - trail]:
            if gate.floats:
                findings.append(f"dummies: gate in row {number} at {gate.position:.3f} floats")
    return findings


def centroid_findings(gates):
    # matched groups: active fingers sharing a source net, equal in W, L and count
    findings = []
    groups = defaultdict(list)
    for gate in gates:
        if gate.active:
            groups[gate.net].append(gate)
    by_source = defaultdict(list)
    for net, members in groups.items():
        sources = set.intersection(*({g.left, g.right} for g in members))
        for source in sources:
            by_source[source].append(net)
    seen = set()
    for source, nets in sorted(by_source.items()):
        for i, first in enumerate(sorted(nets)):
            for second in sorted(nets)[i + 1:]:
                a, b = groups[first], groups[second]
                if (first, second) in seen or len(a) != len(b):
                    continue
                if abs(a[0].w - b[0].w) > EPSILON or abs(a[0].l - b[0].l) > EPSILON:
                    continue
                seen.add((first, second))
                ax = sum(g.x for g in a) / len(a)
                ay = sum(g.y for g in a) / len(a)
                bx = sum(g.x for g in b) / len(b)
                by = sum(g.y for g in b) / len(b)
                dx, dy = bx - ax, by - ay
                if abs(dx) > TOLERANCE + EPSILON or abs(dy) > TOLERANCE + EPSILON:
                    findings.append(f"centroid: {first} and {second} differ by {dx * 1000:.1f} nm in x "
                                    f"and {dy * 1000:.1f} nm in y")
    return findings


# ------------------------------------------------------------------------------
# entry
# ------------------------------------------------------------------------------

def check_gds(path, cell=None):
    layout, top = read_layout(path, cell)
    extraction = Extraction(layout, top)
    gates = extraction.gates()
    return dummy_findings(gates) + centroid_findings(gates)
