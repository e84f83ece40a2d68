# ==============================================================================
# grid.py    every drawn vertex on the manufacturing grid
# ==============================================================================

from ..tech import RULES


def grid_findings(extraction, most=5):
    # report a few vertices of each layer, then the count
    step = int(round(RULES["grid"] / extraction.dbu))
    layout, top = extraction.layout, extraction.top
    findings = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        off = []
        for shape in top.begin_shapes_rec(index).each():
            item = shape.shape()
            if item.is_text():
                continue
            polygon = item.polygon.transformed(shape.trans())
            off += [point for point in polygon.each_point_hull() if point.x % step or point.y % step]
            for hole in range(polygon.holes()):
                off += [point for point in polygon.each_point_hole(hole) if point.x % step or point.y % step]
        for point in off[:most]:
            findings.append(f"grid: a vertex on {info.layer}/{info.datatype} at ({extraction.um(point.x):.4f}, "
                            f"{extraction.um(point.y):.4f}) is off the {RULES['grid']:g} um grid")
        if len(off) > most:
            findings.append(f"grid: {len(off) - most} more vertices on {info.layer}/{info.datatype} are off the grid")
    return findings
