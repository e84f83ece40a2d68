# ==============================================================================
# test_passives_study.py    hand calculations and readers of the passives study
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import passives  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / passives.KIT


# ------------------------------------------------------------------------------
# hand calculations against one ngspice run of the kit's models
# ------------------------------------------------------------------------------

def test_hand_values_at_the_block_unit():
    body, head = passives.unit_parts(2.0, 32.0)
    assert body == pytest.approx(5234.73, abs=0.01)
    assert head == pytest.approx(160.49, abs=0.01)
    assert passives.mim_capacitance(10.0, 10.0) == pytest.approx(206.045e-15, rel=1e-6)
    assert 3 * passives.ratio_sigma(2.0, 32.0, 1, 49) == pytest.approx(0.00857, abs=5e-5)


def test_hand_values_match_a_schematic_run(tmp_path):
    deck = "\n".join([
        "* passives: one schematic unit of each kind",
        f".lib {KIT} tt",
        ".temp 27",
        "vr r 0 dc 1m",
        "xr r 0 0 sky130_fd_pr__res_high_po W=2 L=32",
        "vc c 0 dc 0 ac 1",
        "xc c 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10",
        ".control",
        "set num_threads=1",
        "op",
        "let r = 1m / (-i(vr))",
        'echo "unit_ohm = $&r"',
        "ac lin 1 1k 1k",
        "let c = mag(i(vc)) / (2 * pi * 1k)",
        'echo "unit_f = $&c"',
        ".endc",
        ".end", ""])
    figures = passives.ngspice(("units", deck), tmp_path, ["unit_ohm", "unit_f"])
    assert figures["unit_ohm"] == pytest.approx(passives.unit_resistance(2.0, 32.0), rel=1e-3)
    assert figures["unit_f"] == pytest.approx(passives.mim_capacitance(10.0, 10.0), rel=1e-3)


def test_ratio_sigma_grows_with_fewer_units():
    assert passives.ratio_sigma(2.0, 32.0, 1, 10) > passives.ratio_sigma(2.0, 32.0, 1, 49)
    assert passives.ratio_sigma(2.0, 8.0, 1, 49) > passives.ratio_sigma(2.0, 32.0, 1, 49)


# ------------------------------------------------------------------------------
# readers
# ------------------------------------------------------------------------------

def printing(lines):
    # a deck that only echoes the given lines, to try the reader without the kit
    echoes = [f'echo "{line}"' for line in lines]
    return "\n".join(["* passives: printed figures", "v1 a 0 dc 1", "r1 a 0 1k", ".control", "op", *echoes,
                      ".endc", ".end", ""])


def test_figures_read(tmp_path):
    deck = printing(["noise", "unit_ohm = 5.395e+03", "group_ohm = 5.395e+04"])
    figures = passives.ngspice(("figures", deck), tmp_path, ["unit_ohm", "group_ohm"])
    assert figures == {"unit_ohm": 5395.0, "group_ohm": 53950.0}


@pytest.mark.parametrize("lines, reason", [
    ([],                                          "no unit_ohm, group_ohm printed"),
    (["unit_ohm = 5.4e3"],                        "no group_ohm printed"),
    (["unit_ohm = 5.4e3", "group_ohm = nan"],     "group_ohm is not finite"),
    (["unit_ohm = 5.4e3", "group_ohm = 1.2.3"],   "unreadable figure"),
])
def test_missing_or_garbled_figures_fail(lines, reason, tmp_path):
    with pytest.raises(passives.StudyError, match=reason):
        passives.ngspice(("figures", printing(lines)), tmp_path, ["unit_ohm", "group_ohm"])


def test_netlist_readers(tmp_path):
    path = tmp_path / "caparray.spice"
    path.write_text(".subckt caparray ta tb bot\nX0 ta bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n.ends\n")
    assert passives.subcircuit_ports(path, "caparray") == ["ta", "tb", "bot"]
    assert passives.device_lines(path, "sky130_fd_pr__cap_mim_m3_1") == [(["ta", "bot"], 10.0, 10.0)]
    with pytest.raises(passives.StudyError):
        passives.subcircuit_ports(path, "resarray")
    with pytest.raises(passives.StudyError):
        passives.device_lines(path, "sky130_fd_pr__res_high_po")


def test_too_few_samples_fail():
    with pytest.raises(passives.StudyError):
        passives.main(["--samples", "1"])
