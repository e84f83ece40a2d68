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


def test_generated_group_five_nm_off_centre_passes(caparray):
    edit_capm(caparray, lambda u: u.top == "ta", move=(0, 5))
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
