# ==============================================================================
# test_cmfb_ring.py    the CMFB ring-down against Tian's probe
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

# The interpreter run on Debian's Python installs no sizing extra, and so no numpy.
np = pytest.importorskip("numpy", reason="numpy comes with the sizing extra")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design" / "chopamp" / "study"))

import cmfb_ring  # noqa: E402

from jalon.size.space import SizingError  # noqa: E402


def damped(zeta, ring_hz, direct=0.0):
    # a kicked pair of poles, with a first swing that a direct term enlarges
    time = np.arange(0, cmfb_ring.STOP_S, 1e-9)
    after = np.clip(time - cmfb_ring.KICK_S, 0, None)
    omega = 2 * math.pi * ring_hz
    sigma = zeta * omega / math.sqrt(1 - zeta ** 2)
    value = np.exp(-sigma * after) * np.sin(omega * after) + direct * np.exp(-after / 50e-9) * (after > 0)
    return time, value


@pytest.mark.parametrize("zeta", [0.05, 0.2, 0.35])
def test_a_pair_of_poles_is_read_back(zeta):
    figures = cmfb_ring.ring_figures(*damped(zeta, 2e6))
    assert figures["zeta"] == pytest.approx(zeta, rel=0.02)
    assert figures["ring_khz"] == pytest.approx(2000, rel=0.01)
    crossing = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    assert figures["pm_deg"] == pytest.approx(math.degrees(math.atan(2 * zeta / crossing)), rel=0.03)


def test_a_direct_first_swing_does_not_move_the_decrement():
    figures = cmfb_ring.ring_figures(*damped(0.2, 2e6, direct=0.5))
    assert figures["zeta"] == pytest.approx(0.2, rel=0.05)


def test_a_slow_mode_under_the_ring_does_not_move_the_decrement():
    time, value = damped(0.2, 2e6)
    after = np.clip(time - cmfb_ring.KICK_S, 0, None)
    slow = -3 * (np.exp(-after / 2e-6) - np.exp(-after / 0.3e-6)) * (after > 0)
    figures = cmfb_ring.ring_figures(time, value + slow)
    assert figures["zeta"] == pytest.approx(0.2, rel=0.05)
    assert figures["ring_khz"] == pytest.approx(2000, rel=0.01)


def test_a_flat_response_is_an_error():
    time = np.arange(0, cmfb_ring.STOP_S, 1e-9)
    with pytest.raises(SizingError, match="flat or not finite"):
        cmfb_ring.ring_figures(time, np.zeros_like(time))


def test_a_response_that_does_not_ring_is_an_error():
    time = np.arange(0, cmfb_ring.STOP_S, 1e-9)
    after = np.clip(time - cmfb_ring.KICK_S, 0, None)
    with pytest.raises(SizingError, match="no decaying oscillation"):
        cmfb_ring.ring_figures(time, np.exp(-after / 1e-6) * (after > 0))


def test_a_deck_without_the_probe_is_an_error(monkeypatch, tmp_path):
    from jalon.size import chopamp
    design = chopamp.Design(ROOT)
    monkeypatch.setattr(chopamp, "break_cmfb", lambda netlist: netlist)
    condition = next(c for c in design.conditions if c.name == "tt")
    with pytest.raises(SizingError, match="no icmfb_probe"):
        cmfb_ring.ring_deck(design, design.sizes, condition, tmp_path)


@pytest.mark.sizing
def test_tian_and_the_ring_down_agree_at_tt(tmp_path, capsys):
    # The ring-down is read as one pair of poles, which the loop is not, so the
    # bounds are loose, yet tight enough to catch a factor of 2 in either figure.
    assert cmfb_ring.main(["-o", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    tian = out[1].split()
    ring = out[2].split()
    assert float(tian[2]) == pytest.approx(float(ring[1]), abs=8)
    assert float(tian[3]) == pytest.approx(float(ring[2]), rel=0.15)
