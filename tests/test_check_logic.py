# ==============================================================================
# test_check_logic.py    checker on marked logic chains
# ==============================================================================

import klayout.db as kdb
import pytest

import layout_edits
from jalon.check import CheckError, check_gds
from jalon.check.markers import parse_markers
from jalon.cli import main
from jalon.draw import Canvas, poly_contact

# Two inverters, a and b, share one NMOS chain and one PMOS chain. Each chain has the output
# y1 on its left strip, the supply in the middle and the output y2 on its right, in um.
NMOS    = (0.0, 0.0, 3.0, 0.65)
PMOS    = (0.0, 2.0, 3.0, 3.0)
INPUTS  = {"a": 0.9, "b": 2.1}
OUTPUTS = {"y1": 0.4, "y2": 2.6}
SUPPLY  = 1.5
CONTACT = 1.325
LENGTH  = 0.15


def dbu_box(corners):
    return kdb.Box(*(Canvas.to_dbu(value) for value in corners))


def strip_contact(canvas, x, y):
    canvas.square("licon", x, y, 0.17)
    canvas.square("li", x, y, 0.33)


def inverters(path, contacted=("a", "b"), short=False):
    canvas = Canvas("inverters")

    # chains and well
    for corners in (NMOS, PMOS):
        canvas.box("diff", *corners)
    canvas.box("nwell", -0.2, 1.8, 3.2, 3.2)

    # inputs
    for net, x in INPUTS.items():
        canvas.box("poly", x - LENGTH / 2, NMOS[1] - 0.13, x + LENGTH / 2, PMOS[3] + 0.13)
        if net in contacted:
            poly_contact(canvas, x, CONTACT)
            canvas.label("li_label", net, x, CONTACT)

    # outputs across both chains
    for net, x in OUTPUTS.items():
        strip_contact(canvas, x, 0.325)
        strip_contact(canvas, x, 2.5)
        canvas.box("li", x - 0.085, 0.16, x + 0.085, 2.665)
        canvas.label("li_label", net, x, CONTACT)

    # supplies
    for net, y in (("vss", 0.325), ("vdd", 2.5)):
        strip_contact(canvas, SUPPLY, y)
        canvas.label("li_label", net, SUPPLY, y)

    if short:
        canvas.box("li", OUTPUTS["y1"], 0.24, SUPPLY, 0.41)
    canvas.write(path)
    return path


def mark(path, texts=("logic",), boxes=(), outlines=()):
    layout, top = layout_edits.load(path)
    shapes = layout_edits.shapes_on(layout, top, "marker")
    for text in texts:
        shapes.insert(kdb.Text(text, 0, 0))
    for box in boxes:
        shapes.insert(box)
    for points in outlines:
        shapes.insert(kdb.Polygon([kdb.Point(*point) for point in points]))
    layout.write(str(path))
    return path


def marked_inverters(tmp_path, **drawing):
    path = inverters(tmp_path / "inverters.gds", **drawing)
    return mark(path, boxes=[dbu_box(NMOS), dbu_box(PMOS)])


def edges(box):
    return [box.left, box.bottom, box.right, box.top]


def prefixed(findings, *words):
    return [f for f in findings if f.startswith(words)]


# ------------------------------------------------------------------------------
# marked and unmarked chains
# ------------------------------------------------------------------------------

def test_marked_inverters_pass(tmp_path):
    assert check_gds(marked_inverters(tmp_path)) == []


def test_unmarked_inverters_need_dummies(tmp_path):
    findings = check_gds(inverters(tmp_path / "inverters.gds"))
    for end in ("left", "right"):
        assert [f for f in findings if f"no dummy gate at its {end} end" in f] == [
            f"dummies: row {row} has no dummy gate at its {end} end" for row in (1, 2)], findings
    assert len(prefixed(findings, "centroid:")) == 2, findings


def test_one_marked_chain_leaves_the_other_judged(tmp_path):
    path = mark(inverters(tmp_path / "inverters.gds"), boxes=[dbu_box(PMOS)])
    findings = check_gds(path)
    assert prefixed(findings, "dummies:") == ["dummies: row 1 has no dummy gate at its left end",
                                              "dummies: row 1 has no dummy gate at its right end"], findings
    centroids = prefixed(findings, "centroid:")
    assert len(centroids) == 1 and "on source vss" in centroids[0], findings


# A box a unit off the chain is also off the grid, which is a finding of its own.

