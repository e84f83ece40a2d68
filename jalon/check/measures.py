# ==============================================================================
# measures.py    tolerances and comparisons shared by every rule family
# ==============================================================================

import math
from collections import defaultdict

import klayout.db as kdb

TOLERANCE = 0.005     # um, one grid step
EPSILON   = 1e-6


def beyond(value, reference, tolerance=TOLERANCE):
    return abs(value - reference) > tolerance + EPSILON


def most_common(values):
    counts = defaultdict(int)
    for value in values:
        counts[round(value, 3)] += 1
    return max(counts, key=lambda v: (counts[v], -v))


def reduced(counts):
    divisor = 0
    for count in counts:
        divisor = math.gcd(divisor, count)
    return tuple(count // divisor for count in counts)


def end_runs(items, at_end):
    # items at the start and at the finish of a row for which at_end holds
    lead = 0
    while lead < len(items) and at_end(items[lead]):
        lead += 1
    trail = 0
    while trail < len(items) - lead and at_end(items[-1 - trail]):
        trail += 1
    return lead, trail


def centre_of(items):
    count = len(items)
    return sum(item.x for item in items) / count, sum(item.y for item in items) / count


def size_findings(units, name, others, attributes=(("w", "W"), ("l", "L")), prefix="size"):
    # each unit against the most common value of its set
    findings = []
    for attribute, label in attributes:
        reference = most_common([getattr(unit, attribute) for unit in units])
        for unit in units:
            value = getattr(unit, attribute)
            if beyond(value, reference):
                findings.append(f"{prefix}: {name(unit)} at ({unit.x:.3f}, {unit.y:.3f}) has {label} {value:.3f}, "
                                f"{others} {reference:.3f}")
    return findings


def centroid_findings(centroids, label="", where=""):
    # centroids: (name, (x, y)) of each group, every pair compared
    findings = []
    for i, (first, (ax, ay)) in enumerate(centroids):
        for second, (bx, by) in centroids[i + 1:]:
            dx, dy = bx - ax, by - ay
            if beyond(dx, 0) or beyond(dy, 0):
                findings.append(f"centroid: {label}{first} and {second}{where} differ by {dx * 1000:.1f} nm in x "
                                f"and {dy * 1000:.1f} nm in y")
    return findings


def thick_parts(region, dbu, tolerance=TOLERANCE):
    # A polygon scaled by two and shrunk by the tolerance survives only where it is wider
    # than the tolerance in every direction, so a sliver of exactly one grid step passes.
    steps = int(round(tolerance / dbu))
    return [polygon for polygon in region.merged().each()
            if not kdb.Region(polygon).transformed(kdb.ICplxTrans(2.0)).sized(-steps).is_empty()]
