# ==============================================================================
# test_ratio.py    least centroid offset of one row against enumeration
# ==============================================================================

from fractions import Fraction as F
from itertools import product

import pytest

from jalon.prim import ResArray
from jalon.prim.ratio import (centroid_offsets, group_bounds, has_common_centroid, least_offset, least_offset_order,
                              least_offsets, palindrome, parity_bound)
from jalon.tech import TechError


def enumerated_least(counts):
    # every distinct order, doubled coordinates 2 i - (N - 1)
    total = sum(counts)
    left, sums = list(counts), [0] * len(counts)
    best = [None]

    def place(i):
        if i == total:
            worst = max(F(abs(s), 2 * c) for s, c in zip(sums, counts))
            best[0] = worst if best[0] is None else min(best[0], worst)
            return
        for group in range(len(counts)):
            if left[group]:
                left[group] -= 1
                sums[group] += 2 * i - (total - 1)
                place(i + 1)
                sums[group] -= 2 * i - (total - 1)
                left[group] += 1

    place(0)
    return best[0]


def enumerated_on_own_bounds(counts):
    # True where some order puts every group on its own parity bound
    total = sum(counts)
    bounds = group_bounds(counts)
    left, sums = list(counts), [0] * len(counts)

    def place(i):
        if i == total:
            return all(F(abs(s), 2 * c) == bound for s, c, bound in zip(sums, counts, bounds))
        for group in range(len(counts)):
            if left[group]:
                left[group] -= 1
                sums[group] += 2 * i - (total - 1)
                found = place(i + 1)
                sums[group] -= 2 * i - (total - 1)
                left[group] += 1
                if found:
                    return True
        return False

    return place(0)


def count_vectors(total):
    return [counts for groups in range(1, 5) for counts in product(range(1, total + 1), repeat=groups)
            if sum(counts) == total]


def largest(order, groups):
    return max(abs(offset) for offset in centroid_offsets(order, groups))


# ------------------------------------------------------------------------------
# exact least offset
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("total", range(1, 10))
def test_least_offset_equals_enumeration(total):
    for counts in count_vectors(total):
        order, offset = least_offset_order(counts)
        assert sorted(order) == [g for g, count in enumerate(counts) for _ in range(count)], counts
        assert largest(order, len(counts)) == offset, counts
        assert offset == enumerated_least(counts), counts
        assert offset >= parity_bound(counts), counts


@pytest.mark.parametrize("counts, offset, bound, common", [
    ((1, 1, 1),    F(1),    F(0),    False),
    ((1, 1, 1, 1), F(3, 2), F(1, 2), False),
    ((1, 1, 3),    F(1),    F(0),    False),
    ((3, 1, 1),    F(1),    F(0),    False),
    ((3, 3, 3),    F(0),    F(0),    True),
    ((1, 1, 2),    F(1, 2), F(1, 2), True),
    ((3, 5),       F(1, 6), F(1, 6), True),
    ((5, 3),       F(1, 6), F(1, 6), True),
    ((1, 49),      F(1, 2), F(1, 2), True),
    ((49, 1),      F(1, 2), F(1, 2), True),
    ((1, 10),      F(0),    F(0),    True),
    ((10, 1),      F(0),    F(0),    True),
])
def test_named_counts(counts, offset, bound, common):
    assert least_offset(counts) == offset
    assert parity_bound(counts) == bound
    assert has_common_centroid(counts) is common


@pytest.mark.parametrize("counts, offsets", [((3, 5), (F(1, 6), F(1, 10))), ((5, 3), (F(1, 10), F(1, 6)))])
def test_unequal_groups_each_on_their_bound(counts, offsets):
    order, _ = least_offset_order(counts)
    assert tuple(abs(offset) for offset in centroid_offsets(order, 2)) == offsets


def test_probe_order_is_past_the_least_offset():
    order = [0, 1, 1, 1, 0, 0, 1, 1]
    assert centroid_offsets(order, 2) == [F(-1, 2), F(3, 10)]
    assert largest(order, 2) > least_offset((3, 5))
    assert largest(order[::-1], 2) > least_offset((3, 5))


