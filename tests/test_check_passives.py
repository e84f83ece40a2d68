# ==============================================================================
# test_check_passives.py    resistor and capacitor array rules
# ==============================================================================

import klayout.db as kdb
import pytest

from jalon.check import CheckError, check_gds
from jalon.check.extraction import Capacitor, Extraction, Resistor, read_layout
from jalon.check.markers import Markers, parse_markers
from jalon.check.passives import capacitor_findings, resistor_findings
from jalon.prim import CapArray, ResArray
from jalon.cli import main
from jalon.tech import LAYERS

PITCH = 3.0


# ------------------------------------------------------------------------------
# resistor rows built from unit records
# ------------------------------------------------------------------------------

def resistor_row(groups, dummies=1, w=2.0, l=32.0):
    # groups: one letter per slot; each letter's units form a series chain pX .. nX
    units = []
    chains = {}
    for slot, letter in enumerate(["d"] * dummies + list(groups) + ["d"] * dummies):
        x = slot * PITCH
        if letter == "d":
            units.append(Resistor(x, 0.0, w, l, ("b", "b"), "y"))
            continue
        chains.setdefault(letter, []).append(x)
    for letter, xs in chains.items():
        nets = [f"p{letter}"] + [f"${letter}{i}" for i in range(1, len(xs))] + [f"n{letter}"]
        for i, x in enumerate(xs):
            units.append(Resistor(x, 0.0, w, l, (nets[i], nets[i + 1]), "y"))
    return sorted(units, key=lambda r: r.x)


def ratio_markers(text, connect="series"):
    return Markers(ratio=tuple(int(p) for p in text.split(":")), connect=(connect,))


def test_centred_ratio_row_is_clean():
    row = resistor_row("bbbbbabbbbb")
    assert resistor_findings(row, ratio_markers("1:10")) == []


@pytest.mark.parametrize("group", [0, 1])
def test_unit_longer_by_six_nm_fails_in_either_group(group):
    row = resistor_row("bbbbbabbbbb")
    target = next(r for r in row if r.ends[0] == ("pa" if group == 0 else "pb"))
    target.l += 0.006
    findings = resistor_findings(row, ratio_markers("1:10"))
    assert any(f.startswith("size:") and "L 32.006" in f for f in findings), findings


def test_unit_longer_by_five_nm_passes():
    row = resistor_row("bbbbbabbbbb")
    row[3].l += 0.005
    assert resistor_findings(row, ratio_markers("1:10")) == []


@pytest.mark.parametrize("end", ["first", "last"])
def test_missing_dummy_fails_at_either_end(end):
    row = resistor_row("bbbbbabbbbb")
    row.pop(0 if end == "first" else -1)
    findings = resistor_findings(row, ratio_markers("1:10"))
    assert f"dummies: resistor row 1 has no dummy unit at its {end} end" in findings, findings


def test_unequal_dummy_counts_fail():
    row = resistor_row("bbbbbabbbbb", dummies=2)
    row.pop(0)
    findings = resistor_findings(row, ratio_markers("1:10"))
    assert any("1 dummy units at its first end and 2" in f for f in findings), findings


@pytest.mark.parametrize("marker", ["1:9", "10:1", "1:10:1"])
def test_ratio_other_than_marked_fails(marker):
    findings = resistor_findings(resistor_row("bbbbbabbbbb"), ratio_markers(marker))
    assert any(f.startswith("ratio:") and marker in f for f in findings), findings


def test_parallel_group_against_series_marker_fails():
    row = [Resistor(0.0, 0, 2, 8, ("b", "b"), "y"), Resistor(3.0, 0, 2, 8, ("pa", "na"), "y"),
           Resistor(6.0, 0, 2, 8, ("pb", "nb"), "y"), Resistor(9.0, 0, 2, 8, ("pb", "nb"), "y"),
           Resistor(12.0, 0, 2, 8, ("pa", "na"), "y"), Resistor(15.0, 0, 2, 8, ("b", "b"), "y")]
    assert resistor_findings(row, Markers(ratio=(1, 1), connect=("parallel",))) == []
    findings = resistor_findings(row, Markers(ratio=(1, 1), connect=("series",)))
    assert any("is parallel, the marker asks series" in f for f in findings), findings


