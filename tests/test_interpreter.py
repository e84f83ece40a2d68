# ==============================================================================
# test_interpreter.py    install, import, command line and GDS reader
# ==============================================================================

import importlib
import pkgutil
import subprocess
import sys
from importlib import metadata
from pathlib import Path

import klayout.db as kdb
import pytest

import jalon
from jalon.gds import LayoutError, read_layout

pytestmark = pytest.mark.interpreter

BIN = Path(sys.executable).parent


def jalon_command(*args, cwd):
    return subprocess.run([str(BIN / "jalon"), *args], cwd=cwd, capture_output=True, text=True, timeout=300)


# ------------------------------------------------------------------------------
# install and import
# ------------------------------------------------------------------------------

def test_the_package_is_installed_with_its_command():
    assert metadata.version("jalon") == "0.1.0"
    assert (BIN / "jalon").is_file()
    assert any(point.name == "jalon" for point in metadata.entry_points(group="console_scripts"))


def test_every_module_imports():
    # __main__ runs the command on import, and its own test runs it
    names = [info.name for info in pkgutil.walk_packages(jalon.__path__, "jalon.") if info.name != "jalon.__main__"]
    assert "jalon.check.quad" in names and "jalon.prim.ring" in names
    for name in names:
        importlib.import_module(name)


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def test_the_command_draws_and_checks_a_pair(tmp_path):
    drawn = jalon_command("prim", "pair", "--w", "2", "--l", "1", "--fingers", "4", "-o", "out", cwd=tmp_path)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    assert "pair: check clean" in drawn.stdout
    checked = jalon_command("check", "out/pair.gds", cwd=tmp_path)
    assert checked.returncode == 0 and "check clean" in checked.stdout
    assert (tmp_path / "out" / "pair.spice").read_text().startswith("*")


def test_the_command_refuses_an_unknown_option(tmp_path):
    done = jalon_command("prim", "pair", "--colour", "red", cwd=tmp_path)
    assert done.returncode == 2 and "colour" in done.stderr


def test_the_command_prints_the_sensor_signal(tmp_path):
    done = jalon_command("sensor", cwd=tmp_path)
    assert done.returncode == 0 and done.stdout.count("sensor: signal") == 3


def test_the_module_runs_as_the_command(tmp_path):
    done = subprocess.run([sys.executable, "-m", "jalon", "sensor"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0 and "uV per percent of water" in done.stdout


# ------------------------------------------------------------------------------
# GDS reader
# ------------------------------------------------------------------------------

def write_gds(path, names):
    layout = kdb.Layout()
    layout.dbu = 0.001
    for name in names:
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(68, 20)).insert(kdb.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


def test_the_reader_takes_the_one_top_cell(tmp_path):
    layout, top = read_layout(write_gds(tmp_path / "one.gds", ["one"]))
    assert top.name == "one" and layout.dbu == pytest.approx(0.001)


@pytest.mark.parametrize("content, reason", [(None, "no such file"), (b"", "empty file"),
                                             (b"not a stream file", "unreadable GDS")])
def test_the_reader_refuses_a_missing_or_garbled_file(content, reason, tmp_path):
    path = tmp_path / "bad.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(LayoutError, match=reason):
        read_layout(path)


def test_the_reader_asks_for_a_name_among_two_top_cells(tmp_path):
    path = write_gds(tmp_path / "two.gds", ["left", "right"])
    with pytest.raises(LayoutError, match="expected one top cell, found (left, right|right, left)"):
        read_layout(path)
    layout, top = read_layout(path, cell="right")
    assert top.name == "right"
    with pytest.raises(LayoutError, match="no cell named 'middle'"):
        read_layout(path, cell="middle")


def test_the_console_script_runs_on_this_interpreter():
    # the script's first line names the interpreter of the venv under test
    first = (BIN / "jalon").read_text().splitlines()[0]
    assert first.startswith("#!") and Path(first[2:].strip()).resolve() == Path(sys.executable).resolve()
