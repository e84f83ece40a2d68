# ==============================================================================
# test_check_ring.py    guard ring rules of the layout check
# ==============================================================================

import klayout.db as kdb
import pytest

from jalon.check import CheckError, check_gds
from jalon.cli import main
from jalon.tech import LAYERS

RING_LAYERS = ("tap", "li", "met1")


# ------------------------------------------------------------------------------
# a small transistor inside a drawn ring, in database units
# ------------------------------------------------------------------------------

def drawn_ring(path, marker="guard ring ptap", inner=(-3000, -3000, 3000, 3000), width=410, device_top=500):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ringed")

    def box(name, *corners):
        top.shapes(layout.layer(*LAYERS[name])).insert(kdb.Box(*corners))

    box("diff", -1000, -500, 1000, device_top)
    box("poly", -75, -630, 75, device_top + 130)
    x0, y0, x1, y1 = inner
    outer = kdb.Region(kdb.Box(x0 - width, y0 - width, x1 + width, y1 + width)) - kdb.Region(kdb.Box(*inner))
    for name in RING_LAYERS:
        top.shapes(layout.layer(*LAYERS[name])).insert(outer)
    box("psdm", x0 - width - 125, y0 - width - 125, x1 + width + 125, y1 + width + 125)
    if marker:
        top.shapes(layout.layer(*LAYERS["marker"])).insert(kdb.Text(marker, 0, 0))
    layout.write(str(path))
    return path


def cut(path, x0, y0, x1, y1, layers=RING_LAYERS, keep=None):
    # clear a box on the ring layers, sparing the keep box inside it
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    window = kdb.Region(kdb.Box(x0, y0, x1, y1))
    if keep is not None:
        window -= kdb.Region(keep)
    for name in layers:
        shapes = top.shapes(layout.layer(*LAYERS[name]))
        region = kdb.Region(shapes) - window
        shapes.clear()
        shapes.insert(region)
    layout.write(str(path))


def ring_findings(path, **options):
    return [f for f in check_gds(path, **options) if f.startswith("ring")]


def add_li(path, *boxes):
    layout = kdb.Layout()
    layout.read(str(path))
    shapes = layout.top_cell().shapes(layout.layer(*LAYERS["li"]))
    for box in boxes:
        shapes.insert(kdb.Box(*box))
    layout.write(str(path))


def test_li_reaching_in_over_a_device_passes(tmp_path):
    # a tie from the ring onto the device's edge, as a resistor array's dummy ties are drawn
    path = drawn_ring(tmp_path / "ringed.gds")
    add_li(path, (-3000, 420, -900, 600))
    assert ring_findings(path) == []


def test_li_bridging_the_ring_passes(tmp_path):
    path = drawn_ring(tmp_path / "ringed.gds")
    add_li(path, (-3000, 1500, 3000, 1700))
    assert ring_findings(path) == []


def test_li_gap_beside_a_tie_fails(tmp_path):
    path = drawn_ring(tmp_path / "ringed.gds")
    add_li(path, (-3000, 1500, -2000, 1700))
    cut(path, -3410, 1300, -3000, 1305, layers=("li",))
    findings = ring_findings(path)
    assert findings and all(f.startswith("ring open: the ring's li") for f in findings), findings


def test_closed_ring_passes(tmp_path):
    assert ring_findings(drawn_ring(tmp_path / "ringed.gds")) == []


@pytest.mark.parametrize("side", ["left", "right"])
def test_gap_of_one_grid_step_fails_on_either_side(tmp_path, side):
    path = drawn_ring(tmp_path / "ringed.gds")
    x = -3410 if side == "left" else 3000
    cut(path, x, 1000, x + 410, 1005)
    findings = ring_findings(path)
    assert any(f.startswith("ring open:") for f in findings), findings


@pytest.mark.parametrize("layer", RING_LAYERS)
def test_gap_in_one_layer_fails(tmp_path, layer):
    path = drawn_ring(tmp_path / "ringed.gds")
    cut(path, 3000, 1000, 3410, 1005, layers=(layer,))
    findings = ring_findings(path)
    assert len(findings) == 1 and findings[0].startswith("ring open:"), findings


def test_device_five_nm_outside_the_hole_fails(tmp_path):
    path = drawn_ring(tmp_path / "ringed.gds", inner=(-3000, -3000, 3000, 3000), device_top=3005)
    findings = ring_findings(path)
    assert any(f.startswith("ring missing:") and "outside" in f for f in findings), findings


def test_device_at_the_hole_edge_passes(tmp_path):
    path = drawn_ring(tmp_path / "ringed.gds", inner=(-3000, -3000, 3000, 3000), device_top=3000)
    assert ring_findings(path) == []


def test_ring_of_the_other_kind_is_missing(tmp_path):
    path = drawn_ring(tmp_path / "ringed.gds", marker="guard ring ntap")
    findings = ring_findings(path)
    assert any(f.startswith("ring missing:") and "ntap" in f for f in findings), findings


