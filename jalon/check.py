# ==============================================================================
# check.py    layout check read from the GDS alone
# ==============================================================================

import math
import os
import re
from collections import defaultdict
from dataclasses import dataclass

import klayout.db as kdb

from .tech import LAYERS

TOLERANCE    = 0.005
EPSILON      = 1e-6
RATIO_MARKER   = re.compile(r"ratio (\d+(?::\d+)+)")
CONNECT_MARKER = re.compile(r"connect ((?:series|parallel)(?::(?:series|parallel))*)")
GUARD_MARKER   = re.compile(r"guard ring (ptap|ntap)")
IMPLANTS       = {"ptap": "psdm", "ntap": "nsdm"}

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


@dataclass
class Markers:
    ratio:    tuple = None
    connect:  tuple = None
    centroid: bool = False
    ring:     bool = False
    guard:    str = None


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
        for name in ("diff", "tap", "poly", "poly_res", "nwell", "lvtn", "licon", "mcon", "via1", "via2", "via3",
                     "via4", "capm", "psdm", "nsdm") + CONDUCTORS:
            number, datatype = LAYERS[name]
            self.regions[name] = self.l2n.make_layer(layout.layer(number, datatype), name)
        diff, poly = self.regions["diff"], self.regions["poly"]
        self.gate = diff & poly
        self.sd = diff - poly
        self.l2n.register(self.sd, "sd")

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

    def closed_taps(self):
        return [p for kind in IMPLANTS for p in self.taps(kind).each() if p.holes()]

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

    def shorted_ports(self):
        shorted = []
        for circuit in self.l2n.netlist().each_circuit():
            for net in circuit.each_net():
                names = sorted(set(net.expanded_name().split(",")))
                if len(names) > 1:
                    shorted.append(names)
        return sorted(shorted)

    def markers(self):
        number, datatype = LAYERS["marker"]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return []
        texts = []
        for shape in self.top.shapes(index).each():
            if shape.is_text():
                texts.append(shape.text_string)
        return sorted(texts)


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


def row_source(row):
    # the net beside the most gates, which in a pair row is the shared source
    counts = defaultdict(int)
    for gate in row:
        for net in {gate.left, gate.right}:
            counts[net] += 1
    return max(sorted(counts), key=lambda net: counts[net])


def end_runs(row, source):
    # a dummy ties its gate to the row's source, or shorts all three terminals together
    def at_end(gate):
        return not gate.active and (gate.floats or gate.net == source or gate.left == gate.right == gate.net)

    lead = 0
    while lead < len(row) and at_end(row[lead]):
        lead += 1
    trail = 0
    while trail < len(row) - lead and at_end(row[-1 - trail]):
        trail += 1
    return lead, trail


def dummy_findings(gates, optional=frozenset()):
    # rows whose active fingers are all in optional need no dummies, but any they have must be right
    findings = []
    for number, row in enumerate(rows_of(gates), start=1):
        source = row_source(row)
        lead, trail = end_runs(row, source)
        inner = row[lead:len(row) - trail]

        # tied gates away from the row ends
        for gate in inner:
            if not gate.tied:
                continue
            where = f"row {number} at {gate.position:.3f}"
            if gate.net == source:
                findings.append(f"tied: gate in {where} is tied to the row's source {source} between active fingers")
            else:
                findings.append(f"tied: gate in {where} is tied to its own drain {gate.net}")

        active = [g for g in row if g.active]
        if not active:
            continue
        needed = not all((g.x, g.y) in optional for g in active)
        if lead == 0 and (needed or trail):
            findings.append(f"dummies: row {number} has no dummy gate at its left end")
        if trail == 0 and (needed or lead):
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
        for gate in inner:
            if gate.floats:
                findings.append(f"dummies: gate in row {number} at {gate.position:.3f} floats")
    return findings


# ------------------------------------------------------------------------------
# matched groups
# ------------------------------------------------------------------------------

@dataclass
class Group:
    gate:    str
    drain:   str
    members: list
    name:    str = ""

    @property
    def centroid(self):
        count = len(self.members)
        return (sum(g.x for g in self.members) / count, sum(g.y for g in self.members) / count)


