# ==============================================================================
# test_draw.py    contact rows placed in whole grid steps
# ==============================================================================

import pytest

from jalon.draw import cut_positions


# spans where snapping each centre alone gave a pitch one grid step short
@pytest.mark.parametrize("stop, size, space, margin", [
    (1.095, 0.17, 0.17, 0.12),
    (1.055, 0.17, 0.19, 0.06),
    (0.975, 0.15, 0.17, 0.085),
    (1.075, 0.15, 0.17, 0.085),
    (7.125, 0.17, 0.17, 0.12),
])
def test_cut_pitch_never_falls_short(stop, size, space, margin):
    centres = cut_positions(0.0, stop, size, space, margin)
    assert len(centres) > 1
    for a, b in zip(centres, centres[1:]):
        assert b - a == pytest.approx(size + space, abs=1e-9)
    assert centres[0] - size / 2 >= margin - 1e-9 and centres[-1] + size / 2 <= stop - margin + 1e-9
    assert all(abs(c / 0.005 - round(c / 0.005)) < 1e-6 for c in centres)


def test_cut_row_is_centred_within_a_grid_step():
    centres = cut_positions(0.0, 1.005, 0.17, 0.17, 0.0)
    left = centres[0] - 0.085
    right = 1.005 - (centres[-1] + 0.085)
    assert abs(left - right) <= 0.005 + 1e-9


def test_no_cut_when_the_span_is_too_short():
    assert cut_positions(0.0, 0.3, 0.17, 0.17, 0.08) == []
