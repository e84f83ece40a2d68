# ==============================================================================
# test_caparray.py    CapArray unit assignment, input and subcircuit
# ==============================================================================

import pytest

from jalon.prim import CapArray
from jalon.prim.caparray import assign, centroids
from jalon.tech import TechError


# ------------------------------------------------------------------------------
# unit assignment
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("counts", [(4, 4), (2, 4), (4, 2), (1, 2), (2, 1), (2, 2, 4), (1, 4, 4), (4, 4, 4, 4)])
def test_assignment_is_common_centroid(counts):
    rows = assign(list(counts))
    letters = "".join(rows)
    assert len({len(row) for row in rows}) == 1
    assert [letters.count(letter) for letter in "ABCD"[:len(counts)]] == list(counts)
    assert len(set(centroids(rows).values())) == 1


def test_eight_units_fill_two_rows():
    rows = assign([4, 4])
    assert len(rows) == 2 and len(rows[0]) == 4
    assert centroids(rows)["A"] == centroids(rows)["B"] == (1.5, -0.5)


def test_odd_group_takes_the_centre():
    assert assign([1, 2]) == ["BAB"]
    assert assign([2, 1]) == ["ABA"]


@pytest.mark.parametrize("counts", [(3, 3), (1, 1), (1, 1, 1)])
def test_impossible_centroid_raises(counts):
    with pytest.raises(TechError, match="centre cell"):
        assign(list(counts))


def test_blocks_side_by_side():
    assert assign([4, 4], centroid=False) == ["AABB", "AABB"]
    assert assign([3, 3], centroid=False) == ["AAB", "ABB"]


# ------------------------------------------------------------------------------
# input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kwargs, words", [
    ({"dev": "nokit_cap"}, "unknown device"),
    ({"unit": (0, 10)}, "positive"),
    ({"unit": (10.003, 10)}, "grid"),
    ({"unit": "0.5x10"}, "capm.1"),
    ({"unit": "10by10"}, "read like"),
    ({"unit": "-5x5"}, "read like"),
    ({"count": 7}, "multiple"),
    ({"count": 0}, "multiple"),
    ({"count": 8, "ratio": "1:2"}, "multiple"),
    ({"count": 6}, "centre cell"),
    ({"ratio": "2"}, "ratio"),
    ({"ratio": "1:1:1:1:1", "count": 5}, "at most"),
])
def test_bad_input(kwargs, words):
    with pytest.raises(TechError, match=words):
        CapArray(**kwargs)


def test_unit_string_and_tuple_agree():
    assert CapArray(unit="5x5", count=6, ratio="1:2").subcircuit().text() == \
        CapArray(unit=(5, 5), count=6, ratio="1:2").subcircuit().text()


# ------------------------------------------------------------------------------
# subcircuit and layout
# ------------------------------------------------------------------------------

def test_subcircuit_lists_top_plate_first_and_dummies_shorted():
    text = CapArray(count=8, dummies=True, name="capring").subcircuit().text()
    lines = text.splitlines()
    assert ".subckt capring ta tb bot" in lines
    active = [line.split() for line in lines if line.startswith("XC")]
    dummies = [line.split() for line in lines if line.startswith("XD")]
    assert len(active) == 8 and len(dummies) == 16
    assert sorted(fields[1] for fields in active) == ["ta"] * 4 + ["tb"] * 4
    assert all(fields[2:] == ["bot", "sky130_fd_pr__cap_mim_m3_1", "W=10", "L=10"] for fields in active)
    assert all(fields[1:3] == ["bot", "bot"] for fields in dummies)
    assert "m=" not in text


@pytest.mark.parametrize("kwargs", [{}, {"dummies": True, "name": "capring"},
                                    {"unit": "5x5", "count": 6, "ratio": "1:2", "name": "cap12"}])
def test_layout_check_is_clean(kwargs):
    assert CapArray(**kwargs).check() == []


def test_narrow_unit_of_odd_grid_steps_keeps_its_plate_on_the_grid():
    # a plate widened about a centre half a step off the grid once lost a step and its via4
    assert CapArray(unit="1.325x1.95", count=8, centroid=False, dummies=False, ratio="3:1").check() == []