def matched_sets(gates):
    # active fingers of one device kind on one source, grouped by gate and drain
    by_gate = defaultdict(list)
    for gate in gates:
        if gate.active:
            by_gate[(gate.kind, gate.net)].append(gate)
    sets = defaultdict(dict)
    for (kind, net), members in sorted(by_gate.items()):
        common = set.intersection(*({g.left, g.right} for g in members))
        for source in sorted(common):
            for gate in members:
                drain = gate.right if gate.left == source else gate.left
                group = sets[(kind, source)].setdefault((net, drain), Group(net, drain, []))
                group.members.append(gate)

    result, seen = [], set()
    for (kind, source), groups in sorted(sets.items()):
        if len(groups) < 2:
            continue
        identity = frozenset(frozenset((g.x, g.y) for g in group.members) for group in groups.values())
        if identity in seen:
            continue
        seen.add(identity)
        ordered = [groups[key] for key in sorted(groups)]
        distinct = len({group.gate for group in ordered}) == len(ordered)
        for group in ordered:
            group.name = group.gate if distinct else f"{group.gate}/{group.drain}"
        result.append((source, ordered))
    return result


def reduced(counts):
    divisor = 0
    for count in counts:
        divisor = math.gcd(divisor, count)
    return tuple(sorted(count // divisor for count in counts))


def matched_findings(gates, ratio=None):
    findings = []
    ratio_used = False
    for source, groups in matched_sets(gates):
        counts = [len(group.members) for group in groups]
        listing = ", ".join(f"{group.name} {len(group.members)}" for group in groups)

        # finger counts
        if ratio and len(ratio) == len(groups):
            ratio_used = True
            if reduced(counts) != reduced(ratio):
                findings.append(f"counts: fingers on source {source} ({listing}) are not in the marked "
                                f"ratio {':'.join(map(str, ratio))}")
        elif len(set(counts)) > 1:
            findings.append(f"counts: fingers on source {source} differ ({listing})")

        # every finger alike
        fingers = [g for group in groups for g in group.members]
        for attribute, label in (("w", "W"), ("l", "L")):
            reference = most_common([getattr(g, attribute) for g in fingers])
            for group in groups:
                for gate in group.members:
                    value = getattr(gate, attribute)
                    if abs(value - reference) > TOLERANCE + EPSILON:
                        findings.append(f"size: finger of {group.name} at ({gate.x:.3f}, {gate.y:.3f}) has "
                                        f"{label} {value:.3f}, matched fingers {reference:.3f}")

        # centroids
        for i, first in enumerate(groups):
            for second in groups[i + 1:]:
                (ax, ay), (bx, by) = first.centroid, second.centroid
                dx, dy = bx - ax, by - ay
                if abs(dx) > TOLERANCE + EPSILON or abs(dy) > TOLERANCE + EPSILON:
                    findings.append(f"centroid: {first.name} and {second.name} on source {source} differ by "
                                    f"{dx * 1000:.1f} nm in x and {dy * 1000:.1f} nm in y")
    if ratio and not ratio_used:
        findings.append(f"ratio: the marker asks {':'.join(map(str, ratio))} but no source has "
                        f"{len(ratio)} matched groups")
    return findings


# ------------------------------------------------------------------------------
# resistor arrays
# ------------------------------------------------------------------------------

def ordered_counts(counts):
    divisor = 0
    for count in counts:
        divisor = math.gcd(divisor, count)
    return tuple(count // divisor for count in counts)


def ratio_findings(kind, counts, ratio):
    # counts: (group name, unit count) in port order
    if not ratio:
        return []
    asked = ":".join(map(str, ratio))
    if len(ratio) != len(counts):
        return [f"ratio: the marker asks {asked} and the array has {len(counts)} {kind} groups"]
    if ordered_counts([count for _, count in counts]) != ordered_counts(ratio):
        listing = ", ".join(f"{name} {count}" for name, count in counts)
        return [f"ratio: {kind} units ({listing}) are not in the marked ratio {asked}"]
    return []


def size_findings(units, kind):
    findings = []
    for attribute, label in (("w", "W"), ("l", "L")):
        reference = most_common([getattr(unit, attribute) for unit in units])
        for unit in units:
            value = getattr(unit, attribute)
            if abs(value - reference) > TOLERANCE + EPSILON:
                findings.append(f"size: {kind} unit at ({unit.x:.3f}, {unit.y:.3f}) has {label} {value:.3f}, "
                                f"the array's units {reference:.3f}")
    return findings


def resistor_rows(resistors):
    # units whose bodies span the same stretch along the current form one row
    rows = []
    for unit in sorted(resistors, key=lambda r: (r.along, r.y if r.along == "y" else r.x, r.position)):
        across = unit.y if unit.along == "y" else unit.x
        for row in rows:
            first = row[0]
            if first.along == unit.along and abs((first.y if first.along == "y" else first.x) - across) < first.l / 2:
                row.append(unit)
                break
        else:
            rows.append([unit])
    return [sorted(row, key=lambda r: r.position) for row in rows]


def resistor_dummy_findings(rows):
    findings = []
    for number, row in enumerate(rows, start=1):
        lead = 0
        while lead < len(row) and row[lead].tied:
            lead += 1
        trail = 0
        while trail < len(row) - lead and row[-1 - trail].tied:
            trail += 1
        if lead == len(row):
            continue
        if lead == 0:
            findings.append(f"dummies: resistor row {number} has no dummy unit at its first end")
        if trail == 0:
            findings.append(f"dummies: resistor row {number} has no dummy unit at its last end")
        if lead and trail and lead != trail:
            findings.append(f"dummies: resistor row {number} has {lead} dummy units at its first end and {trail} "
                            f"at its last end")
        for unit in row[lead:len(row) - trail]:
            if unit.tied:
                findings.append(f"tied: resistor unit in row {number} at {unit.position:.3f} is shorted between "
                                f"active units")
    return findings


def resistor_groups(resistors):
    # active units joined through their ends; each group is one component of that graph
    active = [r for r in resistors if not r.tied]
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for unit in active:
        parent[root(unit.ends[0])] = root(unit.ends[1])
    components = defaultdict(list)
    for unit in active:
        components[root(unit.ends[0])].append(unit)

    groups = []
    for units in components.values():
        degree = defaultdict(int)
        for unit in units:
            for net in unit.ends:
                degree[net] += 1
        nets = set(degree)
        if len(nets) == 2:
            ends = tuple(sorted(nets))
            shape = "series" if len(units) == 1 else "parallel"
        elif sorted(degree.values()).count(1) == 2 and all(d in (1, 2) for d in degree.values()):
            ends = tuple(sorted(net for net, d in degree.items() if d == 1))
            shape = "series"
        else:
            ends = tuple(sorted(nets))
            shape = "mixed"
        groups.append((ends, shape, units))
    groups.sort(key=lambda group: group[0])
    return groups


def resistor_findings(resistors, markers):
    findings = size_findings(resistors, "resistor")
    rows = resistor_rows(resistors)
    findings += resistor_dummy_findings(rows)
    groups = resistor_groups(resistors)

    # ports and connection
    for ends, shape, units in groups:
        name = " to ".join(ends)
        for net in ends:
            if net.startswith("$"):
                findings.append(f"open: resistor group of {len(units)} units has an end on the unlabelled net {net}")
        if shape == "mixed":
            findings.append(f"connect: resistor group {name} is neither one series chain nor one parallel set")
    if markers.connect:
        words = markers.connect * len(groups) if len(markers.connect) == 1 else markers.connect
        if len(words) != len(groups):
            findings.append(f"connect: the marker names {len(markers.connect)} groups and the array has {len(groups)}")
        else:
            for (ends, shape, units), word in zip(groups, words):
                if shape != word and not (len(units) == 1 and shape == "series"):
                    findings.append(f"connect: resistor group {' to '.join(ends)} is {shape}, the marker asks {word}")

    # unit counts
    findings += ratio_findings("resistor", [(" to ".join(ends), len(units)) for ends, _, units in groups],
                               markers.ratio)

    # centroids along each row
    for number, row in enumerate(rows, start=1):
        active = [r for r in row if not r.tied]
        if len(active) < 2:
            continue
        centre = sum(r.position for r in active) / len(active)
        pitch = most_common([b.position - a.position for a, b in zip(row, row[1:])])
        here = [(ends, [r for r in units if r in active]) for ends, _, units in groups]
        here = [(ends, units) for ends, units in here if units]
        odd = sum(len(units) % 2 for _, units in here)
        for ends, units in here:
            offset = sum(r.position for r in units) / len(units) - centre
            # two groups of odd count can't both sit on the centre of one row
            allowed = TOLERANCE + (pitch / 2 if odd > 1 and len(units) % 2 else 0)
            if abs(offset) > allowed + EPSILON:
                findings.append(f"centroid: resistor group {' to '.join(ends)} in row {number} sits "
                                f"{offset * 1000:.1f} nm from the row's centre")
    return findings


# ------------------------------------------------------------------------------
# capacitor arrays
# ------------------------------------------------------------------------------

def grid_lines(values):
    lines = []
    for value in sorted(values):
        if not lines or value - lines[-1][-1] > 0.5:
            lines.append([value])
        else:
            lines[-1].append(value)
    return [sum(line) / len(line) for line in lines]


def capacitor_findings(capacitors, markers):
    findings = size_findings(capacitors, "capacitor")
    for unit in capacitors:
        if not unit.rectangle:
            findings.append(f"size: capacitor unit at ({unit.x:.3f}, {unit.y:.3f}) is not a rectangle")

    # groups by plate nets
    groups = defaultdict(list)
    for unit in capacitors:
        if not unit.tied:
            groups[(unit.top, unit.bottom)].append(unit)
    keys = sorted(groups)
    for top, bottom in keys:
        for net, plate in ((top, "top"), (bottom, "bottom")):
            if net.startswith("$"):
                findings.append(f"open: capacitor group of {len(groups[(top, bottom)])} units has its {plate} plate "
                                f"on the unlabelled net {net}")

    # unit counts
    findings += ratio_findings("capacitor", [(top, len(groups[(top, bottom)])) for top, bottom in keys],
                               markers.ratio)

    # centroids
    if markers.centroid:
        centroids = {}
        for key in keys:
            units = groups[key]
            centroids[key] = (sum(u.x for u in units) / len(units), sum(u.y for u in units) / len(units))
        for i, first in enumerate(keys):
            for second in keys[i + 1:]:
                (ax, ay), (bx, by) = centroids[first], centroids[second]
                dx, dy = bx - ax, by - ay
                if abs(dx) > TOLERANCE + EPSILON or abs(dy) > TOLERANCE + EPSILON:
                    findings.append(f"centroid: capacitor groups {first[0]} and {second[0]} differ by "
                                    f"{dx * 1000:.1f} nm in x and {dy * 1000:.1f} nm in y")

    # dummy ring
    tied = [unit for unit in capacitors if unit.tied]
    if markers.ring and not tied:
        findings.append("dummies: the marker asks for a dummy ring and no capacitor unit is tied off")
    elif tied:
        xs = grid_lines([u.x for u in capacitors])
        ys = grid_lines([u.y for u in capacitors])
        for x in xs:
            for y in ys:
                edge = x in (xs[0], xs[-1]) or y in (ys[0], ys[-1])
                unit = next((u for u in capacitors if abs(u.x - x) < 0.5 and abs(u.y - y) < 0.5), None)
                if edge and unit is None:
                    findings.append(f"dummies: the dummy ring has no unit at ({x:.3f}, {y:.3f})")
                elif edge and not unit.tied:
                    findings.append(f"dummies: capacitor unit at ({unit.x:.3f}, {unit.y:.3f}) on the array's edge "
                                    f"is not tied off")
                elif unit is not None and not edge and unit.tied:
                    findings.append(f"tied: capacitor unit at ({unit.x:.3f}, {unit.y:.3f}) is shorted inside the array")
    return findings


# ------------------------------------------------------------------------------
# guard rings
# ------------------------------------------------------------------------------

def hole_region(polygon):
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hole(0))))