# ------------------------------------------------------------------------------
# least offset of each group
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("total", range(1, 10))
def test_each_group_on_its_own_bound_where_one_order_allows_it(total):
    for counts in count_vectors(total):
        offsets = least_offsets(counts)
        if enumerated_on_own_bounds(counts):
            assert offsets == group_bounds(counts), counts
        else:
            assert offsets == [least_offset(counts)] * len(counts), counts


@pytest.mark.parametrize("counts, offsets", [
    ((1, 2, 3),  (F(1, 2), F(0), F(1, 6))),
    ((3, 2, 1),  (F(1, 6), F(0), F(1, 2))),
    ((3, 5),     (F(1, 6), F(1, 10))),
    ((5, 3),     (F(1, 10), F(1, 6))),
    ((1, 49),    (F(1, 2), F(1, 98))),
    ((1, 10),    (F(0), F(0))),
    ((1, 1, 2),  (F(1, 2), F(1, 2), F(0))),
    ((1, 1, 1),  (F(1), F(1), F(1))),
    ((1, 1, 3),  (F(1), F(1), F(1))),
])
def test_named_group_offsets(counts, offsets):
    assert tuple(least_offsets(counts)) == offsets


def test_three_groups_of_three_share_the_centre():
    order, offset = least_offset_order((3, 3, 3))
    assert offset == 0 and centroid_offsets(order, 3) == [0, 0, 0]


# ------------------------------------------------------------------------------
# old order kept
# ------------------------------------------------------------------------------

def test_example_order_unchanged():
    order, _ = least_offset_order((1, 10))
    assert "".join("ab"[g] for g in order) == "bbbbbabbbbb"
    assert ResArray().order == order


@pytest.mark.parametrize("groups", [2, 3, 4])
def test_palindrome_kept_with_two_odd_groups_at_most(groups):
    for counts in product(range(1, 8), repeat=groups):
        if sum(count % 2 for count in counts) <= 2:
            assert least_offset_order(counts)[0] == palindrome(counts), counts


# ------------------------------------------------------------------------------
# speed
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("counts, offset", [
    ((1, 49),       F(1, 2)),
    ((1, 1, 98),    F(1, 2)),
    ((1, 1, 1, 97), F(3, 2)),
    ((25, 25, 25, 25), F(1, 50)),
])
def test_rows_of_a_hundred_units(counts, offset):
    assert least_offset(counts) == offset


# ------------------------------------------------------------------------------
# refusal and garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("units, ratio, least, allowed", [
    (3, "1:1:1",   "1.00", "0.00"),
    (4, "1:1:1:1", "1.50", "0.50"),
    (5, "1:1:3",   "1.00", "0.00"),
])
def test_ratio_without_common_centroid_is_refused(units, ratio, least, allowed):
    with pytest.raises(TechError) as caught:
        ResArray(units=units, ratio=ratio)
    assert str(caught.value) == (f"ratio {ratio} with {units} units has no common-centroid order in one row: "
                                 f"the least centroid offset is {least} pitch where the unit counts allow {allowed}")


@pytest.mark.parametrize("units, ratio", [(9, "1:1:1"), (8, "1:1:1:1"), (15, "1:1:3"), (4, "1:1:2")])
def test_next_unit_count_is_drawn(units, ratio):
    assert ResArray(units=units, ratio=ratio, w=1.0, l=2.0).order


@pytest.mark.parametrize("units, ratio", [(3, "1:1:1"), (4, "1:1:1:1"), (5, "1:1:3")])
def test_command_refuses_in_one_line(tmp_path, capsys, units, ratio):
    from jalon.cli import main
    argv = ["prim", "resarray", "--units", str(units), "--ratio", ratio, "-o", str(tmp_path)]
    assert main(argv) == 2
    error = capsys.readouterr().err
    assert error.startswith("jalon: error: ") and error.count("\n") == 1, error
    assert "no common-centroid order in one row" in error
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("counts", [[], [0, 3], [3, 0], [-1, 2], [2, -1], [2.0, 3], [True, 2]])
def test_garbled_counts_raise(counts):
    for function in (least_offset_order, least_offset, least_offsets, group_bounds, parity_bound, has_common_centroid,
                     palindrome):
        with pytest.raises(TechError):
            function(counts)
