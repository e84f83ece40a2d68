# ==============================================================================
# rows.py    transistor rows: dummies, matched groups and centroids
# ==============================================================================

from collections import defaultdict
from dataclasses import dataclass

from .measures import beyond, centre_of, centroid_findings, end_runs, most_common, reduced, size_findings


def rows_of(gates):
    rows = defaultdict(list)
    for gate in gates:
        rows[gate.row].append(gate)
    ordered = [sorted(rows[key], key=lambda g: g.position) for key in sorted(rows)]
    ordered.sort(key=lambda members: (round(members[0].y, 3), round(members[0].x, 3)))
    return ordered


def row_source(row):
    # the net beside the most gates, which in a pair row is the shared source
    counts = defaultdict(int)
    for gate in row:
        for net in {gate.left, gate.right}:
            counts[net] += 1
    return max(sorted(counts), key=lambda net: counts[net])


# ------------------------------------------------------------------------------
# dummies
# ------------------------------------------------------------------------------

def dummy_findings(gates, optional=frozenset()):
    # rows whose active fingers are all in optional need no dummies, but any they have must be right
    findings = []
    for number, row in enumerate(rows_of(gates), start=1):
        source = row_source(row)

        # a dummy ties its gate to the row's source, or shorts all three terminals together
        lead, trail = end_runs(row, lambda g: not g.active and (g.floats or g.net == source
                                                                 or g.left == g.right == g.net))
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

        # dummies alike the active fingers
        w = most_common([g.w for g in active])
        l = most_common([g.l for g in active])
        pitches = [b.position - a.position for a, b in zip(row, row[1:]) if a.active and b.active]
        pitch = most_common(pitches) if pitches else None
        dummies = row[:lead] + row[len(row) - trail:]
        for gate in dummies:
            where = f"row {number} at {gate.position:.3f}"
            if beyond(gate.w, w):
                findings.append(f"dummies: dummy {where} has W {gate.w:.3f}, active fingers {w:.3f}")
            if beyond(gate.l, l):
                findings.append(f"dummies: dummy {where} has L {gate.l:.3f}, active fingers {l:.3f}")
            if gate.floats:
                findings.append(f"dummies: dummy {where} is not tied off")
        if pitch is not None:
            for a, b in zip(row, row[1:]):
                if (a.active and b.active) or not (a in dummies or b in dummies):
                    continue
                gap = b.position - a.position
                if beyond(gap, pitch):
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


def matched_findings(gates, ratio=None):
    findings = []
    ratio_used = False
    for source, groups in matched_sets(gates):
        counts = [len(group.members) for group in groups]
        listing = ", ".join(f"{group.name} {len(group.members)}" for group in groups)

        # every net of the set on a port
        roles = [("source", source, "")] + [(role, getattr(group, role), f" of {group.name}")
                                           for group in groups for role in ("gate", "drain")]
        for role, net, owner in roles:
            if net.startswith("$"):
                findings.append(f"open: the {role} net {net}{owner} on source {source} carries no port label")

        # finger counts, in any order of the groups
        if ratio and len(ratio) == len(groups):
            ratio_used = True
            if sorted(reduced(counts)) != sorted(reduced(ratio)):
                findings.append(f"counts: fingers on source {source} ({listing}) are not in the marked "
                                f"ratio {':'.join(map(str, ratio))}")
        elif len(set(counts)) > 1:
            findings.append(f"counts: fingers on source {source} differ ({listing})")

        # every finger alike
        owner = {id(gate): group.name for group in groups for gate in group.members}
        fingers = [gate for group in groups for gate in group.members]
        findings += size_findings(fingers, lambda gate: f"finger of {owner[id(gate)]}", "matched fingers")

        # centroids
        findings += centroid_findings([(group.name, centre_of(group.members)) for group in groups],
                                      where=f" on source {source}")
    if ratio and not ratio_used:
        findings.append(f"ratio: the marker asks {':'.join(map(str, ratio))} but no source has "
                        f"{len(ratio)} matched groups")
    return findings