def where(extraction, box):
    centre = box.center()
    return f"({extraction.um(centre.x):.3f}, {extraction.um(centre.y):.3f})"


def surrounding(region, reach):
    # the largest shape of the region whose box holds the reach's box
    box = reach.bbox()
    around = [p for p in region.each() if p.bbox().contains(box.p1) and p.bbox().contains(box.p2)]
    return max(around, key=lambda p: p.bbox().area()) if around else None


def ring_shape_findings(extraction, label, shape, devices):
    # one ring layer: one hole, and every device in it
    if shape.holes() == 0:
        return [f"ring open: the ring's {label} has a gap (no hole)"]
    if shape.holes() > 1:
        return [f"ring open: the ring's {label} has {shape.holes()} holes, not one"]
    outside = devices - hole_region(shape)
    return [f"ring missing: the device at {where(extraction, p.bbox())} lies outside the ring's {label} hole"
            for p in outside.each()]


def ring_findings(extraction, kind):
    devices = extraction.devices()
    kinds = [kind] if kind else list(IMPLANTS)
    reach = devices if not devices.is_empty() else extraction.taps(kinds[0])
    for name in kinds:
        ring = surrounding(extraction.taps(name), reach)
        if ring is None:
            continue
        findings = ring_shape_findings(extraction, f"{name} diffusion", ring, devices)
        for layer in ("li", "met1"):
            over = extraction.regions[layer].merged().interacting(kdb.Region(ring))
            shape = surrounding(over, reach)
            if shape is None:
                findings.append(f"ring open: the ring's {layer} does not reach round the cell")
            else:
                findings += ring_shape_findings(extraction, layer, shape, devices)
        return findings
    asked = kind or "ptap or ntap"
    return [f"ring missing: the cell asks for a {asked} ring and no {asked} diffusion reaches round its devices"]


