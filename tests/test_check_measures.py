# ==============================================================================
# test_check_measures.py    shared measures and the quad's open rules
# ==============================================================================

import klayout.db as kdb
import pytest

from jalon.check.extraction import Gate
from jalon.check.measures import beyond, centroid_findings, end_runs, most_common, reduced, thick_parts
from jalon.check.quad import find_quads, lost_port, marked_findings, switch_findings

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


@pytest.mark.parametrize("shift, found", [(0.005, False), (-0.005, False), (0.006, True), (-0.006, True)])
@pytest.mark.parametrize("moved", ["first", "second"])
def test_centroids_apart_in_y_only(shift, found, moved):
    centroids = [("a", (2.0, 1.0)), ("b", (2.0, 1.0 + shift))]
    if moved == "first":
        centroids.reverse()
    findings = centroid_findings(centroids)
    assert bool(findings) == found, findings
    if found:
        dy = -shift if moved == "first" else shift
        assert findings[0].endswith(f"differ by 0.0 nm in x and {dy * 1000:.1f} nm in y"), findings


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


SWITCHES = [("ph1", "in_p", "out_p"), ("ph2", "in_p", "out_n"), ("ph2", "in_n", "out_p"), ("ph1", "in_n", "out_n")]


def switch(clock, left, right, x, w=1.0, l=0.15):
    return Gate(0, x, 0.5, w, l, clock, left, right, False, False, "x")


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


def test_marked_quad_of_four_switches_passes():
    gates = [switch(clock, left, right, 2.0 * index) for index, (clock, left, right) in enumerate(SWITCHES)]
    assert marked_findings(gates, find_quads(gates)) == []


@pytest.mark.parametrize("extra", [("ph3", "in_p", "out_p"), ("ph3", "in_n", "out_n")], ids=["in_p", "in_n"])
def test_marked_quad_with_a_fifth_switch_is_a_finding(extra):
    # the fifth switch on a clock of its own leaves the quad itself whole
    gates = [switch(clock, left, right, 2.0 * index) for index, (clock, left, right) in enumerate(SWITCHES + [extra])]
    assert len(find_quads(gates)) == 1
    assert marked_findings(gates, find_quads(gates)) == [
        "quad: the cell carries the quad marker and holds 5 switches, not 4"]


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


# ------------------------------------------------------------------------------
# quad switches alike, at the limit
# ------------------------------------------------------------------------------

def quad_switches(odd, fingers=2, extra=0, w=1.0, l=0.15):
    # two fingers a switch, the odd switch with extra fingers and its own W and L
    gates = []
    for index, (clock, left, right) in enumerate(SWITCHES):
        count, size = (fingers + extra, (w, l)) if index == odd else (fingers, (1.0, 0.15))
        gates += [switch(clock, left, right, 4.0 * index + 0.5 * k, *size) for k in range(count)]
    quads = find_quads(gates)
    assert len(quads) == 1
    return switch_findings(quads[0])


@pytest.mark.parametrize("odd", [0, 3])
@pytest.mark.parametrize("label", ["W", "L"])
@pytest.mark.parametrize("delta, found", [(0.006, True), (-0.006, True), (0.005, False), (-0.005, False)])
def test_switch_size_at_the_limit(odd, label, delta, found):
    size = {"w": 1.0 + delta} if label == "W" else {"l": 0.15 + delta}
    findings = quad_switches(odd, **size)
    if found:
        assert any(f.startswith("switch:") and f"has {label}" in f for f in findings), findings
    else:
        assert findings == []


@pytest.mark.parametrize("odd", [0, 3])
@pytest.mark.parametrize("extra", [1, -1])
def test_switch_finger_count_off_by_one(odd, extra):
    findings = quad_switches(odd, extra=extra)
    assert any(f.startswith("switch:") and f"has fingers {2 + extra}, the other switches 2" in f
               for f in findings), findings


def test_switches_alike_pass():
    assert quad_switches(0) == []