def test_open_chain_end_fails():
    row = resistor_row("bbbbbabbbbb")
    last = next(r for r in row if r.ends[1] == "nb")
    last.ends = (last.ends[0], "$open")
    findings = resistor_findings(row, ratio_markers("1:10"))
    assert any(f.startswith("open:") for f in findings), findings


@pytest.mark.parametrize("order", ["abbbbbbbbbb", "bbbbbbbbbba"])
def test_group_off_centre_fails_in_both_directions(order):
    findings = resistor_findings(resistor_row(order), ratio_markers("1:10"))
    assert any(f.startswith("centroid:") and "na to pa" in f for f in findings), findings


def test_two_odd_groups_may_sit_half_a_pitch_off():
    assert resistor_findings(resistor_row("bbbbabbbbb" + "b" * 39), ratio_markers("1:49")) != []
    centred = "b" * 24 + "a" + "b" * 25
    assert resistor_findings(resistor_row(centred), ratio_markers("1:49")) == []


# Cases of the least offset one row allows: the old palindrome of three odd groups, and the
# 3:5 order of the probes, in both orders of the groups.

@pytest.mark.parametrize("order, ratio", [
    ("bacbcacba", "1:1:1"),
    ("abbbaabb", "3:5"),
    ("baaabbaa", "5:3"),
])
def test_odd_groups_held_to_the_least_offset(order, ratio):
    findings = resistor_findings(resistor_row(order), ratio_markers(ratio))
    assert any(f.startswith("centroid:") and "where the counts allow" in f for f in findings), findings


@pytest.mark.parametrize("order, ratio", [
    ("bacacbcba", "1:1:1"),
    ("bababbab", "3:5"),
    ("ababaaba", "5:3"),
])
def test_odd_groups_at_the_least_offset_pass(order, ratio):
    assert resistor_findings(resistor_row(order), ratio_markers(ratio)) == []


@pytest.mark.parametrize("shift, clean", [(-0.004, True), (-0.006, False)])
def test_single_unit_just_past_half_a_pitch(shift, clean):
    # 1:49 allows half a pitch to the single unit, and the tolerance beyond it
    row = resistor_row("b" * 24 + "a" + "b" * 25)
    unit = next(r for r in row if r.ends == ("pa", "na"))
    unit.x += shift
    findings = resistor_findings(row, ratio_markers("1:49"))
    assert (findings == []) == clean, findings


@pytest.mark.parametrize("order, ratio", [("abc", "1:1:1"), ("abcd", "1:1:1:1"), ("abccc", "1:1:3")])
def test_counts_without_a_common_centroid_order_fail(order, ratio):
    findings = resistor_findings(resistor_row(order), ratio_markers(ratio))
    assert any("has no common-centroid order in one row" in f for f in findings), findings


def moved(row, group, dx):
    # every unit of one group's chain moved along the row
    chain = {f"p{group}", f"n{group}"} | {f"${group}{i}" for i in range(1, len(row))}
    for unit in row:
        if chain & set(unit.ends):
            unit.x = round(unit.x + dx, 4)
    return row


# Moving both units of one group of 1:1 moves the row's centre by half as much, so a move of
# 10 nm puts each group 5 nm from the centre and a move of 12 nm puts it 6 nm away.

@pytest.mark.parametrize("group", ["a", "b"])
@pytest.mark.parametrize("dx, clean", [(0.010, True), (-0.010, True), (0.012, False), (-0.012, False)])
def test_group_at_the_centroid_limit(group, dx, clean):
    findings = resistor_findings(moved(resistor_row("abba"), group, dx), ratio_markers("1:1"))
    assert (findings == []) == clean, findings
    if not clean:
        assert any(f.startswith("centroid:") and "6.0 nm from the row's centre" in f for f in findings), findings


# Two single units each sit half a pitch off the centre. Moving one outward by 10 nm puts both
# 5 nm past that, and 12 nm puts both 6 nm past. Two dummies at each end keep the row's most
# common gap at the drawn pitch, which the check takes as the pitch.

@pytest.mark.parametrize("order", ["ab", "ba"])
@pytest.mark.parametrize("move, clean", [(0.010, True), (0.012, False)])
def test_single_units_at_the_centroid_limit_past_half_a_pitch(order, move, clean):
    row = resistor_row(order, dummies=2)
    outward = -move if order.index("a") == 0 else move
    findings = resistor_findings(moved(row, "a", outward), ratio_markers("1:1"))
    assert (findings == []) == clean, findings


