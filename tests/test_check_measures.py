# ==============================================================================
# test_check_measures.py    shared measures and the quad's open rules
# ==============================================================================

import klayout.db as kdb
import pytest

from jalon.check.extraction import Gate
from jalon.check.measures import beyond, centroid_findings, end_runs, most_common, reduced, thick_parts
from jalon.check.quad import lost_port, marked_findings

DBU = 0.001


# ------------------------------------------------------------------------------
# tolerances
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("size, thick", [(4, False), (5, False), (6, True)])
@pytest.mark.parametrize("upright", [False, True])
def test_sliver_thicker_than_five_nm_is_a_difference(size, thick, upright):
    box = kdb.Box(0, 0, size, 400) if upright else kdb.Box(0, 0, 400, size)
    assert bool(thick_parts(kdb.Region(box), DBU)) == thick


def test_thin_l_shape_is_no_difference():
    # two slivers of one grid step meeting at a corner
    region = kdb.Region(kdb.Box(0, 0, 5, 400)) + kdb.Region(kdb.Box(0, 0, 400, 5))
    assert thick_parts(region, DBU) == []


@pytest.mark.parametrize("value, reference, out", [(1.005, 1.0, False), (1.006, 1.0, True), (1.0, 1.006, True)])
def test_beyond_the_tolerance(value, reference, out):
    assert beyond(value, reference) == out


def test_most_common_picks_the_majority_and_the_smaller_on_a_tie():
    assert most_common([2.0, 1.0, 2.0]) == 2.0
    assert most_common([1.0, 2.0]) == 1.0
    assert most_common([2.0, 1.0]) == 1.0


@pytest.mark.parametrize("flags, runs", [("xx..x", (2, 1)), ("x..xx", (1, 2)), ("xxxx", (4, 0)), ("....", (0, 0))])
def test_end_runs_count_either_end(flags, runs):
    assert end_runs(list(flags), lambda flag: flag == "x") == runs


def test_reduced_keeps_the_order():
    assert reduced([4, 2, 6]) == (2, 1, 3)
    assert reduced([2, 4]) == (1, 2)


@pytest.mark.parametrize("shift, found", [(0.005, False), (0.006, True), (-0.006, True)])
def test_centroids_just_past_the_tolerance(shift, found):
    findings = centroid_findings([("a", (0.0, 0.0)), ("b", (shift, 0.0))])
    assert bool(findings) == found


# ------------------------------------------------------------------------------
# quad opens
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("counts, piece, port", [
    ({"in_p": 4, "in_n": 4, "out_p": 2, "out_n": 4, "$7": 2}, "$7", "out_p"),
    ({"in_p": 4, "in_n": 4, "out_p": 4, "out_n": 2, "$7": 2}, "$7", "out_n"),
    ({"in_p": 4, "in_n": 3, "out_p": 3, "out_n": 4, "$7": 1}, "$7", None),
    ({"$7": 2}, "$7", None),
])
def test_lost_port_is_the_one_short_by_the_piece(counts, piece, port):
    assert lost_port(counts, piece) == port


def switch(clock, left, right, x):
    return Gate(0, x, 0.5, 1.0, 0.15, clock, left, right, False, False, "x")


def test_marked_switches_without_the_quad_pattern_are_a_finding():
    gates = [switch("ph1", "in_p", "out_p", 0), switch("ph1", "in_n", "out_n", 2),
             switch("ph1", "in_p", "out_n", 4), switch("ph1", "in_n", "out_p", 6)]
    findings = marked_findings(gates, [])
    assert findings and findings[0].startswith("quad: the four switches"), findings


@pytest.mark.parametrize("missing", [0, 3])
def test_marked_quad_short_of_a_switch_is_a_finding(missing):
    gates = [switch("ph1", "in_p", "out_p", 0), switch("ph2", "in_p", "out_n", 2),
             switch("ph2", "in_n", "out_p", 4), switch("ph1", "in_n", "out_n", 6)]
    del gates[missing]
    assert marked_findings(gates, []) == ["quad: the cell carries the quad marker and holds 3 switches, not 4"]


def test_unlabelled_gate_names_the_clock_it_lost():
    gates = [switch("ph1", "in_p", "out_p", 0), switch("ph2", "in_p", "out_n", 2),
             switch("$3", "in_n", "out_p", 4), switch("ph1", "in_n", "out_n", 6)]
    findings = marked_findings(gates, [])
    assert len(findings) == 1 and findings[0].startswith("open: port net ph2 falls into two pieces"), findings


# ------------------------------------------------------------------------------
# quad twins, met1 and met2 exchanged piece by piece
# ------------------------------------------------------------------------------

class Twins:
    # stands in for an extraction holding two nets, "a" and "b", on met1 and met2 only
    dbu = DBU

    def __init__(self, shapes):
        self.shapes = shapes

    def net_region(self, net, layer):
        return kdb.Region([kdb.Box(*box) for box in self.shapes.get((net, layer), [])])

    def um(self, value):
        return value * DBU


@pytest.mark.parametrize("b_shapes, found", [
    ({("b", "met1"): [(0, 0, 1000, 400)]}, False),
    ({("b", "met2"): [(0, 0, 1000, 400)]}, False),
    ({("b", "met1"): [(0, 0, 500, 400)], ("b", "met2"): [(500, 0, 1000, 400)]}, True),
    ({("b", "met2"): [(0, 0, 500, 400)], ("b", "met1"): [(500, 0, 1000, 400)]}, True),
])
def test_a_segment_whose_twin_changes_layer_part_way_is_found(b_shapes, found):
    from jalon.check.quad import mirror_findings
    twins = Twins({("a", "met1"): [(0, 0, 1000, 400)], **b_shapes})
    findings = mirror_findings(twins, ("a", "a"), ("b", "b"), kdb.Trans())
    assert any("partly met1 and partly met2" in f for f in findings) == found, findings
