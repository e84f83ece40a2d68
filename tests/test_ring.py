# ==============================================================================
# test_ring.py    GuardRing drawing, input checks and subcircuit
# ==============================================================================

import klayout.db as kdb
import pytest

from jalon.prim import CapArray, DiffPair, GuardRing
from jalon.tech import LAYERS, TechError

RING_LAYERS = ("tap", "li", "met1")


@pytest.fixture
def pair_files(tmp_path, example_pair):
    gds = example_pair.gds(tmp_path / "pair.gds")
    example_pair.spice(tmp_path / "pair.spice")
    return gds


def top_of(cell):
    canvas = cell.draw()
    return canvas.layout, canvas.cell


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def texts(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    return [shape.text_string for shape in top.shapes(index).each() if shape.is_text()]


def the_ring(layout, top, name):
    # the one merged polygon with a hole, and that hole as a region
    merged = region(layout, top, name)
    rings = [polygon for polygon in merged.each() if polygon.holes()]
    assert len(rings) == 1, f"{name}: {len(rings)} polygons with holes"
    ring = rings[0]
    return ring, kdb.Region(kdb.Polygon(list(ring.each_point_hole(0))))


# ------------------------------------------------------------------------------
# input checks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kwargs, words", [
    ({"kind": "nokit"}, "unknown ring kind"),
    ({"width": 0}, "width must be positive"),
    ({"width": -0.41}, "width must be positive"),
    ({"width": 0.412}, "grid"),
    ({"width": 0.3}, "at least 0.41"),
    ({"spacing": -1}, "spacing must be positive"),
    ({"spacing": 0}, "spacing must be positive"),
    ({"spacing": 0.6001}, "grid"),
    ({"spacing": 0.2}, "at least 0.505"),
    ({"net": "sub"}, "taps the substrate"),
    ({"kind": "ntap", "net": "b"}, "joins no net"),
])
def test_bad_input_raises(pair_files, kwargs, words):
    options = {"kind": "ptap", "around": pair_files, **kwargs}
    with pytest.raises(TechError, match=words):
        GuardRing(**options)


def test_missing_gds_raises(tmp_path):
    with pytest.raises(TechError, match="no such file"):
        GuardRing("ptap", tmp_path / "pair.gds")


def test_gds_without_spice_raises(pair_files):
    pair_files.with_suffix(".spice").unlink()
    with pytest.raises(TechError, match="cannot read the subcircuit"):
        GuardRing("ptap", pair_files)


def test_spice_without_the_cell_raises(pair_files):
    pair_files.with_suffix(".spice").write_text(".subckt other a b\n.ends\n")
    with pytest.raises(TechError, match="no .subckt pair"):
        GuardRing("ptap", pair_files)


@pytest.mark.parametrize("content", [b"", b"GDS? no\n", bytes(range(256)) * 4])
def test_garbled_gds_raises(tmp_path, content):
    path = tmp_path / "pair.gds"
    path.write_bytes(content)
    (tmp_path / "pair.spice").write_text(".subckt pair a\n.ends\n")
    with pytest.raises(TechError):
        GuardRing("ptap", path)


def test_truncated_gds_raises(pair_files):
    pair_files.write_bytes(pair_files.read_bytes()[:300])
    with pytest.raises(TechError, match="unreadable GDS"):
        GuardRing("ptap", pair_files)


def test_gds_with_no_cell_raises(tmp_path):
    path = tmp_path / "empty.gds"
    kdb.Layout().write(str(path))
    with pytest.raises(TechError, match="found none"):
        GuardRing("ptap", path)


def test_gds_with_two_top_cells_raises(tmp_path):
    layout = kdb.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*LAYERS["met1"])).insert(kdb.Box(0, 0, 500, 500))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(TechError, match="one top cell"):
        GuardRing("ptap", path)


def test_ptap_ring_cannot_take_a_port_off_the_substrate():
    with pytest.raises(TechError, match="nothing in caparray taps the substrate"):
        GuardRing("ptap", CapArray(), net="bot")


def test_around_something_else_raises():
    with pytest.raises(TechError, match="around takes"):
        GuardRing("ptap", 42)


# ------------------------------------------------------------------------------
# drawing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("layer", RING_LAYERS)
def test_ring_is_one_shape_with_one_hole(pair_files, kind, layer):
    layout, top = top_of(GuardRing(kind, pair_files))
    ring, hole = the_ring(layout, top, layer)
    assert ring.holes() == 1
    rest = region(layout, top, layer) - kdb.Region(ring)
    assert (rest - hole).is_empty()


