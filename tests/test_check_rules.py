# ==============================================================================
# test_check_rules.py    checker on kit cells, markers and empty layouts
# ==============================================================================

import os
import re
import shlex
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from jalon.check import CheckError, check_gds
from jalon.check.extraction import Extraction, Gate, read_layout
from jalon.check.nets import port_findings
from jalon.check.rows import dummy_findings, matched_findings
from jalon.cli import main
from jalon.prim import DiffPair
from jalon.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent


def kit_cells():
    # read in place from the kit and copied nowhere
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"


# ------------------------------------------------------------------------------
# layouts the project did not draw
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"])
def test_kit_logic_cell_has_no_dummies(cell):
    findings = check_gds(kit_cells(), cell=cell)
    assert any("no dummy gate at its left end" in f for f in findings), findings
    assert any("no dummy gate at its right end" in f for f in findings), findings


def test_kit_diode_is_nothing_to_judge():
    with pytest.raises(CheckError, match="nothing to judge"):
        check_gds(kit_cells(), cell="sky130_fd_sc_hd__diode_2")
    assert main(["check", str(kit_cells()), "--cell", "sky130_fd_sc_hd__diode_2"]) == 2


def kit_devices():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "gds" / "sky130_fd_pr.gds"


BIPOLARS = [f"sky130_fd_pr__rf_npn_05v5_W{size}" for size in
            ("1p00L1p00", "1p00L2p00", "1p00L4p00", "1p00L8p00", "2p00L2p00", "2p00L4p00", "2p00L8p00", "5p00L5p00")]
BIPOLARS += ["sky130_fd_pr__rf_pnp_05v5_W3p40L3p40", "sky130_fd_pr__rf_pnp_05v5_W0p68L0p68"]


@pytest.mark.parametrize("cell", BIPOLARS)
def test_kit_bipolar_with_only_a_closed_tap_is_nothing_to_judge(cell):
    # a closed tap that no marker and no --ring asks for runs no rule
    with pytest.raises(CheckError, match="nothing to judge"):
        check_gds(kit_devices(), cell=cell)
    assert main(["check", str(kit_devices()), "--cell", cell]) == 2


def test_kit_bipolar_asked_for_a_ring_is_judged():
    # the kit's pnp has a closed tap and li but no met1 over it
    cell = BIPOLARS[-2]
    findings = check_gds(kit_devices(), cell=cell, ring=(cell,))
    assert findings == ["ring open: the ring's met1 does not reach round the cell"], findings


