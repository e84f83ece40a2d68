# ==============================================================================
# test_quad_capacitance.py    limits, reader and hand check of the quad capacitance study
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "design" / "chopamp" / "study"))

import quad_capacitance as study  # noqa: E402

FF = 1e-15


def netlist(tmp_path, text, name="q.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


GOOD = """* q, extracted by Magic
.subckt q in_p in_n out_p out_n ph1 ph2 b
X0 out_p ph1 in_p b sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 b out_p 2.0e-15
Cw1 b out_n 2.0e-15
Cw2 out_p ph1 1.0e-16
Cw3 out_n ph1 1.0e-16
Cw4 out_p ph2 5.0e-17
Cw5 out_n ph2 5.0e-17
Cw6 out_n out_p 1.0e-15
.ends q
"""


# ------------------------------------------------------------------------------
# the limits, just inside and just past, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("limit", [study.GROUND_LIMIT, study.CLOCK_LIMIT])
def test_just_inside_and_just_past_each_limit(limit):
    inside, past = 1.0 + limit, 1.0 + limit * 1.001
    for a, b in ((1.0, inside), (inside, 1.0)):
        assert study.within(a * FF, b * FF, limit)
    for a, b in ((1.0, past), (past, 1.0)):
        assert not study.within(a * FF, b * FF, limit)


def test_mismatch_is_taken_against_the_smaller_value_in_either_order():
    assert study.mismatch(2.0 * FF, 2.1 * FF) == pytest.approx(0.05, rel=1e-9, abs=0)
    assert study.mismatch(2.1 * FF, 2.0 * FF) == pytest.approx(0.05, rel=1e-9, abs=0)
    assert study.mismatch(3.0 * FF, 3.0 * FF) == 0.0


@pytest.mark.parametrize("a, b", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (float("nan"), 1.0), (float("inf"), 1.0)])
def test_mismatch_refuses_what_is_no_capacitance(a, b):
    with pytest.raises(study.StudyError):
        study.mismatch(a * FF, b * FF)


def judged(p, n):
    return {quantity: ok for quantity, *_, ok in study.judge({"out_p": p, "out_n": n})}


def test_judge_holds_ground_to_1_percent_and_clocks_to_5_percent():
    base = {"ground": 2.0 * FF, "ph1": 0.1 * FF, "ph2": 0.05 * FF}
    assert judged(base, dict(base)) == {"ground": True, "ph1": True, "ph2": True}
    # 1.5 % is past the ground limit but inside the clock limit
    assert judged(base, {"ground": 2.03 * FF, "ph1": 0.1015 * FF, "ph2": 0.05075 * FF}) == \
        {"ground": False, "ph1": True, "ph2": True}
    assert judged({"ground": 2.03 * FF, "ph1": 0.1015 * FF, "ph2": 0.05075 * FF}, base) == \
        {"ground": False, "ph1": True, "ph2": True}
    # 6 % on ph2 alone
    assert judged(base, dict(base, ph2=0.053 * FF)) == {"ground": True, "ph1": True, "ph2": False}
    assert judged(dict(base, ph2=0.053 * FF), base) == {"ground": True, "ph1": True, "ph2": False}


def test_report_says_when_a_quad_misses(tmp_path):
    options = dict(dev="nfet_01v8", w=1.0, l=0.15, fingers=1, half_dummies=True)
    rows = study.judge({"out_p": {"ground": 2.0 * FF, "ph1": 0.1 * FF, "ph2": 0.05 * FF},
                        "out_n": {"ground": 2.1 * FF, "ph1": 0.1 * FF, "ph2": 0.05 * FF}})
    assert not study.report(tmp_path, [], [("q", "test", options)], [rows])
    text = (tmp_path / "report.txt").read_text()
    assert "OUTSIDE" in text and "a quad misses a limit" in text
    assert (tmp_path / "figures.csv").read_text().count("\n") == 4


# ------------------------------------------------------------------------------
# reader of the extracted netlist
# ------------------------------------------------------------------------------

def test_reader_sums_each_pair_and_names_ground(tmp_path):
    text = GOOD.replace(".ends q", "Cw7 out_p b 0.5f\nCw8 out_p untied_substrate 0.25e-15\n.ends q")
    ports, caps = study.read_netlist(netlist(tmp_path, text), "q")
    assert ports == ["in_p", "in_n", "out_p", "out_n", "ph1", "ph2", "b"]
    figures = study.quad_figures(caps)
    assert figures["out_p"]["ground"] == pytest.approx(2.75e-15, rel=1e-9, abs=0)
    assert figures["out_n"]["ground"] == pytest.approx(2.0e-15, rel=1e-9, abs=0)
    assert figures["out_p"]["ph1"] == pytest.approx(1.0e-16, rel=1e-9, abs=0)
    assert figures["out_n"]["ph2"] == pytest.approx(5.0e-17, rel=1e-9, abs=0)


