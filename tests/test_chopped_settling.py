# ==============================================================================
# test_chopped_settling.py    the settling study's deck and windows
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design" / "chopamp" / "study"))

import chopped_settling as study  # noqa: E402


def test_the_deck_moves_the_step_and_averages_every_window():
    deck, starts = study.bench_body(80e-6)
    assert "Vstep inp ej1 pwl(0 0 8e-05 0 8.0002e-05 1m)" in deck
    assert starts[0] == 0 and starts[-1] == pytest.approx(225e-6)
    assert len(starts) == 10 and deck.count("meas tran window_") == 10
    assert "from=2.5e-05 to=7.5e-05" in deck


def test_a_bench_without_its_step_line_is_an_error(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "offset.sp").write_text("* offset\nVdd vdd 0 1.8\n.control\n.endc\n.end\n")
    monkeypatch.setattr(study, "ROOT", tmp_path)
    with pytest.raises(study.StudyError, match="no single Vstep"):
        study.bench_body(75e-6)
