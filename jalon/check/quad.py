# ==============================================================================
# quad.py    chopper quads: switches, opens and mirrored crossings
# ==============================================================================

from collections import Counter, defaultdict
from dataclasses import dataclass

import klayout.db as kdb

from .extraction import CONDUCTORS
from .measures import beyond, most_common, size_findings, thick_parts

CUTS    = ("licon", "mcon", "via1", "via2", "via3")
SWAPPED = ("met1", "met2")
PLAIN   = ("sd", "poly", "li", "met3", "met4", "met5") + CUTS


@dataclass
class Quad:
    kind:     str
    clocks:   tuple
    switches: dict
    pairs:    list


def switch_sets(gates):
    # active fingers between two different nets, keyed by device kind, gate net and channel nets
    switches = defaultdict(list)
    for gate in gates:
        if gate.active and gate.left != gate.right:
            switches[(gate.kind, gate.net, frozenset((gate.left, gate.right)))].append(gate)
    return switches


def find_quads(gates):
    # two clocks, each switching two disjoint net pairs, the second pairing across the first
    switches = switch_sets(gates)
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


def switch_fingers(gates, quads, marked):
    # positions of fingers that belong to a quad, which needs no dummies
    if marked:
        members = [g for group in switch_sets(gates).values() for g in group]
    else:
        members = [g for quad in quads for group in quad.switches.values() for g in group]
    return frozenset((g.x, g.y) for g in members)


# ------------------------------------------------------------------------------
# cells with the quad marker
# ------------------------------------------------------------------------------

def lost_port(counts, piece):
    # the labelled net short of the full count by as many fingers as the piece holds
    labelled = {net: count for net, count in counts.items() if not net.startswith("$")}
    if not labelled:
        return None
    full = max(labelled.values())
    short = [net for net, count in labelled.items() if count + counts[piece] == full]
    return short[0] if len(short) == 1 else None


def open_findings(gates):
    fingers = [g for group in switch_sets(gates).values() for g in group]
    roles = (("gate", Counter(g.net for g in fingers), lambda g: [g.net]),
             ("channel", Counter(net for g in fingers for net in (g.left, g.right)), lambda g: [g.left, g.right]))
    findings = []
    for role, counts, terminals in roles:
        seen = set()
        for gate in sorted(fingers, key=lambda g: (g.x, g.y)):
            for piece in terminals(gate):
                if not piece.startswith("$") or piece in seen:
                    continue
                seen.add(piece)
                at = f"({gate.x:.3f}, {gate.y:.3f})"
                port = lost_port(counts, piece)
                if port:
                    findings.append(f"open: port net {port} falls into two pieces; the {role} of the switch finger "
                                    f"at {at} lies on a piece with no path to the {port} port")
                else:
                    findings.append(f"open: the {role} of the switch finger at {at} lies on the unlabelled net "
                                    f"{piece}, which reaches no port")
    return findings


def marked_findings(gates, quads):
    findings = open_findings(gates)
    if findings:
        return findings
    count = len(switch_sets(gates))
    if count != 4:
        return [f"quad: the cell carries the quad marker and holds {count} switches, not 4"]
    if not quads:
        return ["quad: the four switches of the marked cell are not two clocks each switching two disjoint net "
                "pairs that the other clock crosses"]
    return []


# ------------------------------------------------------------------------------
# switches
# ------------------------------------------------------------------------------

def switch_findings(quad):
    findings = []
    ordered = sorted(quad.switches.items(), key=lambda item: (item[0][0], sorted(item[0][1])))
    shapes = {key: (len(m), most_common([g.w for g in m]), most_common([g.l for g in m])) for key, m in ordered}
    for index, label in enumerate(("fingers", "W", "L")):
        reference = most_common([shape[index] for shape in shapes.values()])
        for (clock, ends), shape in shapes.items():
            differs = shape[index] != reference if index == 0 else beyond(shape[index], reference)
            if differs:
                findings.append(f"switch: {clock} between {' and '.join(sorted(ends))} has {label} "
                                f"{shape[index]:g}, the other switches {reference:g}")
    for (clock, _), members in ordered:
        findings += size_findings(members, lambda gate: f"finger of {clock}", "its switch", prefix="switch")
    return findings


# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------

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


def total_findings(extraction, first, second, clocks):
    findings = []
    a = path_figures(extraction, first[1], clocks)
    b = path_figures(extraction, second[1], clocks)
    for layer in CONDUCTORS:
        if beyond(a[layer], b[layer]):
            findings.append(f"crossing: {first[0]} has {a[layer]:.3f} um of {layer} and {second[0]} {b[layer]:.3f} um")
    for key in CUTS + ("clock crossings",):
        if a[key] != b[key]:
            findings.append(f"crossing: {first[0]} has {a[key]} {key} and {second[0]} {b[key]}")
    return findings


def mirror_of(extraction, quad):
    # the axis that maps the outermost switch fingers onto each other
    gates = [g for members in quad.switches.values() for g in members]
    if all(g.along == "x" for g in gates):
        twice = (min(g.x - g.l / 2 for g in gates) + max(g.x + g.l / 2 for g in gates)) / extraction.dbu
        return kdb.Trans(kdb.Trans.M90, int(round(twice)), 0)
    twice = (min(g.y - g.l / 2 for g in gates) + max(g.y + g.l / 2 for g in gates)) / extraction.dbu
    return kdb.Trans(kdb.Trans.M0, 0, int(round(twice)))


def mirror_findings(extraction, first, second, flip):
    # Each segment of one net must have its twin in the mirror of the other. The crossings
    # exchange met1 and met2, so each single-layer piece of those two matches its mirror
    # on one layer or on the other, and the union and the overlap of the two match as well.
    name, net = first
    twin, other = second
    here = {layer: extraction.net_region(net, layer) for layer in PLAIN + SWAPPED}
    there = {layer: extraction.net_region(other, layer).transformed(flip) for layer in PLAIN + SWAPPED}

    def report(difference, layers):
        parts = thick_parts(difference, extraction.dbu)
        if not parts:
            return []
        box = parts[0].bbox()
        size = min(box.width(), box.height()) * extraction.dbu * 1000
        return [f"crossing: {name} has {layers} at ({extraction.um(box.center().x):.3f}, "
                f"{extraction.um(box.center().y):.3f}) that differs from the mirror of {twin} by {size:.0f} nm"]

    findings = []
    for layer in PLAIN:
        findings += report(here[layer] ^ there[layer], layer)
    one, two = SWAPPED
    both = report((here[one] | here[two]) ^ (there[one] | there[two]), f"{one} and {two}")
    both += report((here[one] ^ here[two]) ^ (there[one] ^ there[two]), f"{one} or {two}")
    if both:
        return findings + both
    only = {one: here[one] - here[two], two: here[two] - here[one]}
    mirrored = {one: there[one] - there[two], two: there[two] - there[one]}
    for layer, other_layer in ((one, two), (two, one)):
        for polygon in only[layer].merged().each():
            piece = kdb.Region(polygon)
            kept = thick_parts(piece ^ (mirrored[layer] & piece), extraction.dbu)
            exchanged = thick_parts(piece ^ (mirrored[other_layer] & piece), extraction.dbu)
            if kept and exchanged:
                centre = polygon.bbox().center()
                findings.append(f"crossing: {name} has a {layer} segment at ({extraction.um(centre.x):.3f}, "
                                f"{extraction.um(centre.y):.3f}) whose mirror on {twin} is partly {one} and "
                                f"partly {two}")
                break
    return findings


def crossing_findings(extraction, quad):
    findings = []
    nets = extraction.nets()
    clocks = [nets[c] for c in quad.clocks]
    flip = mirror_of(extraction, quad)
    for first, second in quad.pairs:
        a, b = (first, nets[first]), (second, nets[second])
        findings += total_findings(extraction, a, b, clocks) + mirror_findings(extraction, a, b, flip)
    return findings


# ------------------------------------------------------------------------------
# entry
# ------------------------------------------------------------------------------

def quad_findings(extraction, gates, quads, marked):
    findings = marked_findings(gates, quads) if marked else []
    for quad in quads:
        findings += switch_findings(quad) + crossing_findings(extraction, quad)
    return findings