def test_a_missing_file_raises(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read"):
        study.read_netlist(tmp_path / "absent.spice", "q")


@pytest.mark.parametrize("text, words", [
    (GOOD.replace("Cw2 out_p ph1 1.0e-16", "Cw2 out_p ph1 1.0e-16x"), "garbled capacitor value"),
    (GOOD.replace("Cw2 out_p ph1 1.0e-16", "Cw2 out_p ph1"), "garbled capacitor line"),
    (GOOD.replace("Cw2 out_p ph1 1.0e-16", "Cw2 out_p ph1 nan"), "garbled capacitor value"),
    (GOOD.replace("Cw2 out_p ph1 1.0e-16", "Cw2 out_p ph1 -1.0e-16"), "of -1e-16 F"),
    (GOOD.replace(".ends q\n", ""), "cut short"),
    (GOOD.replace(".subckt q", ".subckt other"), "no subcircuit q"),
    (GOOD[: len(GOOD) // 2], "cut short"),
    ("", "no subcircuit q"),
    ("\x00\x01garbage\n", "no subcircuit q"),
])
def test_a_garbled_file_raises(tmp_path, text, words):
    with pytest.raises(study.StudyError, match=words):
        study.read_netlist(netlist(tmp_path, text), "q")


def test_a_binary_file_raises(tmp_path):
    path = tmp_path / "q.spice"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(study.StudyError, match="cannot read"):
        study.read_netlist(path, "q")


@pytest.mark.parametrize("drop, words", [
    (("Cw1 b out_n 2.0e-15", "Cw3 out_n ph1 1.0e-16", "Cw5 out_n ph2 5.0e-17", "Cw6 out_n out_p 1.0e-15"),
     "net out_n is not in the netlist"),
    (("Cw1 b out_n 2.0e-15",), "no capacitance between out_n and b"),
    (("Cw3 out_n ph1 1.0e-16",), "no capacitance between out_n and ph1"),
    (("Cw4 out_p ph2 5.0e-17", "Cw5 out_n ph2 5.0e-17"), "no capacitance between out_p and ph2"),
    (("Cw0 b out_p 2.0e-15", "Cw1 b out_n 2.0e-15"), "net b is not in the netlist"),
])
def test_a_missing_net_or_pair_raises_rather_than_reading_zero(tmp_path, drop, words):
    text = GOOD
    for line in drop:
        text = text.replace(line + "\n", "")
    _, caps = study.read_netlist(netlist(tmp_path, text), "q")
    with pytest.raises(study.StudyError, match=words):
        study.quad_figures(caps)


# ------------------------------------------------------------------------------
# recorded extractions of the example quad and of a lone wire
# ------------------------------------------------------------------------------

def recorded(name):
    _, caps = study.read_netlist(CASES / f"quad_capacitance_{name}.spice", "example")
    return study.quad_figures(caps)


def test_the_example_quad_before_the_mend_misses_and_after_it_holds():
    before = {quantity: ok for quantity, *_, ok in study.judge(recorded("before"))}
    after = {quantity: ok for quantity, *_, ok in study.judge(recorded("after"))}
    assert before == {"ground": False, "ph1": False, "ph2": True}
    assert after == {"ground": True, "ph1": True, "ph2": True}


def test_a_lone_met1_wire_matches_the_kits_area_and_fringe_constants():
    # 20 x 0.4 um of met1 over substrate: 8 um2 at 25.78 aF/um2 and 40.8 um at 40.57 aF/um
    hand = study.wire_capacitance("met1", 20.0, 0.4)
    assert hand == pytest.approx(1.8615e-15, rel=1e-4, abs=0)
    _, caps = study.read_netlist(CASES / "quad_capacitance_wire.spice", "wire")
    extracted = study.capacitance(caps, "a", {"b"})
    assert extracted == pytest.approx(hand, rel=0.02, abs=0)
    # a factor of 2 either way, or the area or the fringe term alone, would not pass
    for wrong in (hand / 2, hand * 2, 25.78e-18 * 8.0, 40.57e-18 * 40.8):
        assert extracted != pytest.approx(wrong, rel=0.02, abs=0)


# ------------------------------------------------------------------------------
# the quads drawn
# ------------------------------------------------------------------------------

def test_the_example_quad_is_read_from_the_makefile(tmp_path):
    assert study.makefile_quad() == dict(dev="nfet_01v8", w=1.0, l=0.15, fingers=1, half_dummies=True)
    path = netlist(tmp_path, "q:\n\t$(JALON) prim quad --dev nfet_01v8_lvt --w 8 --fingers 2 -o $(OUT)\n", "Makefile")
    assert study.makefile_quad(path) == dict(dev="nfet_01v8_lvt", w=8.0, l=0.15, fingers=2, half_dummies=False)
    with pytest.raises(study.StudyError, match="no `prim quad`"):
        study.makefile_quad(netlist(tmp_path, "all:\n\techo\n", "Empty"))
    with pytest.raises(study.StudyError, match="not a float"):
        study.makefile_quad(netlist(tmp_path, "q:\n\tjalon prim quad --w wide\n", "Bad"))


def test_the_block_quads_come_from_the_schematic_and_sizes():
    quads = {section: (users, options) for section, users, options in study.block_quads()}
    assert quads["ch_in"] == ("CH_in, CH_fb", dict(dev="nfet_01v8_lvt", w=20.0, l=0.15, fingers=4))
    assert quads["ch_out"] == ("CH_out", dict(dev="nfet_01v8_lvt", w=2.0, l=0.15, fingers=1))


def test_every_quad_is_drawn_once_with_the_probes_last():
    quads = study.project_quads()
    names = [cell for cell, _, _ in quads]
    assert names == ["example", "ch_in", "ch_in_hd", "ch_out", "ch_out_hd", "probe_20", "probe_5", "probe_042"]
    assert "the drawing of ch_in" in dict((c, r) for c, r, _ in quads)["probe_20"]