# ------------------------------------------------------------------------------
# chopper quads
# ------------------------------------------------------------------------------

CUTS = ("licon", "mcon", "via1", "via2", "via3")


@dataclass
class Quad:
    kind:     str
    clocks:   tuple
    switches: dict
    pairs:    list


def find_quads(gates):
    # two clocks, each switching two disjoint net pairs, the second pairing across the first
    switches = defaultdict(list)
    for gate in gates:
        if gate.active and gate.left != gate.right:
            switches[(gate.kind, gate.net, frozenset((gate.left, gate.right)))].append(gate)
    by_clock = defaultdict(list)
    for kind, net, ends in switches:
        by_clock[(kind, net)].append(ends)
    quads = []
    clocks = sorted(by_clock)
    for i, first in enumerate(clocks):
        for second in clocks[i + 1:]:
            if first[0] != second[0]:
                continue
            a, b = sorted(by_clock[first], key=sorted), sorted(by_clock[second], key=sorted)
            if len(a) != 2 or len(b) != 2 or a[0] & a[1] or b[0] & b[1]:
                continue
            nets = a[0] | a[1]
            if len(nets) != 4 or b[0] | b[1] != nets or any(len(ends & a[0]) != 1 for ends in b):
                continue
            together = set(a + b)
            names = sorted(nets)
            pairs = [(x, y) for j, x in enumerate(names) for y in names[j + 1:] if frozenset((x, y)) not in together]
            members = {(first[1], ends): switches[(first[0], first[1], ends)] for ends in a}
            members.update({(second[1], ends): switches[(second[0], second[1], ends)] for ends in b})
            quads.append(Quad(first[0], (first[1], second[1]), members, pairs))
    return quads