def test_unringed_cell_passes_unless_asked(tmp_path):
    path = drawn_ring(tmp_path / "ringed.gds", marker=None)
    cut(path, -4000, -4000, 4000, 4000)
    assert ring_findings(path) == []
    findings = ring_findings(path, ring=("ringed",))
    assert any(f.startswith("ring missing:") for f in findings), findings
    assert main(["check", str(path), "--ring", "ringed"]) == 1


def test_ring_asked_by_name_is_judged(tmp_path):
    path = drawn_ring(tmp_path / "ringed.gds", marker=None)
    assert ring_findings(path, ring=("ringed",)) == []


@pytest.mark.parametrize("text", ["guard ring", "guard ring xtap", "guard ring ptap ntap"])
def test_garbled_ring_marker_is_an_error(tmp_path, text):
    with pytest.raises(CheckError, match="unreadable marker"):
        check_gds(drawn_ring(tmp_path / "ringed.gds", marker=text))


@pytest.mark.parametrize("content", [b"", b"GDS? no\n"])
def test_garbled_ring_gds_is_an_error(tmp_path, content):
    path = tmp_path / "pair_ring.gds"
    path.write_bytes(content)
    with pytest.raises(CheckError):
        check_gds(path, ring=("pair_ring",))
    assert main(["check", str(path), "--ring", "pair_ring"]) == 2


def test_missing_ring_gds_is_an_error(tmp_path):
    assert main(["check", str(tmp_path / "pair_ring.gds")]) == 2


# ------------------------------------------------------------------------------
# the generated pair_ring, edited
# ------------------------------------------------------------------------------

@pytest.fixture
def pair_ring(tmp_path):
    from jalon.prim import DiffPair, GuardRing
    path = tmp_path / "pair_ring.gds"
    GuardRing("ptap", DiffPair()).gds(path)
    return path


def ring_box(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    taps = kdb.Region(top.shapes(layout.layer(*LAYERS["tap"]))).merged()
    return max((p for p in taps.each() if p.holes() == 1), key=lambda p: p.bbox().area()).bbox()


def test_generated_ring_passes(pair_ring):
    assert check_gds(pair_ring) == []
    assert check_gds(pair_ring, ring=("pair_ring",)) == []


@pytest.mark.parametrize("side", ["left", "right"])
def test_generated_ring_with_a_five_nm_gap_fails_on_either_side(pair_ring, side):
    box = ring_box(pair_ring)
    x = box.left - 200 if side == "left" else box.right - 1000
    middle = box.center().y
    cut(pair_ring, x, middle, x + 1200, middle + 5)
    findings = check_gds(pair_ring)
    assert any(f.startswith("ring open:") for f in findings), findings


def test_generated_ring_without_marker_needs_asking(pair_ring):
    layout = kdb.Layout()
    layout.read(str(pair_ring))
    top = layout.top_cell()
    for shape in list(top.shapes(layout.layer(*LAYERS["marker"])).each()):
        if shape.is_text() and shape.text_string.startswith("guard ring"):
            shape.delete()
    layout.write(str(pair_ring))
    box = ring_box(pair_ring)
    cut(pair_ring, box.left - 200, box.bottom - 200, box.right + 200, box.top + 200, keep=box.enlarged(-410, -410))
    assert [f for f in check_gds(pair_ring) if f.startswith("ring")] == []
    findings = check_gds(pair_ring, ring=("pair_ring",))
    assert any(f.startswith("ring missing:") for f in findings), findings


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def test_ring_command_writes_the_ringed_pair(tmp_path, capsys):
    assert main(["prim", "pair", "-o", str(tmp_path)]) == 0
    assert main(["prim", "ring", "--kind", "ptap", "--around", str(tmp_path / "pair.gds"), "-o", str(tmp_path)]) == 0
    assert (tmp_path / "pair_ring.gds").exists()
    spice = (tmp_path / "pair_ring.spice").read_text()
    assert ".subckt pair_ring da db ga gb s b" in spice
    assert "pair_ring: check clean" in capsys.readouterr().out


def test_resistor_array_with_its_own_ring_passes_when_asked(tmp_path, capsys):
    # its dummy ties reach in from the ring over the dummy bodies
    assert main(["prim", "resarray", "-o", str(tmp_path)]) == 0
    capsys.readouterr()
    assert main(["check", str(tmp_path / "resarray.gds"), "--ring", "resarray"]) == 0
    assert "check clean" in capsys.readouterr().out


@pytest.mark.parametrize("argv", [
    ["--kind", "nokit"],
    ["--kind", "ptap", "--width", "0"],
    ["--kind", "ptap", "--spacing", "-1"],
])
def test_bad_ring_input_is_one_line_and_exit_two(tmp_path, capsys, argv):
    assert main(["prim", "pair", "-o", str(tmp_path)]) == 0
    capsys.readouterr()
    assert main(["prim", "ring", *argv, "--around", str(tmp_path / "pair.gds"), "-o", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("jalon: error: ") and error.count("\n") == 1, error
    assert not (tmp_path / "pair_ring.gds").exists()


def test_ring_around_a_missing_gds_is_exit_two(tmp_path, capsys):
    assert main(["prim", "ring", "--around", str(tmp_path / "pair.gds"), "-o", str(tmp_path)]) == 2
    assert capsys.readouterr().err.startswith("jalon: error: ")