@pytest.mark.parametrize("edge", range(4))
@pytest.mark.parametrize("shift, marks", [(1, True), (-1, True), (2, False), (-2, False)])
def test_box_edge_at_the_limit(tmp_path, edge, shift, marks):
    corners = edges(dbu_box(NMOS))
    corners[edge] += shift
    path = mark(inverters(tmp_path / "inverters.gds"), boxes=[kdb.Box(*corners), dbu_box(PMOS)])
    if marks:
        findings = check_gds(path)
        assert findings and prefixed(findings, "grid:") == findings, findings
    else:
        with pytest.raises(CheckError, match="is the bounding box of no diffusion"):
            check_gds(path)


def test_kit_outline_without_the_text_is_no_box(tmp_path):
    # a triangle, as the kit's arrows on its text layer
    path = mark(inverters(tmp_path / "inverters.gds"), texts=(), outlines=[[(-500, 0), (-400, 0), (-500, 100)]])
    findings = check_gds(path)
    assert len(prefixed(findings, "dummies:")) == 4, findings


# ------------------------------------------------------------------------------
# a matched pair inside a larger marked area
# ------------------------------------------------------------------------------

def framed_pair(tmp_path, pair, own_box=False):
    # a diffusion frame 1 um round the pair, marked as a logic chain, whose box holds the pair
    path = tmp_path / "pair.gds"
    pair.gds(path)
    layout, top = layout_edits.load(path)
    diff = layout_edits.shapes_on(layout, top, "diff")
    own = [polygon.bbox() for polygon in kdb.Region(diff).merged().each()]
    inner = top.bbox().enlarged(1000, 1000)
    outer = inner.enlarged(500, 500)
    diff.insert(kdb.Region(outer) - kdb.Region(inner))
    layout.write(str(path))
    return mark(path, boxes=[outer] + (own if own_box else []))


def test_pair_in_a_larger_box_passes(tmp_path, example_pair):
    assert check_gds(framed_pair(tmp_path, example_pair)) == []


@pytest.mark.parametrize("end, counts", [("left", (1, 2)), ("right", (2, 1))])
def test_pair_in_a_larger_box_is_still_a_pair(tmp_path, example_pair, end, counts):
    path = framed_pair(tmp_path, example_pair)
    layout_edits.apply(example_pair, path, {"edit": "drop_dummy", "end": end})
    assert check_gds(path) == [f"dummies: row 1 has {counts[0]} dummy gates at its left end and {counts[1]} "
                               f"at its right end"]


def test_pair_under_its_own_box_is_logic(tmp_path, example_pair):
    path = framed_pair(tmp_path, example_pair, own_box=True)
    layout_edits.apply(example_pair, path, {"edit": "drop_dummy", "end": "left"})
    assert check_gds(path) == []


# ------------------------------------------------------------------------------
# rules that hold in a logic cell
# ------------------------------------------------------------------------------

def test_floating_logic_gate(tmp_path):
    findings = check_gds(marked_inverters(tmp_path, contacted=("a",)))
    assert sorted(findings) == [f"floats: logic gate at (2.100, {y}) has no gate contact" for y in ("0.325", "2.500")]


def test_shorted_ports_in_a_logic_cell(tmp_path):
    assert check_gds(marked_inverters(tmp_path, short=True)) == ["short: ports vss, y1 are one net"]


# ------------------------------------------------------------------------------
# markers the check can't read
# ------------------------------------------------------------------------------

def test_logic_text_reads_as_a_flag():
    assert parse_markers(["logic"]).logic
    assert not parse_markers(["quad", "nokit_cell_name"]).logic


@pytest.mark.parametrize("texts, boxes, outlines, words", [
    pytest.param(("logic",), (), (), "but no box on the marker layer 83/44", id="text-alone"),
    pytest.param((), (NMOS, PMOS), (), "carries no 'logic' marker text", id="boxes-alone"),
    pytest.param(("logic",), (NMOS, (4.0, 0.0, 5.0, 1.0)), (), "bounding box of no diffusion", id="box-on-nothing"),
    pytest.param(("logic",), (NMOS, PMOS), ([(-500, 0), (-400, 0), (-500, 100)],), "that is not a box",
                 id="outline-with-text"),
    pytest.param(("logic 2",), (NMOS, PMOS), (), "unreadable marker", id="garbled-text"),
])
def test_unreadable_logic_marking_is_an_error(tmp_path, texts, boxes, outlines, words):
    path = mark(inverters(tmp_path / "inverters.gds"), texts=texts, boxes=[dbu_box(b) for b in boxes],
                outlines=outlines)
    with pytest.raises(CheckError, match=words):
        check_gds(path)
    assert main(["check", str(path)]) == 2