def switch_findings(quad):
    findings = []
    shapes = {key: (len(m), most_common([g.w for g in m]), most_common([g.l for g in m]))
              for key, m in quad.switches.items()}
    for index, label in enumerate(("fingers", "W", "L")):
        reference = most_common([shape[index] for shape in shapes.values()])
        for (clock, ends), shape in sorted(shapes.items(), key=lambda item: (item[0][0], sorted(item[0][1]))):
            if abs(shape[index] - reference) > (0 if index == 0 else TOLERANCE + EPSILON):
                findings.append(f"switch: {clock} between {' and '.join(sorted(ends))} has {label} "
                                f"{shape[index]:g}, the other switches {reference:g}")
    for (clock, ends), members in sorted(quad.switches.items(), key=lambda item: (item[0][0], sorted(item[0][1]))):
        w = most_common([g.w for g in members])
        for gate in members:
            if abs(gate.w - w) > TOLERANCE + EPSILON:
                findings.append(f"switch: finger of {clock} at ({gate.x:.3f}, {gate.y:.3f}) has W {gate.w:.3f}, "
                                f"its switch {w:.3f}")
    return findings


def path_figures(extraction, net, clocks):
    figures = {}
    for layer in CONDUCTORS:
        region = extraction.net_region(net, layer)
        figures[layer] = sum(p.perimeter() for p in region.each()) * extraction.dbu / 2
    for layer in CUTS:
        figures[layer] = extraction.net_region(net, layer).count()
    crossings = 0
    for clock in clocks:
        for mine in ("poly",) + CONDUCTORS:
            for theirs in ("poly",) + CONDUCTORS:
                if mine != theirs:
                    overlap = extraction.net_region(net, mine) & extraction.net_region(clock, theirs)
                    crossings += overlap.merged().count()
    figures["clock crossings"] = crossings
    return figures