# ------------------------------------------------------------------------------
# each group held to its own least offset
# ------------------------------------------------------------------------------

def test_generated_order_of_one_two_three_is_clean(tmp_path):
    assert resistor_findings(resistor_row("bcaccb"), ratio_markers("1:2:3")) == []
    path = tmp_path / "resarray.gds"
    ResArray(units=6, ratio="1:2:3").gds(path)
    assert check_gds(path) == []


# One unit of c moved from the middle to either end leaves every group half a pitch off the
# centre. That is the least offset one row allows for a, but b can sit on the centre and c
# a sixth of a pitch from it.

@pytest.mark.parametrize("order, side", [("cbcacb", 1), ("bcacbc", -1)])
def test_group_past_its_own_least_offset_fails(order, side):
    findings = resistor_findings(resistor_row(order), ratio_markers("1:2:3"))
    assert findings == [
        f"centroid: resistor group nb to pb in row 1 sits {side * 1500:.1f} nm from the row's centre, where the "
        f"counts allow 0.0 nm",
        f"centroid: resistor group nc to pc in row 1 sits {-side * 1500:.1f} nm from the row's centre, where the "
        f"counts allow 500.0 nm",
    ], findings


# ------------------------------------------------------------------------------
# shorted units, connection and the connect marker
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["bdbbbbabbbbb", "bbbbbabbbbdb"])
def test_shorted_unit_between_active_units_fails(order):
    findings = resistor_findings(resistor_row(order), ratio_markers("1:10"))
    assert any(f.startswith("tied: resistor unit in row 1") for f in findings), findings


def resistor_group(ends, dummies=1):
    # one unit a pair of end nets, in a row of pitch PITCH between tied dummies
    slots = [("b", "b")] * dummies + list(ends) + [("b", "b")] * dummies
    return [Resistor(slot * PITCH, 0.0, 2.0, 8.0, pair, "y") for slot, pair in enumerate(slots)]


MIXED = {
    "parallel_then_series": [("pa", "$m"), ("pa", "$m"), ("$m", "na")],
    "series_then_parallel": [("pa", "$m"), ("$m", "na"), ("$m", "na")],
}


@pytest.mark.parametrize("connect", [None, ("series",), ("parallel",)], ids=["unmarked", "series", "parallel"])
@pytest.mark.parametrize("shape", sorted(MIXED))
def test_group_neither_series_nor_parallel_fails(shape, connect):
    findings = resistor_findings(resistor_group(MIXED[shape]), Markers(connect=connect))
    assert any(f.startswith("connect:") and "is neither one series chain nor one parallel set" in f
               for f in findings), findings


@pytest.mark.parametrize("ends, connect", [
    pytest.param([("pa", "$m"), ("$m", "$n"), ("$n", "na")], "series", id="series"),
    pytest.param([("pa", "na"), ("pa", "na"), ("pa", "na")], "parallel", id="parallel"),
])
def test_one_chain_or_one_parallel_set_passes(ends, connect):
    assert resistor_findings(resistor_group(ends), Markers(connect=(connect,))) == []


@pytest.mark.parametrize("order, words, groups", [
    pytest.param("bbbbbabbbbb", "series:series:series", 2, id="three_words_two_groups"),
    pytest.param("bacacbcba", "series:series", 3, id="two_words_three_groups"),
])
def test_connect_marker_naming_another_group_count_fails(order, words, groups):
    ratio = "1:10" if groups == 2 else "1:1:1"
    markers = Markers(ratio=tuple(int(p) for p in ratio.split(":")), connect=tuple(words.split(":")))
    findings = resistor_findings(resistor_row(order), markers)
    assert (f"connect: the marker names {len(markers.connect)} groups and the array has {groups}"
            in findings), findings


@pytest.mark.parametrize("order, words", [("bbbbbabbbbb", "series:series"), ("bacacbcba", "series:series:series")],
                         ids=["two_groups", "three_groups"])
def test_connect_marker_naming_every_group_passes(order, words):
    ratio = (1, 10) if len(words.split(":")) == 2 else (1, 1, 1)
    assert resistor_findings(resistor_row(order), Markers(ratio=ratio, connect=tuple(words.split(":")))) == []


# ------------------------------------------------------------------------------
# capacitor grids built from unit records
# ------------------------------------------------------------------------------

