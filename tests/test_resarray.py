# ==============================================================================
# test_resarray.py    ResArray placement, input checks and subcircuit
# ==============================================================================

from fractions import Fraction

import pytest

from jalon.prim import ResArray
from jalon.prim.ratio import least_offset_order
from jalon.prim.resarray import centroids
from jalon.tech import LAYERS, TechError


def units_of(text):
    lines = [line.split() for line in text.splitlines()]
    head = next(fields for fields in lines if fields and fields[0] == ".subckt")
    devices = [fields for fields in lines if fields and fields[0].startswith("X")]
    return head[2:], devices


def chain(devices, start, stop):
    # walk from start to stop, each unit once
    left = list(devices)
    net, walked = start, 0
    while net != stop:
        step = next(fields for fields in left if net in fields[1:3])
        left.remove(step)
        net = step[2] if step[1] == net else step[1]
        walked += 1
    return walked, left


# ------------------------------------------------------------------------------
# placement
# ------------------------------------------------------------------------------

def test_one_to_ten_is_centred():
    order = ResArray().order
    assert "".join("ab"[g] for g in order) == "bbbbbabbbbb"
    assert centroids(order, 2) == [0.0, 0.0]


@pytest.mark.parametrize("counts", [[2, 6], [6, 2], [10, 1], [1, 10], [4, 2, 6], [3, 3, 3], [1, 3, 5]])
def test_unequal_groups_share_the_centre(counts):
    order, offset = least_offset_order(counts)
    assert [order.count(g) for g in range(len(counts))] == counts
    assert offset == 0
    assert all(abs(c) < 1e-9 for c in centroids(order, len(counts)))


@pytest.mark.parametrize("counts", [[1, 3], [3, 1], [1, 49], [1, 1], [3, 5], [5, 3], [1, 1, 98], [3, 3, 3, 3]])
def test_odd_groups_of_an_even_row_sit_on_their_parity_bound(counts):
    order, offset = least_offset_order(counts)
    offsets = centroids(order, len(counts))
    assert [order.count(g) for g in range(len(counts))] == counts
    assert offset == max(Fraction(1, 2 * n) for n in counts if n % 2)
    assert all(abs(abs(c) - (0.5 / n if n % 2 else 0.0)) < 1e-9 for c, n in zip(offsets, counts))


def test_nine_units_at_one_to_one_to_one_share_the_centre():
    order = ResArray(units=9, ratio="1:1:1", w=1.0, l=2.0).order
    assert all(abs(c) < 1e-9 for c in centroids(order, 3))


# ------------------------------------------------------------------------------
# input checks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kwargs, words", [
    ({"units": 12}, "multiples of 11"),
    ({"units": 0}, "units"),
    ({"w": 0}, "positive"),
    ({"w": -1.0}, "positive"),
    ({"l": 32.002}, "grid"),
    ({"dummies": -1}, "dummies"),
    ({"dummies": 0}, "the check asks for a dummy unit at each row end"),
    ({"dev": "nokit_res"}, "unknown device"),
    ({"connect": "serial"}, "connect"),
    ({"connect": "series:parallel:series"}, "connect"),
    ({"ratio": "1:x"}, "ratio"),
    ({"units": 3, "ratio": "1:1:1"}, "no common-centroid order in one row"),
    ({"units": 4, "ratio": "1:1:1:1"}, "no common-centroid order in one row"),
    ({"units": 5, "ratio": "1:1:3"}, "no common-centroid order in one row"),
])
def test_bad_input_raises(kwargs, words):
    with pytest.raises(TechError, match=words):
        ResArray(**kwargs)


# ------------------------------------------------------------------------------
# subcircuit and layout
# ------------------------------------------------------------------------------

def test_series_subcircuit_chains_each_group():
    ports, devices = units_of(ResArray().subcircuit().text())
    assert ports == ["pa", "na", "pb", "nb", "b"]
    active = [fields for fields in devices if fields[0].startswith("XR")]
    dummies = [fields for fields in devices if fields[0].startswith("XD")]
    assert len(active) == 11
    assert all(fields[3] == "b" and fields[5:] == ["W=2", "L=32"] for fields in devices)
    assert [fields[1:4] for fields in dummies] == [["b", "b", "b"]] * 2
    walked_a, rest = chain(active, "pa", "na")
    walked_b, rest = chain(rest, "pb", "nb")
    assert (walked_a, walked_b, rest) == (1, 10, [])


def test_parallel_units_share_their_ends():
    _, devices = units_of(ResArray(units=4, ratio="1:1", connect="parallel", l=8).subcircuit().text())
    ends = sorted(tuple(fields[1:3]) for fields in devices if fields[0].startswith("XR"))
    assert ends == [("pa", "na"), ("pa", "na"), ("pb", "nb"), ("pb", "nb")]


def test_layout_bodies_and_markers():
    array = ResArray(units=4, ratio="1:3", connect="series:parallel", l=8)
    layout = array.draw().layout
    top = layout.top_cell()
    bodies = [shape.box for shape in top.shapes(layout.layer(*LAYERS["poly_res"])).each()]
    assert len(bodies) == 6
    assert all((box.width(), box.height()) == (2000, 8000) for box in bodies)
    texts = {shape.text.string for shape in top.shapes(layout.layer(*LAYERS["marker"])).each()
             if shape.is_text()}
    assert texts == {"ratio 1:3", "connect series:parallel"}
    labels = set()
    for name in ("met1_label", "met2_label"):
        labels |= {shape.text.string for shape in top.shapes(layout.layer(*LAYERS[name])).each()}
    assert labels == {"pa", "na", "pb", "nb", "b"}
    assert top.shapes(layout.layer(*LAYERS["stdcell"])).is_empty()
