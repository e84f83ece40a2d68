# ==============================================================================
# test_quad.py    ChopperQuad generator, its check and the prim command
# ==============================================================================

import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

import quad_edits
from jalon.check import CheckError, check_gds
from jalon.check.extraction import Extraction, Gate, read_layout
from jalon.check.quad import find_quads, switch_findings
from jalon.cli import main
from jalon.prim import ChopperQuad
from jalon.tech import LAYERS, TechError

TABLE = tomllib.loads((Path(__file__).parent / "cases" / "quad_checks.toml").read_text())
CASES = TABLE["case"]


def example():
    return ChopperQuad("nfet_01v8", 1, 0.15, 1, half_dummies=True)


def marks(case):
    return [pytest.mark.xfail(reason=case["miss"], strict=True)] if "miss" in case else []


@pytest.mark.parametrize("case", [pytest.param(c, marks=marks(c), id=c["name"]) for c in CASES])
def test_case(case, tmp_path):
    quad = ChopperQuad(**TABLE["cells"][case.get("cell", "example")])
    path = tmp_path / "quad.gds"
    quad.gds(path)
    quad_edits.apply(quad, path, case)
    findings = check_gds(path)
    if case["finds"]:
        assert any(case["finds"] in f for f in findings), findings
    else:
        assert findings == []


# ------------------------------------------------------------------------------
# one switch drawn apart from the others
# ------------------------------------------------------------------------------

class OddSwitch(ChopperQuad):
    def __init__(self, odd, scale, **kwargs):
        super().__init__(**kwargs)
        self.odd, self.scale = odd, scale

    def finger_count(self, index):
        return int(self.fingers * self.scale) if index == self.odd else self.fingers


class PureMirror(ChopperQuad):
    def _layer(self, layer, net, exchanged):
        return layer


@pytest.mark.parametrize("odd, scale, fingers", [(0, 4, 1), (2, 4, 1), (1, 0.25, 4), (3, 0.25, 4)])
def test_one_switch_4x_is_found(odd, scale, fingers):
    quad = OddSwitch(odd, scale, dev="nfet_01v8", w=fingers, l=0.15, fingers=fingers)
    findings = quad.check()
    assert any(f.startswith("switch:") and "has fingers" in f for f in findings), findings


@pytest.mark.parametrize("odd, scale", [(0, 4.0), (3, 4.0), (1, 0.25), (2, 0.25)])
def test_one_switch_wide_fingers_is_found(odd, scale):
    gates = []
    switches = [("ph1", "in_p", "out_p"), ("ph2", "in_p", "out_n"), ("ph2", "in_n", "out_p"), ("ph1", "in_n", "out_n")]
    for index, (clock, left, right) in enumerate(switches):
        w = 1.0 * scale if index == odd else 1.0
        gates.append(Gate(index, 2.0 * index, 0.5, w, 0.15, clock, left, right, False, False, "x"))
    quads = find_quads(gates)
    assert len(quads) == 1
    findings = switch_findings(quads[0])
    assert any(f.startswith("switch:") and "has W" in f for f in findings), findings


def test_pure_mirror_shorts_the_crossing_nets():
    findings = PureMirror("nfet_01v8", 1, 0.15, 1, half_dummies=True).check()
    assert any(f.startswith("short: ports out_n, out_p") for f in findings), findings


# ------------------------------------------------------------------------------
# generator
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kwargs", [
    dict(dev="nfet_01v8", w=1, l=0.15),
    dict(dev="nfet_01v8_lvt", w=20, l=0.15, fingers=4, half_dummies=True),
    dict(dev="pfet_01v8_lvt", w=9, l=0.35, fingers=3, half_dummies=True),
])
def test_subcircuit_matches_drawing(kwargs, tmp_path):
    quad = ChopperQuad(**kwargs)
    quad.gds(tmp_path / "quad.gds")
    quad.spice(tmp_path / "quad.spice")
    text = (tmp_path / "quad.spice").read_text()
    assert ".subckt quad in_p in_n out_p out_n ph1 ph2 b" in text
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    layout, top = read_layout(tmp_path / "quad.gds")
    gates = Extraction(layout, top).gates()
    assert len(lines) == len(gates)
    for clock, ends in (("ph1", {"in_p", "out_p"}), ("ph1", {"in_n", "out_n"}),
                        ("ph2", {"in_p", "out_n"}), ("ph2", {"in_n", "out_p"})):
        drawn = [g for g in gates if g.net == clock and {g.left, g.right} == ends]
        written = [f for f in lines if f[2] == clock and {f[1], f[3]} == ends]
        assert len(drawn) == len(written) == quad.fingers
    assert quad.check() == []


@pytest.mark.parametrize("kwargs, words", [
    ({"dev": "nokit_fet"}, "unknown device"),
    ({"dev": "pfet_01v8"}, "chopper quad is drawn"),
    ({"w": -1}, "positive"),
    ({"w": 0.3}, "needs a finger"),
    ({"w": 1.001}, "grid"),
    ({"w": 20, "fingers": 2}, "at least 4 fingers"),
    ({"fingers": 0}, "at least 1"),
])
def test_bad_input(kwargs, words):
    with pytest.raises(TechError, match=words):
        ChopperQuad(**kwargs)


def test_prim_command(tmp_path, capsys):
    argv = ["prim", "quad", "--dev", "nfet_01v8", "--w", "1", "--l", "0.15", "--half-dummies", "-o", str(tmp_path)]
    assert main(argv) == 0
    assert "quad: check clean" in capsys.readouterr().out
    assert (tmp_path / "quad.gds").stat().st_size > 0


@pytest.mark.parametrize("argv", [["--dev", "nokit_fet"], ["--w", "-1"], ["--fingers", "two"], ["--w", "30"]])
def test_prim_command_rejects(argv, tmp_path, capsys):
    assert main(["prim", "quad", "-o", str(tmp_path), *argv]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("jalon: error:")


def test_truncated_quad_is_an_error(tmp_path):
    path = tmp_path / "quad.gds"
    example().gds(path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 3])
    with pytest.raises(CheckError):
        check_gds(path)
    assert main(["check", str(path)]) == 2


@pytest.mark.parametrize("l", [0.155, 0.435])
def test_odd_grid_step_length_is_refused(l, tmp_path, capsys):
    with pytest.raises(TechError, match="whole number of 0.01 um steps"):
        ChopperQuad("nfet_01v8", 4.2, l, 3)
    assert main(["prim", "quad", "--l", str(l), "-o", str(tmp_path)]) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


@pytest.mark.parametrize("finger", [0, 1, 2])
def test_one_finger_ten_nm_longer_is_found(finger, tmp_path):
    # the finger's poly widened by one grid step on each side
    quad = ChopperQuad("nfet_01v8", 2, 0.15, 2)
    path = tmp_path / "quad.gds"
    quad.gds(path)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    gates = [s for s in top.shapes(layout.layer(*LAYERS["poly"])).each()
             if s.box is not None and s.box.height() > s.box.width() and s.box.width() == 150]
    gates.sort(key=lambda s: s.box.left)
    box = gates[finger].box
    gates[finger].box = kdb.Box(box.left - 5, box.bottom, box.right + 5, box.top)
    layout.write(str(path))
    findings = check_gds(path)
    assert any(f.startswith("switch:") and "has L 0.160" in f for f in findings), findings
