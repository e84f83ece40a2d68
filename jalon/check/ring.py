# ==============================================================================
# ring.py    guard rings asked for by marker or by name
# ==============================================================================

import klayout.db as kdb

from .extraction import IMPLANTS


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
        if ring.holes() != 1:
            return findings

        # Only the metal over the ring's diffusion is judged, so that ties reaching in from
        # the ring, such as those of a resistor array's dummies, do not narrow its hole.
        for layer in ("li", "met1"):
            over = (extraction.regions[layer] & kdb.Region(ring)).merged()
            shape = surrounding(over, reach)
            if shape is None:
                findings.append(f"ring open: the ring's {layer} does not reach round the cell")
            else:
                findings += ring_shape_findings(extraction, layer, shape, devices)
        return findings
    asked = kind or "ptap or ntap"
    return [f"ring missing: the cell asks for a {asked} ring and no {asked} diffusion reaches round its devices"]
