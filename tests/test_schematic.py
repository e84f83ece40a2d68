# ==============================================================================
# test_schematic.py    the chopamp schematic generator
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from jalon.blocks import schematic
from jalon.blocks.schematic import SchematicError, fill

ROOT   = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "chopamp"
SIZES  = {"pair": {"w": 4.8, "l": 1.5, "fingers": 3}, "divider": {"units": 2}}


def run_schematic(folder, *args):
    return subprocess.run([sys.executable, "-m", "jalon.blocks.schematic", *args], cwd=folder,
                          capture_output=True, text=True, timeout=120)


def test_repeat_writes_one_line_per_finger():
    text = fill("xma d g s b nfet W={pair.w} L={pair.l} $ repeat {pair.fingers}\n", SIZES)
    assert text.splitlines() == [f"xma_{i} d g s b nfet W=4.8 L=1.5" for i in (1, 2, 3)]


def test_merge_writes_one_kit_device_of_m_fingers():
    text = fill("xma d g s b nfet W={pair.w} L={pair.l} $ repeat {pair.fingers}\n"
                "xmb d g s b nfet W=1 L=1 $ repeat 1\n"
                "xr a b vss res W=1 L=32 $ series {divider.units}\n", SIZES, merge=True)
    assert text.splitlines() == ["xma_1 d g s b nfet W=4.8 L=1.5 m=3", "xmb_1 d g s b nfet W=1 L=1",
                                 "xr_1 a xr_n1 vss res W=1 L=32", "xr_2 xr_n1 b vss res W=1 L=32"]


def test_series_chains_units_between_the_end_nodes():
    text = fill("xr a b vss res W=1 L=32 $ series {divider.units}\n", SIZES)
    assert text.splitlines() == ["xr_1 a xr_n1 vss res W=1 L=32", "xr_2 xr_n1 b vss res W=1 L=32"]


@pytest.mark.parametrize("line, words", [
    ("xma d g s b nfet W={pair.nokit} $ repeat 1", "no size"),
    ("xma d g s b nfet W=1 $ repeat {pair.w}", "not a positive whole number"),
    ("xma d g s b nfet W=1 $ repeat 0", "not a positive whole number"),
    ("xma d g s b nfet W=1 $ repeat x", "neither a number"),
    ("xma d g s b nfet W={Pair.w}", "brace is left"),
    ("xma d g s b nfet W={pair}", "brace is left"),
])
def test_bad_template_lines_are_errors(line, words):
    with pytest.raises(SchematicError, match=words):
        fill(line + "\n", SIZES)


def test_garbled_sizes_file_is_an_error(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text("[pair\nw = 4.8\n")
    with pytest.raises(SchematicError):
        schematic.write(tmp_path / "out.spice", sizes_path=sizes)
    assert schematic.main([str(tmp_path / "out.spice"), str(tmp_path / "nokit.spice")]) == 2


def test_design_fills_without_m():
    text = fill(DESIGN.joinpath("chopamp.spice").read_text(), schematic.load_sizes(DESIGN / "sizes.toml"))
    devices = [line for line in text.splitlines() if line[:1] in "xX"]
    assert devices and not any(" m=" in line.lower() for line in devices)


# ------------------------------------------------------------------------------
# design folder
# ------------------------------------------------------------------------------

def test_missing_design_folder_is_a_one_line_error(tmp_path):
    done = run_schematic(tmp_path, "chopamp.spice")
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1
    assert "run from the project root or give --design" in done.stderr
    assert not (tmp_path / "chopamp.spice").exists()

    done = run_schematic(tmp_path, "--design", str(tmp_path / "nokit"), "chopamp.spice")
    assert done.returncode == 2 and "nokit not found" in done.stderr


def test_design_folder_given_or_found_from_the_root(tmp_path):
    clock = str(DESIGN / "clock.spice")
    given = run_schematic(tmp_path, "--design", str(DESIGN), "given.spice", clock)
    assert given.returncode == 0, given.stderr
    found = run_schematic(ROOT, str(tmp_path / "found.spice"), clock)
    assert found.returncode == 0, found.stderr

    text = (tmp_path / "given.spice").read_text()
    assert ".subckt chopamp " in text and ".subckt chopclk " in text
    assert text == (tmp_path / "found.spice").read_text()