def crossing_findings(extraction, quad):
    findings = []
    nets = extraction.nets()
    clocks = [nets[c] for c in quad.clocks]
    for first, second in quad.pairs:
        a = path_figures(extraction, nets[first], clocks)
        b = path_figures(extraction, nets[second], clocks)
        for layer in CONDUCTORS:
            if abs(a[layer] - b[layer]) > TOLERANCE + EPSILON:
                findings.append(f"crossing: {first} has {a[layer]:.3f} um of {layer} and {second} {b[layer]:.3f} um")
        for key in CUTS + ("clock crossings",):
            if a[key] != b[key]:
                findings.append(f"crossing: {first} has {a[key]} {key} and {second} {b[key]}")
    return findings


def quad_findings(extraction, quads):
    findings = []
    for quad in quads:
        findings += switch_findings(quad) + crossing_findings(extraction, quad)
    return findings


MARKER_FORMS = {
    # first word  pattern         field      reading of the match
    "ratio":   (RATIO_MARKER,   "ratio",   lambda m: tuple(int(part) for part in m.group(1).split(":"))),
    "connect": (CONNECT_MARKER, "connect", lambda m: tuple(m.group(1).split(":"))),
    "guard":   (GUARD_MARKER,   "guard",   lambda m: m.group(1)),
}


def parse_markers(texts):
    # texts of other tools on the kit's text layer, such as a cell's name, are not markers
    markers = Markers()
    for text in texts:
        word = text.split(" ")[0]
        if word in MARKER_FORMS:
            pattern, field, reading = MARKER_FORMS[word]
            match = pattern.fullmatch(text.strip())
            if not match:
                raise CheckError(f"unreadable marker text '{text}'")
            if getattr(markers, field) is not None:
                raise CheckError(f"more than one {word} marker")
            setattr(markers, field, reading(match))
        elif text.strip() == "centroid":
            markers.centroid = True
        elif text.strip() == "dummy ring":
            markers.ring = True
        elif word in ("centroid", "dummy"):
            raise CheckError(f"unreadable marker text '{text}'")
    if markers.ratio and min(markers.ratio) < 1:
        raise CheckError(f"marker ratio '{':'.join(map(str, markers.ratio))}' has a zero part")
    return markers


def short_findings(extraction):
    return [f"short: ports {', '.join(names)} are one net" for names in extraction.shorted_ports()]


# ------------------------------------------------------------------------------
# entry
# ------------------------------------------------------------------------------

def check_gds(path, cell=None, ring=()):
    layout, top = read_layout(path, cell)
    extraction = Extraction(layout, top)
    markers = parse_markers(extraction.markers())
    gates = extraction.gates()
    resistors = extraction.resistors()
    capacitors = extraction.capacitors()
    asked = markers.guard is not None or top.name in ring
    if not (gates or resistors or capacitors or asked or extraction.closed_taps()):
        raise CheckError(f"{os.fspath(path)}: nothing to judge in cell '{top.name}' (no gate, resistor, "
                         f"capacitor or ring)")
    findings = short_findings(extraction)
    if gates:
        quads = find_quads(gates)
        optional = frozenset((g.x, g.y) for quad in quads for members in quad.switches.values() for g in members)
        findings += (dummy_findings(gates, optional) + matched_findings(gates, markers.ratio)
                     + quad_findings(extraction, quads))
    if resistors:
        findings += resistor_findings(resistors, markers)
    if capacitors:
        findings += capacitor_findings(capacitors, markers)
    if asked:
        findings += ring_findings(extraction, markers.guard)
    return findings
