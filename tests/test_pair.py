# ==============================================================================
# test_pair.py    DiffPair generator and the prim command
# ==============================================================================

import re

import pytest

from jalon.check.extraction import Extraction, read_layout
from jalon.cli import main
from jalon.prim import DiffPair
from jalon.tech import TechError


def parse(text):
    lines = text.splitlines()
    head = next(line for line in lines if line.startswith(".subckt"))
    devices = []
    for line in lines:
        if line.startswith("X"):
            fields = line.split()
            params = dict(re.findall(r"(\w+)=([\d.]+)", line))
            devices.append((fields[1:5], fields[5], float(params["W"]), float(params["L"])))
    return head.split()[2:], devices


@pytest.mark.parametrize("pattern, dummies", [("ABBA", 1), ("ABBA", 2), ("ABBA/BAAB", 1)])
def test_subcircuit_matches_drawing(pattern, dummies, tmp_path):
    pair = DiffPair("nfet_01v8_lvt", 2, 0.5, 8, pattern, dummies)
    pair.gds(tmp_path / "pair.gds")
    pair.spice(tmp_path / "pair.spice")
    ports, devices = parse((tmp_path / "pair.spice").read_text())
    assert ports == ["da", "db", "ga", "gb", "s", "b"]

    layout, top = read_layout(tmp_path / "pair.gds")
    gates = Extraction(layout, top).gates()
    rows = 2 if "/" in pattern else 1
    assert len(gates) == len(devices) == 2 * 8 + 2 * dummies * rows
    assert all(abs(g.w - 2) < 1e-6 and abs(g.l - 0.5) < 1e-6 for g in gates)
    assert all(d[1] == "sky130_fd_pr__nfet_01v8_lvt" and d[2] == 2 and d[3] == 0.5 for d in devices)
    for net in ("ga", "gb"):
        drawn = sum(1 for g in gates if g.net == net)
        written = sum(1 for d in devices if d[0][1] == net)
        assert drawn == written == 8
    dummies_written = sum(1 for d in devices if d[0] == ["s", "s", "s", "b"])
    assert dummies_written == sum(1 for g in gates if g.tied) == 2 * dummies * rows


class AlternatingPair(DiffPair):
    # the AB order that the generator refuses, drawn here only to show what the check says
    def unit_rows(self):
        return ["AB" * (self.fingers // 2)]


def test_ab_is_not_common_centroid(tmp_path):
    pair = AlternatingPair("nfet_01v8", 1, 0.15, 4, "ABBA", 1)
    findings = pair.check()
    assert any(f.startswith("centroid") for f in findings)


def test_two_row_pair_is_clean():
    assert DiffPair("pfet_01v8", 2, 1, 8, "ABBA/BAAB", 2).check() == []


@pytest.mark.parametrize("kwargs, words", [
    ({"dev": "nokit_fet"}, "unknown device"),
    ({"fingers": 7}, "even"),
    ({"fingers": 6}, "multiples of 4"),
    ({"w": -1}, "positive"),
    ({"w": 0.3}, "needs w"),
    ({"pattern": "BA"}, "unknown pattern"),
    ({"dummies": -1}, "at least 1"),
    ({"pattern": "AB"}, "pattern AB puts the centroids of A and B one unit apart"),
    ({"dummies": 0}, "the check asks for a dummy gate at each row end"),
    ({"dummies": 1.5}, "whole number"),
])
def test_bad_input(kwargs, words):
    with pytest.raises(TechError, match=words):
        DiffPair(**kwargs)


@pytest.mark.parametrize("argv", [
    ["--dev", "nokit_fet"],
    ["--fingers", "7"],
    ["--w", "-4"],
    ["--fingers", "eight"],
    ["--pattern", "AB"],
    ["--dummies", "0"],
])
def test_prim_command_rejects(argv, tmp_path, capsys):
    assert main(["prim", "pair", "-o", str(tmp_path), *argv]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("jalon: error:")


def test_prim_command_writes(tmp_path, capsys):
    assert main(["prim", "pair", "-o", str(tmp_path)]) == 0
    assert (tmp_path / "pair.gds").stat().st_size > 0
    assert (tmp_path / "pair.spice").read_text().startswith("*")
    assert "check clean" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# ratioed arrays
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, fingers, counts", [("2:1", 2, (4, 2)), ("2:2:1", 2, (4, 4, 2)),
                                                    ("1:2", 4, (4, 8))])
def test_ratio_subcircuit_matches_drawing(ratio, fingers, counts, tmp_path):
    pair = DiffPair("nfet_01v8", 2, 1, fingers, "ABBA", 2, name="sinks", ratio=ratio)
    pair.gds(tmp_path / "sinks.gds")
    pair.spice(tmp_path / "sinks.spice")
    ports, devices = parse((tmp_path / "sinks.spice").read_text())
    groups = "abc"[:len(counts)]
    assert ports == [f"d{g}" for g in groups] + [f"g{g}" for g in groups] + ["s", "b"]
    layout, top = read_layout(tmp_path / "sinks.gds")
    gates = Extraction(layout, top).gates()
    for group, count in zip(groups, counts):
        assert sum(1 for g in gates if g.net == f"g{group}") == count
        assert sum(1 for d in devices if d[0][1] == f"g{group}") == count
    assert pair.check() == []


@pytest.mark.parametrize("kwargs, words", [
    ({"ratio": "2:x"}, "ratio must read"),
    ({"ratio": "2:0"}, "at least 1"),
    ({"ratio": "1:1:1:1:1"}, "at most"),
    ({"ratio": "2:1", "pattern": "ABBA/BAAB"}, "needs pattern ABBA"),
    ({"ratio": "1:1:1", "fingers": 2}, "odd unit count"),
])
def test_bad_ratio(kwargs, words):
    with pytest.raises(TechError, match=words):
        DiffPair(**kwargs)


def test_prim_command_ratio(tmp_path, capsys):
    assert main(["prim", "pair", "--ratio", "2:2:1", "--fingers", "2", "--name", "sinks", "-o", str(tmp_path)]) == 0
    assert "check clean" in capsys.readouterr().out
    assert main(["prim", "pair", "--ratio", "2:1:x", "-o", str(tmp_path)]) == 2


@pytest.mark.parametrize("l", [1.005, 0.155, 0.435])
def test_odd_grid_step_length_is_refused(l):
    # both gate edges would fall half a grid step off
    with pytest.raises(TechError, match="whole number of 0.01 um steps"):
        DiffPair("nfet_01v8", 4, l, 8, "ABBA", 2)
    assert DiffPair("nfet_01v8", 4, round(l + 0.005, 3), 8, "ABBA", 2).check() == []