def capacitor_grid(rows, size=10.0, pitch=12.0):
    units = []
    for j, row in enumerate(rows):
        for i, letter in enumerate(row):
            top = "bot" if letter == "d" else f"t{letter}"
            units.append(Capacitor(i * pitch, j * pitch, size, size, top, "bot"))
    return units


CENTROID = Markers(ratio=(1, 1), centroid=True)
RING     = Markers(ratio=(1, 1), centroid=True, ring=True)


def test_common_centroid_grid_is_clean():
    assert capacitor_findings(capacitor_grid(["abba", "baab"]), CENTROID) == []


@pytest.mark.parametrize("group", ["ta", "tb"])
def test_group_moved_six_nm_fails_in_either_order(group):
    grid = capacitor_grid(["abba", "baab"])
    for unit in grid:
        if unit.top == group:
            unit.x += 0.006
    findings = capacitor_findings(grid, CENTROID)
    assert any(f.startswith("centroid:") for f in findings), findings


def test_group_moved_five_nm_passes():
    grid = capacitor_grid(["abba", "baab"])
    for unit in grid:
        if unit.top == "ta":
            unit.y += 0.005
    assert capacitor_findings(grid, CENTROID) == []


@pytest.mark.parametrize("index", [1, 6])
def test_capacitor_unit_larger_by_six_nm_fails(index):
    grid = capacitor_grid(["abba", "baab"])
    grid[index].w += 0.006
    findings = capacitor_findings(grid, CENTROID)
    assert any(f.startswith("size:") and "W 10.006" in f for f in findings), findings


def test_dummy_ring_complete_is_clean():
    assert capacitor_findings(capacitor_grid(["dddddd", "dabbad", "dbaabd", "dddddd"]), RING) == []


def test_dummy_ring_with_a_gap_fails():
    grid = [u for u in capacitor_grid(["dddddd", "dabbad", "dbaabd", "dddddd"]) if (u.x, u.y) != (0.0, 12.0)]
    findings = capacitor_findings(grid, RING)
    assert "dummies: the dummy ring has no unit at (0.000, 12.000)" in findings, findings


@pytest.mark.parametrize("rows, at", [
    pytest.param(["dddddd", "dabbad", "dbaabd", "ddaddd"], "(24.000, 36.000)", id="a_on_top_edge"),
    pytest.param(["dddddd", "babbad", "dbaabd", "dddddd"], "(0.000, 12.000)", id="b_on_left_edge"),
])
def test_active_unit_on_the_ring_fails(rows, at):
    findings = capacitor_findings(capacitor_grid(rows), Markers(ring=True))
    assert f"dummies: capacitor unit at {at} on the array's edge is not tied off" in findings, findings


@pytest.mark.parametrize("rows, at", [
    pytest.param(["dddddd", "dadbad", "dbaabd", "dddddd"], "(24.000, 12.000)", id="left_of_centre"),
    pytest.param(["dddddd", "dabbad", "dbadbd", "dddddd"], "(36.000, 24.000)", id="right_of_centre"),
])
def test_tied_unit_inside_the_ring_fails(rows, at):
    findings = capacitor_findings(capacitor_grid(rows), Markers(ring=True))
    assert f"tied: capacitor unit at {at} is shorted inside the array" in findings, findings


@pytest.mark.parametrize("group", ["ta", "tb"])
@pytest.mark.parametrize("dy, found", [(0.006, True), (-0.006, True), (0.005, False), (-0.005, False)])
def test_group_moved_in_y_only(group, dy, found):
    grid = capacitor_grid(["abba", "baab"])
    for unit in grid:
        if unit.top == group:
            unit.y += dy
    findings = capacitor_findings(grid, CENTROID)
    assert bool(findings) == found, findings
    if found:
        assert findings[0].startswith("centroid:") and "0.0 nm in x" in findings[0], findings


def test_dummy_ring_asked_but_absent_fails():
    findings = capacitor_findings(capacitor_grid(["abba", "baab"]), RING)
    assert any("no capacitor unit is tied off" in f for f in findings), findings


def test_ratio_of_capacitor_groups():
    grid = capacitor_grid(["abbba"])
    assert capacitor_findings(grid, Markers(ratio=(2, 3))) == []
    findings = capacitor_findings(grid, Markers(ratio=(3, 2)))
    assert any(f.startswith("ratio:") for f in findings), findings


