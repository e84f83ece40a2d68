# ==============================================================================
# test_logic.py    logic generator: rows, channel, ports and bad input
# ==============================================================================

from pathlib import Path

import klayout.db as kdb
import pytest

from jalon.check import check_gds
from jalon.cli import main
from jalon.prim import LogicCell
from jalon.prim.logic import TRACK_GAP, LogicError
from jalon.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
CLOCK = ROOT / "design" / "chopamp" / "clock.spice"
PLACE = ROOT / "design" / "chopamp" / "clock.place"


def region(path, name):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged(), layout.dbu


def texts(path, name):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for shape in top.each_shape(layout.layer(*LAYERS[f"{name}_label"])):
        if shape.is_text():
            found[shape.text_string] = shape.text_dpos
    return found


# ------------------------------------------------------------------------------
# drawing
# ------------------------------------------------------------------------------

def test_two_inverters_share_their_rail_strips_and_check_clean(tmp_path):
    cell = LogicCell.from_netlist(CASES / "inverters.spice", "two_inverters")
    path = cell.gds(tmp_path / "two_inverters.gds")
    assert check_gds(path, cell="two_inverters") == []

    # one N and one P chain: each pair of devices shares its rail strip
    diff, _ = region(path, "diff")
    assert diff.count() == 2
    columns, _, _ = cell.place()
    assert [c.right["n"] for c in columns[:1]] == [c.left["n"] for c in columns[1:]] == ["vss"]
    assert [c.right["p"] for c in columns[:1]] == [c.left["p"] for c in columns[1:]] == ["vdd"]


def test_subcircuit_is_the_netlist(tmp_path):
    cell = LogicCell.from_netlist(CASES / "inverters.spice", "two_inverters")
    text = cell.subcircuit().text()
    assert ".subckt two_inverters vdd vss a y" in text
    for line in ("XM1 mid a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42",
                 "XM4 y mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84"):
        assert line in text


def test_ports_leave_on_met3_at_the_top_edge_and_rails_on_met1(tmp_path):
    cell = LogicCell.from_netlist(CASES / "inverters.spice", "two_inverters")
    path = cell.gds(tmp_path / "two_inverters.gds")
    top = cell.geometry["top"]
    on_met3 = texts(path, "met3")
    assert sorted(on_met3) == ["a", "y"]
    assert all(point.y > top - 0.4 for point in on_met3.values())
    assert sorted(texts(path, "met1")) == ["vdd", "vss"]


def test_stack_goes_ahead_of_its_driver_and_the_ramp_keeps_free_neighbours():
    cell = LogicCell.from_netlist(CASES / "ramp.spice", "ramp")
    assert [d.name for d in cell.ordered()] == ["XM3", "XM1", "XM2", "XM4", "XM5", "XM6"]
    columns, boundaries, _ = cell.place()
    assigned, spans, _ = cell.tracks(columns, boundaries)
    ramp = assigned["ramp"]
    low, high = min(spans["ramp"]), max(spans["ramp"])
    for net, track in assigned.items():
        if net != "ramp" and abs(track - ramp) <= 1:
            assert max(spans[net]) + TRACK_GAP <= low or high + TRACK_GAP <= min(spans[net]), net


def test_placement_file_orders_and_matches(tmp_path):
    cell = LogicCell.from_netlist(CASES / "inverters.spice", "two_inverters", order=CASES / "inverters.place")
    assert [d.name for d in cell.ordered()] == ["XM3", "XM4", "XM1", "XM2"]
    columns, boundaries, _ = cell.place()
    _, spans, _ = cell.tracks(columns, boundaries)
    assert max(spans["a"]) - min(spans["a"]) == pytest.approx(max(spans["mid"]) - min(spans["mid"]))
    path = cell.gds(tmp_path / "two_inverters.gds")
    assert check_gds(path, cell="two_inverters") == []


def test_match_runs_the_shorter_net_out_in_either_order(tmp_path):
    lengths = []
    for first, second in (("a", "mid"), ("mid", "a")):
        cell = LogicCell.from_netlist(CASES / "inverters.spice", "two_inverters")
        cell.matches = [(first, second)]
        columns, boundaries, _ = cell.place()
        _, spans, _ = cell.tracks(columns, boundaries)
        lengths.append({net: max(spans[net]) - min(spans[net]) for net in ("a", "mid")})
    assert lengths[0] == lengths[1]
    assert lengths[0]["a"] == pytest.approx(lengths[0]["mid"]) and lengths[0]["a"] > 0


def test_clock_path_draws_every_device_and_checks_clean(tmp_path):
    cell = LogicCell.from_netlist(CLOCK, "chopclk", order=PLACE)
    path = cell.gds(tmp_path / "chopclk.gds")
    assert check_gds(path, cell="chopclk") == []
    assert len(cell.devices()) == 139
    assert sorted(texts(path, "met3")) == ["clk", "ph1", "ph1d", "ph2", "ph2d", "phase"]


# ------------------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("subcircuit, says", [
    ("wrong_body",      "is not the vss rail"),
    ("wrong_model",     "is not a core nfet or pfet"),
    ("with_multiplier", "takes W and L alone"),
    ("off_grid",        "off the grid"),
    ("idle_port",       "port z reaches no device"),
    ("empty",           "no device to draw"),
    ("rail_gate",       "only a pfet's gate may sit on a rail"),
])
def test_bad_netlist_fails(subcircuit, says):
    with pytest.raises(LogicError, match=says):
        LogicCell.from_netlist(CASES / "inverters.spice", subcircuit).draw()


@pytest.mark.parametrize("order, says", [
    ("missing.place",         "leaves out XM4"),
    ("repeated.place",        "repeats XM4"),
    ("unknown.place",         "names no device XM9"),
    ("garbled_match.place",   "a match line names two nets"),
    ("trackless_match.place", "matched net nowhere has no track"),
    ("absent.place",          "cannot read the placement order"),
])
def test_bad_placement_file_fails(order, says):
    with pytest.raises(LogicError, match=says):
        LogicCell.from_netlist(CASES / "inverters.spice", "two_inverters", order=CASES / order).draw()


def test_command_exits_2_on_a_missing_netlist_or_cell(tmp_path, capsys):
    assert main(["prim", "logic", "--netlist", str(tmp_path / "none.spice"), "--cell", "x", "-o", str(tmp_path)]) == 2
    assert main(["prim", "logic", "--netlist", str(CASES / "inverters.spice"), "--cell", "missing_cell",
                 "-o", str(tmp_path)]) == 2
    assert "holds no .subckt missing_cell" in capsys.readouterr().err
