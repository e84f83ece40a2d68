# ==============================================================================
# area.py    chopamp area from the generators' footprints
# ==============================================================================

from functools import lru_cache

from ..prim.caparray import CapArray
from ..prim.pair import DiffPair
from ..prim.quad import ChopperQuad
from ..prim.resarray import ResArray
from ..tech import TechError
from .space import SizingError, get_size


def footprint(primitive):
    box = primitive.draw().cell.dbbox()
    return box.width() * box.height()


@lru_cache(maxsize=None)
def row_line(device, w, l):
    # A transistor row grows by one finger pitch a finger, so two drawn pairs
    # give its fixed part and its area a finger.
    try:
        small = footprint(DiffPair(device, w, l, 4))
        large = footprint(DiffPair(device, w, l, 8))
    except TechError as error:
        raise SizingError(f"no row of {device} {w}/{l}: {error}") from None
    slope = (large - small) / 8
    return small - 8 * slope, slope


def row_area(device, w, l, fingers):
    fixed, slope = row_line(device, float(w), float(l))
    return fixed + slope * fingers


@lru_cache(maxsize=None)
def resistor_line(w, l):
    try:
        small = footprint(ResArray("res_high_po", 4, "1:1", w=w, l=l))
        large = footprint(ResArray("res_high_po", 8, "1:1", w=w, l=l))
    except TechError as error:
        raise SizingError(f"no resistor row of {w}/{l}: {error}") from None
    slope = (large - small) / 4
    return small - 4 * slope, slope


@lru_cache(maxsize=None)
def drawn(kind, *arguments):
    try:
        if kind == "divider":
            units, rf, w, l = arguments
            return footprint(ResArray("res_high_po", units, f"1:{rf}:{rf}:1", w=w, l=l))
        if kind == "miller":
            side, = arguments
            return footprint(CapArray("cap_mim_m3_1", (side, side), 8, centroid=True))
        if kind == "quad":
            device, w, l, fingers = arguments
            return footprint(ChopperQuad(device, w, l, fingers))
    except TechError as error:
        raise SizingError(f"the {kind} cannot be drawn: {error}") from None
    raise SizingError(f"no part {kind}")


def parts(sizes, models):
    size = lambda name: get_size(sizes, name)

    # servo NMOS of the template, and a half-tail source where the sizes give one
    nmos = sum(name in models for name in ("ms3", "ms4", "ms6", "ms7"))
    source = size("servo.source_fingers") if "source_fingers" in sizes.get("servo", {}) else 0

    rows = [
        # part                 device                 w                  l                  active fingers
        ("pair A",             models["ma1"],         size("pair_a.w"),  size("pair_a.l"),  2 * size("pair_a.fingers")),
        ("pair B",             models["mb1"],         size("pair_b.w"),  size("pair_b.l"),  2 * size("pair_b.fingers")),
        ("tail array",         models["mta"],         size("tail.w"),    size("tail.l"),
         size("tail.a_fingers") + size("tail.b_fingers") + size("tail.ref_fingers") + 2 * size("cmfb.tail_fingers")),
        ("folding sources",    models["mfp"],         size("fold.w"),    size("fold.l"),
         2 * size("fold.fingers") + size("cmfb.diode_fingers")),
        ("PMOS cascodes",      models["mcp"],         size("pcas.w"),    size("pcas.l"),    2 * size("pcas.fingers")),
        ("PMOS cascode bias",  models["mdq"],         size("pcas.ref_w"), size("pcas.ref_l"), 1),
        ("NMOS cascodes",      models["mnp"],         size("ncas.w"),    size("ncas.l"),    2 * size("ncas.fingers")),
        ("NMOS cascode bias",  models["mdc"],         size("ncas.ref_w"), size("ncas.ref_l"), 1),
        ("NMOS sinks",         models["mkp"],         size("sink.w"),    size("sink.l"),
         2 * size("sink.fingers") + size("sink.ref_fingers")),
        ("CMFB pairs",         models["mc1"],         size("cmfb.w"),    size("cmfb.l"),    4 * size("cmfb.fingers")),
        ("second stage N",     models["m2p"],         size("stage2.nw"), size("stage2.nl"),
         2 * size("stage2.nfingers") + size("stage2.ref_fingers") + 2 * size("servo.sink_fingers")),
        ("second stage P",     models["l2p"],         size("stage2.pw"), size("stage2.pl"),
         2 * size("stage2.pfingers") + size("servo.diode_fingers")),
        ("servo pair",         models["ms1"],         size("servo.w"),   size("servo.l"),   2 * size("servo.fingers")),
        ("servo NMOS mirrors", models["ms3"],         size("servo.nw"),  size("servo.nl"),  nmos * size("servo.nfingers")),
        ("bias NMOS",          models["mbk"],         size("bias.nw"),   size("bias.nl"),
         2 + size("bias.ratio") + size("startup.sense")),
        ("bias PMOS",          models["mp0"],         size("bias.pw"),   size("bias.pl"),
         4 + size("bias.tail_branch") + size("ncas.ref_branch") + size("servo.tail_fingers") + source),
        ("start-up PMOS",      models["mu1"],         size("startup.pw"), size("startup.pl"), 1),
        ("start-up NMOS",      models["mu3"],         size("startup.kw"), size("startup.kl"), 1),
    ]
    # the servo folded through two mirrors, which a study tried, adds its PMOS mirror
    if "ms9" in models:
        rows.append(("servo mirrors", models["ms9"], size("servo.pw"), size("servo.pl"), 2 * size("servo.pfingers")))
    return rows


def estimate(sizes, allowance, models):
    size = lambda name: get_size(sizes, name)
    total = 0.0
    for _, device, w, l, fingers in parts(sizes, models):
        total += row_area(device, w, l, fingers)
    fixed, slope = resistor_line(float(size("bias.r_w")), float(size("bias.r_l")))
    total += fixed + slope * size("bias.r_units")
    rf = size("divider.rf_units")
    total += drawn("divider", 2 + 2 * rf, rf, float(size("divider.w")), float(size("divider.l")))
    total += drawn("miller", round(size("miller.w") / 2, 3))
    total += drawn("quad", models["chout_s1"], float(size("ch_out.w")), float(size("ch_out.l")), size("ch_out.fingers"))
    total += 2 * allowance["isolated_quad_um2"] + allowance["clock_um2"] + allowance["routing_um2"]
    return total
