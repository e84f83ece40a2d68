# ==============================================================================
# passives.py    resistor and capacitor arrays
# ==============================================================================

from collections import defaultdict

from ..prim.ratio import has_common_centroid, least_offsets
from .measures import EPSILON, TOLERANCE, centre_of, centroid_findings, end_runs, most_common, reduced, size_findings


def ratio_findings(kind, counts, ratio):
    # counts: (group name, unit count) in port order
    if not ratio:
        return []
    asked = ":".join(map(str, ratio))
    if len(ratio) != len(counts):
        return [f"ratio: the marker asks {asked} and the array has {len(counts)} {kind} groups"]
    if reduced([count for _, count in counts]) != reduced(ratio):
        listing = ", ".join(f"{name} {count}" for name, count in counts)
        return [f"ratio: {kind} units ({listing}) are not in the marked ratio {asked}"]
    return []


def unit_size_findings(units, kind):
    return size_findings(units, lambda unit: f"{kind} unit", "the array's units")


# ------------------------------------------------------------------------------
# resistor arrays
# ------------------------------------------------------------------------------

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
        lead, trail = end_runs(row, lambda unit: unit.tied)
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


def resistor_centroid_findings(rows, groups):
    # Each group's centroid is held to the least offset that one row allows for that group. That is
    # its own parity bound wherever one order puts every group on it at once, else the row's least
    # largest offset.
    findings = []
    for number, row in enumerate(rows, start=1):
        active = [r for r in row if not r.tied]
        if len(active) < 2:
            continue
        centre = sum(r.position for r in active) / len(active)
        pitch = most_common([b.position - a.position for a, b in zip(row, row[1:])])
        here = [(ends, [r for r in units if r in active]) for ends, _, units in groups]
        here = [(ends, units) for ends, units in here if units]
        counts = [len(units) for _, units in here]
        if not has_common_centroid(counts):
            listing = ", ".join(f"{' to '.join(ends)} {len(units)}" for ends, units in here)
            findings.append(f"centroid: resistor row {number} ({listing}) has no common-centroid order in one row")
        for (ends, units), bound in zip(here, least_offsets(counts)):
            allowed = TOLERANCE + float(bound) * pitch
            offset = sum(r.position for r in units) / len(units) - centre
            if abs(offset) > allowed + EPSILON:
                findings.append(f"centroid: resistor group {' to '.join(ends)} in row {number} sits "
                                f"{offset * 1000:.1f} nm from the row's centre, where the counts allow "
                                f"{(allowed - TOLERANCE) * 1000:.1f} nm")
    return findings


def resistor_findings(resistors, markers):
    findings = unit_size_findings(resistors, "resistor")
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

    # unit counts and centroids
    findings += ratio_findings("resistor", [(" to ".join(ends), len(units)) for ends, _, units in groups],
                               markers.ratio)
    return findings + resistor_centroid_findings(rows, groups)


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


def dummy_ring_findings(capacitors, markers):
    tied = [unit for unit in capacitors if unit.tied]
    if markers.ring and not tied:
        return ["dummies: the marker asks for a dummy ring and no capacitor unit is tied off"]
    findings = []
    if not tied:
        return findings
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


def capacitor_findings(capacitors, markers):
    findings = unit_size_findings(capacitors, "capacitor")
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

    # unit counts and centroids
    findings += ratio_findings("capacitor", [(top, len(groups[(top, bottom)])) for top, bottom in keys],
                               markers.ratio)
    if markers.centroid:
        findings += centroid_findings([(key[0], centre_of(groups[key])) for key in keys], label="capacitor groups ")
    return findings + dummy_ring_findings(capacitors, markers)