# ------------------------------------------------------------------------------
# markers
# ------------------------------------------------------------------------------

def test_markers_read():
    markers = parse_markers(["ratio 1:10", "connect series:parallel", "centroid", "dummy ring", "resarray"])
    assert markers == Markers((1, 10), ("series", "parallel"), True, True)


@pytest.mark.parametrize("text", ["connect serial", "connect", "ratio 1:x", "dummy rings", "centroid a"])
def test_garbled_marker_is_an_error(text):
    with pytest.raises(CheckError, match="unreadable marker"):
        parse_markers([text])


# ------------------------------------------------------------------------------
# generated capacitor arrays, edited
# ------------------------------------------------------------------------------

def capm_shapes(layout, cell):
    return list(cell.shapes(layout.layer(*LAYERS["capm"])).each())


def units_of(path):
    layout, top = read_layout(path)
    return Extraction(layout, top).capacitors()


def edit_capm(path, pick, move=(0, 0), grow=0):
    # move or widen the capm of every unit that pick() selects, by whole database units
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    chosen = [(u.x, u.y) for u in units_of(path) if pick(u)]
    assert chosen
    for shape in capm_shapes(layout, top):
        centre = shape.box.center()
        if any(abs(centre.x * layout.dbu - x) < 1e-3 and abs(centre.y * layout.dbu - y) < 1e-3 for x, y in chosen):
            box = shape.box.moved(*move)
            shape.box = kdb.Box(box.left, box.bottom, box.right + grow, box.top)
    layout.write(str(path))


@pytest.fixture
def caparray(tmp_path):
    path = tmp_path / "caparray.gds"
    CapArray().gds(path)
    return path


@pytest.fixture
def capring(tmp_path):
    path = tmp_path / "capring.gds"
    CapArray(dummies=True, name="capring").gds(path)
    return path


def test_generated_capacitor_arrays_are_clean(caparray, capring):
    assert check_gds(caparray) == []
    assert check_gds(capring) == []


@pytest.mark.parametrize("group", ["ta", "tb"])
def test_generated_group_six_nm_off_centre_fails(caparray, group):
    edit_capm(caparray, lambda u: u.top == group, move=(6, 0))
    findings = check_gds(caparray)
    assert any(f.startswith("centroid:") and "6.0 nm in x" in f for f in findings), findings


@pytest.mark.parametrize("group", ["ta", "tb"])
@pytest.mark.parametrize("dy", [6, -6])
def test_generated_group_six_nm_off_centre_in_y_fails(caparray, group, dy):
    edit_capm(caparray, lambda u: u.top == group, move=(0, dy))
    findings = check_gds(caparray)
    expected = dy if group == "tb" else -dy
    assert any(f.startswith("centroid:") and f"0.0 nm in x and {expected:.1f} nm in y" in f for f in findings), findings


def test_generated_group_five_nm_off_centre_passes(caparray):
    edit_capm(caparray, lambda u: u.top == "ta", move=(0, 5))
    assert check_gds(caparray) == []


@pytest.mark.parametrize("group, dy", [("ta", -5), ("tb", 5), ("tb", -5)])
def test_generated_group_five_nm_off_centre_in_y_passes(caparray, group, dy):
    edit_capm(caparray, lambda u: u.top == group, move=(0, dy))
    assert check_gds(caparray) == []


@pytest.mark.parametrize("group", ["ta", "tb"])
def test_generated_unit_six_nm_wider_fails(caparray, group):
    first = next(u for u in units_of(caparray) if u.top == group)
    edit_capm(caparray, lambda u: (u.x, u.y) == (first.x, first.y), grow=6)
    findings = check_gds(caparray)
    assert any(f.startswith("size:") and "W 10.006" in f for f in findings), findings


def test_generated_ring_missing_a_dummy_fails(capring):
    layout = kdb.Layout()
    layout.read(str(capring))
    top = layout.top_cell()
    corner = min(capm_shapes(layout, top), key=lambda s: (s.box.left, s.box.bottom))
    corner.delete()
    layout.write(str(capring))
    findings = check_gds(capring)
    assert any(f.startswith("dummies: the dummy ring has no unit") for f in findings), findings