def test_implant_and_well_are_closed(pair_files):
    layout, top = top_of(GuardRing("ptap", pair_files))
    assert the_ring(layout, top, "psdm")[0].holes() == 1
    layout, top = top_of(GuardRing("ntap", pair_files, name="pair_nring"))
    assert the_ring(layout, top, "nsdm")[0].holes() == 1
    assert the_ring(layout, top, "nwell")[0].holes() == 1


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_every_gate_lies_in_the_hole(pair_files, kind):
    layout, top = top_of(GuardRing(kind, pair_files))
    gates = region(layout, top, "poly") & region(layout, top, "diff")
    assert gates.count() == 20
    for layer in RING_LAYERS:
        _, hole = the_ring(layout, top, layer)
        assert (gates - hole).is_empty()


def test_ring_stands_at_the_spacing(pair_files):
    ring = GuardRing("ptap", pair_files)
    assert (ring.width, ring.spacing) == (0.41, 0.505)
    x0, y0, x1, y1 = ring.reference()
    layout, top = top_of(ring)
    _, hole = the_ring(layout, top, "tap")
    box = hole.bbox()
    assert box.left * layout.dbu == pytest.approx(x0 - 0.505)
    assert box.top * layout.dbu == pytest.approx(y1 + 0.505)

    wider = GuardRing("ptap", pair_files, width=0.6, spacing=1.0)
    layout, top = top_of(wider)
    ring, hole = the_ring(layout, top, "tap")
    assert hole.bbox().left * layout.dbu == pytest.approx(x0 - 1.0)
    assert (hole.bbox().left - ring.bbox().left) * layout.dbu == pytest.approx(0.6)


def test_every_ring_side_is_contacted(pair_files):
    layout, top = top_of(GuardRing("ptap", pair_files))
    ring, hole = the_ring(layout, top, "tap")
    sides = kdb.Region(ring)
    licons = region(layout, top, "licon") & sides
    mcons = region(layout, top, "mcon") & sides
    inner = hole.bbox()
    for cuts in (licons, mcons):
        boxes = [polygon.bbox() for polygon in cuts.each()]
        assert any(b.top <= inner.bottom for b in boxes) and any(b.bottom >= inner.top for b in boxes)
        assert any(b.right <= inner.left for b in boxes) and any(b.left >= inner.right for b in boxes)


def test_marker_and_port_are_in_the_top_cell(pair_files):
    layout, top = top_of(GuardRing("ptap", pair_files))
    assert top.name == "pair_ring" and top.child_cells() == 0
    assert texts(layout, top, "marker") == ["guard ring ptap"]
    assert texts(layout, top, "met1_label").count("b") == 2
    assert set(texts(layout, top, "met2_label")) == {"s", "da", "db", "ga", "gb"}

    layout, top = top_of(GuardRing("ntap", pair_files, name="pair_nring"))
    assert top.name == "pair_nring"
    assert texts(layout, top, "marker") == ["guard ring ntap"]
    assert "vdd" in texts(layout, top, "met1_label")


# ------------------------------------------------------------------------------
# views
# ------------------------------------------------------------------------------

def test_subcircuit_keeps_the_pairs_ports_and_lines(pair_files, example_pair):
    pair = example_pair.subcircuit()
    for around in (pair_files, example_pair):
        sub = GuardRing("ptap", around).subcircuit()
        assert sub.name == "pair_ring"
        assert sub.ports == pair.ports
        assert sub.lines == pair.lines


def test_new_ring_net_is_the_last_port(pair_files):
    sub = GuardRing("ntap", pair_files, name="pair_nring").subcircuit()
    assert sub.ports == ["da", "db", "ga", "gb", "s", "b", "vdd"]
    cap = GuardRing("ptap", CapArray(), name="cap_ring")
    assert cap.subcircuit().ports == ["ta", "tb", "bot", "b"]
    assert cap.spacing == 0.27


def test_spice_file_reads_back(pair_files, tmp_path):
    ring = GuardRing("ptap", pair_files)
    ring.gds(tmp_path / "pair_ring.gds")
    ring.spice(tmp_path / "pair_ring.spice")
    again = GuardRing("ptap", tmp_path / "pair_ring.gds", name="outer")
    assert again.subcircuit().ports == ring.subcircuit().ports
    assert again.subcircuit().lines == ring.subcircuit().lines


def test_devices_are_the_enclosed_ones(pair_files):
    pair = DiffPair("nfet_01v8", 4, 1, 8, "ABBA", 2)
    assert GuardRing("ptap", pair).devices() == pair.devices()
    assert GuardRing("ptap", pair_files).devices() == []