def test_metal_only_is_nothing_to_judge(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wires")
    top.shapes(layout.layer(*LAYERS["met1"])).insert(kdb.Box(0, 0, 5000, 300))
    path = tmp_path / "wires.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="nothing to judge"):
        check_gds(path)


# ------------------------------------------------------------------------------
# markers
# ------------------------------------------------------------------------------

def with_markers(tmp_path, texts):
    cell = DiffPair("nfet_01v8", 2, 1, 2, "ABBA", 2, name="ratio21", ratio="2:1")
    path = tmp_path / "ratio21.gds"
    cell.gds(path)
    layout = kdb.Layout()
    layout.read(str(path))
    shapes = layout.top_cell().shapes(layout.layer(*LAYERS["marker"]))
    shapes.clear()
    for text in texts:
        shapes.insert(kdb.Text(text, 0, 0))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("texts, words", [
    (["ratio 2:x"], "unreadable marker"),
    (["ratio 2"], "unreadable marker"),
    (["ratio"], "unreadable marker"),
    (["ratio 2:0"], "zero part"),
    (["ratio 2:1", "ratio 2:1"], "more than one"),
    (["quad 4"], "unreadable marker"),
])
def test_garbled_marker_is_an_error(tmp_path, texts, words):
    path = with_markers(tmp_path, texts)
    with pytest.raises(CheckError, match=words):
        check_gds(path)
    assert main(["check", str(path)]) == 2


def test_foreign_text_is_not_a_marker(tmp_path):
    findings = check_gds(with_markers(tmp_path, ["nokit_cell_name"]))
    assert any(f.startswith("counts:") for f in findings), findings


def test_marker_ratio_is_reduced(tmp_path):
    assert check_gds(with_markers(tmp_path, ["ratio 4:2"])) == []


def test_no_marker_asks_for_equal_counts(tmp_path):
    findings = check_gds(with_markers(tmp_path, []))
    assert any(f.startswith("counts:") for f in findings), findings


# ------------------------------------------------------------------------------
# matched groups, both orders
# ------------------------------------------------------------------------------

def finger(net, drain, x, w=4.0):
    return Gate(0, x, 2.0, w, 1.0, net, "s", drain, False, False, "x")


@pytest.mark.parametrize("first, second", [(3, 2), (2, 3)])
def test_unequal_counts_either_order(first, second):
    gates = [finger("ga", "da", 10 + i) for i in range(first)]
    gates += [finger("gb", "db", 10 + i + 0.5) for i in range(second)]
    findings = matched_findings(gates)
    assert any(f.startswith("counts:") for f in findings), findings


@pytest.mark.parametrize("short", ["ga", "gb"])
def test_short_finger_either_group(short):
    gates = [finger("ga", "da", x, 3.994 if short == "ga" and x == 1 else 4.0) for x in (1, 4)]
    gates += [finger("gb", "db", x, 3.994 if short == "gb" and x == 2 else 4.0) for x in (2, 3)]
    findings = matched_findings(gates)
    assert [f for f in findings if f.startswith("size:")] == [
        f"size: finger of {short} at ({1 if short == 'ga' else 2}.000, 2.000) has W 3.994, matched fingers 4.000"]


def test_different_devices_are_not_matched():
    gates = [finger("ga", "da", 1), finger("ga", "da", 4)]
    gates += [Gate(0, 2.5, 2.0, 4.0, 1.0, "gb", "s", "db", False, False, "x", "p")]
    assert matched_findings(gates) == []


# ------------------------------------------------------------------------------
# nothing drawn on the standard-cell area layer
# ------------------------------------------------------------------------------

def make_prim_commands():
    commands = []
    for line in (ROOT / "Makefile").read_text().splitlines():
        match = re.match(r"\t\$\(JALON\) (prim .*) -o \$\(OUT\)$", line)
        if match:
            commands.append(shlex.split(match.group(1)))
    return commands


def test_make_draws_nothing_on_stdcell_layer(tmp_path):
    # the Makefile's $(OUT) names the output folder, here the test's own
    commands = make_prim_commands()
    assert len(commands) >= 3
    for command in commands:
        command = [part.replace("$(OUT)", str(tmp_path)) for part in command]
        assert main([*command, "-o", str(tmp_path)]) == 0
    written = sorted(tmp_path.glob("*.gds"))
    assert len(written) == len(commands)
    for path in written:
        layout = kdb.Layout()
        layout.read(str(path))
        for name in ("stdcell", "marker"):
            index = layout.find_layer(*LAYERS[name])
            if index is None:
                continue
            shapes = [item.shape() for item in layout.top_cell().begin_shapes_rec(index)]
            # a logic cell marks its chains with boxes beside its logic text
            logic = name == "marker" and any(s.is_text() and s.text_string == "logic" for s in shapes)
            for shape in shapes:
                assert shape.is_text() or (logic and shape.is_box()), f"{path.name}: a shape on {name} {LAYERS[name]}"


# ------------------------------------------------------------------------------
# port nets in pieces
# ------------------------------------------------------------------------------

def test_port_label_on_two_pieces_is_an_open(tmp_path):
    path = with_markers(tmp_path, ["ratio 2:1"])
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.shapes(layout.layer(*LAYERS["met2"])).insert(kdb.Box(-20000, 0, -19000, 300))
    top.shapes(layout.layer(*LAYERS["met2_label"])).insert(kdb.Text("da", -19500, 150))
    layout.write(str(path))
    findings = check_gds(path)
    assert "open: port net da falls into 2 pieces that each carry its label" in findings, findings


def body_island(path, tapped):
    # a second island labelled b, far from the pair: a ptap with its licon and li, or li alone
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def box(name, *corners):
        top.shapes(layout.layer(*LAYERS[name])).insert(kdb.Box(*corners))

    if tapped:
        box("tap", -20000, 0, -19000, 1000)
        box("psdm", -20125, -125, -18875, 1125)
        box("licon", -19585, 415, -19415, 585)
    box("li", -19800, 200, -19200, 800)
    top.shapes(layout.layer(*LAYERS["li_label"])).insert(kdb.Text("b", -19500, 500))
    layout.write(str(path))
    return path


def test_body_label_on_a_piece_off_the_substrate_is_an_open(tmp_path):
    path = body_island(with_markers(tmp_path, ["ratio 2:1"]), tapped=False)
    findings = check_gds(path)
    assert "open: port net b falls into 2 pieces that each carry its label" in findings, findings


def test_body_label_on_two_pieces_that_tap_the_substrate_passes(tmp_path):
    path = body_island(with_markers(tmp_path, ["ratio 2:1"]), tapped=True)
    assert check_gds(path) == []


class Pieces:
    # stands in for an extraction whose port b lies on one net a piece, in the given order
    def __init__(self, tapped):
        self.tapped = tapped

    def shorted_ports(self):
        return []

    def labelled_nets(self):
        return [(["b"], index) for index in range(len(self.tapped))]

    def taps_substrate(self, net):
        return self.tapped[net]


@pytest.mark.parametrize("tapped, split", [
    pytest.param((True, False), True, id="tap-off"),
    pytest.param((False, True), True, id="off-tap"),
    pytest.param((False, False), True, id="off-off"),
    pytest.param((True, True), False, id="tap-tap"),
    pytest.param((True,), False, id="tap"),
    pytest.param((False,), False, id="off"),
])
def test_two_pieces_pass_only_when_both_tap_the_substrate(tapped, split):
    findings = port_findings(Pieces(tapped))
    assert findings == ([f"open: port net b falls into {len(tapped)} pieces that each carry its label"]
                        if split else []), findings


# ------------------------------------------------------------------------------
# dummies at the 5 nm limit, on gates read from the example pair
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def pair_gates(tmp_path_factory):
    path = tmp_path_factory.mktemp("pair") / "pair.gds"
    DiffPair("nfet_01v8", 4, 1, 8, "ABBA", 2).gds(path)
    layout, top = read_layout(path)
    gates = sorted(Extraction(layout, top).gates(), key=lambda g: g.x)
    assert not gates[0].active and not gates[-1].active
    return gates


def with_end_dummy(gates, end, attribute, delta):
    # the outermost dummy at one end with one attribute changed by delta, in um
    target = gates[0] if end == "left" else gates[-1]
    return [replace(g, **{attribute: round(getattr(g, attribute) + delta, 4)}) if g is target else g for g in gates]


def test_example_pair_gates_are_clean(pair_gates):
    assert dummy_findings(pair_gates) == []


@pytest.mark.parametrize("attribute, label", [("w", "W"), ("l", "L")])
@pytest.mark.parametrize("end", ["left", "right"])
@pytest.mark.parametrize("delta, found", [(0.006, True), (-0.006, True), (0.005, False), (-0.005, False)])
def test_dummy_size_at_the_limit(pair_gates, attribute, label, end, delta, found):
    findings = dummy_findings(with_end_dummy(pair_gates, end, attribute, delta))
    if found:
        assert any(f.startswith("dummies: dummy row 1") and f"has {label}" in f for f in findings), findings
    else:
        assert findings == []


# An outward move of the outer dummy widens its gap to the inner dummy, an inward move narrows it.

@pytest.mark.parametrize("end", ["left", "right"])
@pytest.mark.parametrize("move, found", [(0.006, True), (-0.006, True), (0.005, False), (-0.005, False)])
def test_dummy_pitch_at_the_limit(pair_gates, end, move, found):
    findings = dummy_findings(with_end_dummy(pair_gates, end, "x", move))
    if found:
        assert any(f.startswith("dummies: row 1 has dummy pitch") for f in findings), findings
    else:
        assert findings == []


# ------------------------------------------------------------------------------
# labels and grid
# ------------------------------------------------------------------------------

def without_label(path, text):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    removed = 0
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text_string == text:
                shape.delete()
                removed += 1
    assert removed == 1
    layout.write(str(path))
    return path


@pytest.mark.parametrize("cell, label, words", [
    ("pair", "da", "open: the drain net"),
    ("pair", "ga", "open: the gate net"),
    ("pair", "s", "open: the source net"),
    ("pair", "b", "open: the tap at"),
    ("quad", "b", "open: the tap at"),
    ("resarray", "b", "open: the tap at"),
])
def test_removed_port_label_is_an_open(tmp_path, cell, label, words):
    from jalon.prim import ChopperQuad, ResArray
    make = {"pair": lambda: DiffPair(name="pair"), "quad": lambda: ChopperQuad(name="quad"),
            "resarray": lambda: ResArray(name="resarray")}[cell]
    path = tmp_path / f"{cell}.gds"
    make().gds(path)
    assert check_gds(path) == []
    findings = check_gds(without_label(path, label))
    assert any(f.startswith(words) for f in findings), findings


@pytest.mark.parametrize("offset, off", [(5, False), (3, True), (-1, True)])
def test_vertex_off_the_grid_is_a_finding(tmp_path, offset, off):
    path = with_markers(tmp_path, ["ratio 2:1"])
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.shapes(layout.layer(*LAYERS["met3"])).insert(kdb.Box(-20000, 0, -19000 + offset, 300))
    layout.write(str(path))
    findings = [f for f in check_gds(path) if f.startswith("grid:")]
    assert bool(findings) == off, findings