@pytest.mark.parametrize("name", ["caparray", "resarray"])
@pytest.mark.parametrize("content", [b"", b"not a layout at all\n", b"\x00\x06\x00\x02\x00"])
def test_garbled_array_gds_is_an_error(tmp_path, name, content):
    path = tmp_path / f"{name}.gds"
    path.write_bytes(content)
    with pytest.raises(CheckError):
        check_gds(path)


def test_missing_gds_is_an_error(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check_gds(tmp_path / "resarray.gds")


# ------------------------------------------------------------------------------
# generated resistor arrays, edited
# ------------------------------------------------------------------------------

@pytest.fixture
def resarray(tmp_path):
    path = tmp_path / "resarray.gds"
    ResArray().gds(path)
    return path


def resistor_units(path):
    layout, top = read_layout(path)
    return Extraction(layout, top).resistors()


def column_shapes(layout, top, name, x):
    # shapes of one layer whose box is centred on a unit's x
    return [s for s in top.shapes(layout.layer(*LAYERS[name])).each()
            if abs(s.box.center().x * layout.dbu - x) < 1e-3]


def test_generated_resistor_array_is_clean(resarray):
    assert check_gds(resarray) == []


@pytest.mark.parametrize("group", ["pa", "pb"])
def test_generated_unit_six_nm_longer_fails_in_either_group(resarray, group):
    target = next(u for u in resistor_units(resarray) if group in u.ends)
    layout = kdb.Layout()
    layout.read(str(resarray))
    top = layout.top_cell()
    for shape in column_shapes(layout, top, "poly_res", target.x):
        box = shape.box
        shape.box = kdb.Box(box.left, box.bottom, box.right, box.top + 6)
    layout.write(str(resarray))
    findings = check_gds(resarray)
    assert any(f.startswith("size:") and "L 32.006" in f for f in findings), findings


@pytest.mark.parametrize("end", ["first", "last"])
def test_generated_array_with_a_dummy_missing_fails(resarray, end):
    units = sorted(resistor_units(resarray), key=lambda u: u.x)
    dummy = units[0] if end == "first" else units[-1]
    assert dummy.tied
    layout = kdb.Layout()
    layout.read(str(resarray))
    top = layout.top_cell()
    for name in ("poly", "poly_res"):
        for shape in column_shapes(layout, top, name, dummy.x):
            shape.delete()
    layout.write(str(resarray))
    findings = check_gds(resarray)
    assert f"dummies: resistor row 1 has no dummy unit at its {end} end" in findings, findings


def test_generated_ratio_other_than_marked_fails(tmp_path):
    path = tmp_path / "resarray.gds"
    ResArray(units=11, ratio="1:10").gds(path)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    for shape in top.shapes(layout.layer(*LAYERS["marker"])).each():
        if shape.is_text() and shape.text_string == "ratio 1:10":
            shape.text = kdb.Text("ratio 1:9", shape.text.trans)
    layout.write(str(path))
    findings = check_gds(path)
    assert any(f.startswith("ratio:") and "1:9" in f for f in findings), findings


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("argv", [
    ["prim", "resarray", "--units", "12", "--ratio", "1:10"],
    ["prim", "resarray", "--w", "0"],
    ["prim", "resarray", "--l", "-32"],
    ["prim", "resarray", "--dev", "nokit_res"],
    ["prim", "resarray", "--dummies", "0"],
    ["prim", "resarray", "--units", "3", "--ratio", "1:1:1"],
    ["prim", "caparray", "--count", "7"],
    ["prim", "caparray", "--unit", "0x10"],
    ["prim", "caparray", "--unit", "ten"],
    ["prim", "caparray", "--dev", "nokit_cap"],
])
def test_bad_passive_input_is_one_line_and_exit_two(tmp_path, capsys, argv):
    assert main(argv + ["-o", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("jalon: error: ") and error.count("\n") == 1, error
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("argv, cell", [
    (["prim", "resarray", "--dev", "res_high_po", "--units", "11", "--ratio", "1:10"], "resarray"),
    (["prim", "caparray", "--dev", "cap_mim_m3_1", "--unit", "10x10", "--count", "8", "--centroid"], "caparray"),
])
def test_passive_commands_write_clean_cells(tmp_path, capsys, argv, cell):
    assert main(argv + ["-o", str(tmp_path)]) == 0
    assert (tmp_path / f"{cell}.gds").exists() and (tmp_path / f"{cell}.spice").exists()
    assert f"{cell}: check clean" in capsys.readouterr().out
