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
    assert starts[0] == 0 and starts[-1] == pytest.approx(250e-6)
    assert len(starts) == 11 and deck.count("meas tran window_") == 11
    assert "meas tran window_1 integ out from=2.5e-05 to=7.5e-05" in deck
    assert "let window_1 = window_1 / 5e-05" in deck
    assert " avg " not in deck


def test_a_bench_without_its_step_line_is_an_error(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "offset.sp").write_text("* offset\nVdd vdd 0 1.8\n.control\n.endc\n.end\n")
    monkeypatch.setattr(study, "ROOT", tmp_path)
    with pytest.raises(study.StudyError, match="no single Vstep"):
        study.bench_body(75e-6)


# ------------------------------------------------------------------------------
# the settling study's comparison with later windows
# ------------------------------------------------------------------------------

import settling  # noqa: E402


def ideal_windows(zero=0.0):
    # gain of exactly 100, settled one grid step after each step
    none = [zero] * settling.COUNT
    large = [zero if k <= settling.STEP else zero + 0.1 for k in range(settling.COUNT)]
    small = [zero if k <= settling.STEP else zero + 2.2e-3 for k in range(settling.COUNT)]
    both = [small[k] if k <= 2 * settling.STEP else zero + 0.1 for k in range(settling.COUNT)]
    large[settling.STEP] = small[settling.STEP] = both[settling.STEP] = zero + 0.5e-3
    return {0: none, 1: large, 2: small, 3: both}


def write_runs(folder, samples):
    for (corner, sample), windows in samples.items():
        for case, values in windows.items():
            run = folder / f"{corner}_case_{case}.0_sample_{sample}"
            run.mkdir(parents=True)
            (run / "run.log").write_text("".join(f"window_{k} = {v:.9g}\n" for k, v in enumerate(values)))


def test_settled_windows_read_no_difference():
    errors = settling.differences(ideal_windows(), 1)
    assert set(errors) == {"offset_uv", "offset_gain_db", "gain22_db", "gain_db"}
    assert all(abs(value) < 1e-9 for value in errors.values())


def test_a_window_on_the_step_reads_the_part_settled():
    # at no settling the step's window holds its own edge
    errors = settling.differences(ideal_windows(), 0)
    assert errors["offset_gain_db"] < -1.0 and errors["gain22_db"] < -1.0


def test_an_offset_drifting_after_start_up_is_seen():
    # 100 uV at the output in the first window only, over a gain of (0.1 - 1e-4) / 1m
    windows = ideal_windows()
    for case in windows.values():
        case[1] += 1e-4
    errors = settling.differences(windows, 1)
    assert errors["offset_uv"] == pytest.approx(1e6 * 1e-4 / 99.9, rel=1e-6)


@pytest.mark.parametrize("order", [(0.002, -0.003), (-0.003, 0.002)])
def test_the_worst_sample_is_taken_in_either_order(order, tmp_path):
    samples = {}
    for sample, drift in enumerate(order, start=1):
        windows = ideal_windows()
        for case in windows.values():
            case[1] += drift * 1e-4
        samples[("tt", sample)] = windows
    write_runs(tmp_path, samples)
    rows = settling.table(settling.read_runs(tmp_path))
    worst = next(w for corner, count, settle, w in rows if settle == settling.HALF)
    assert worst["offset_uv"] == pytest.approx(-0.003, rel=1e-2)
    assert settling.verdict(worst) == "within"
    assert settling.verdict({"offset_uv": 0.051}) == "outside: offset_uv"
    assert settling.verdict({"gain_db": -0.011}) == "outside: gain_db"


def test_a_run_with_a_window_missing_is_an_error(tmp_path):
    windows = ideal_windows()
    write_runs(tmp_path, {("tt", 1): windows})
    log = tmp_path / "tt_case_2.0_sample_1" / "run.log"
    log.write_text(log.read_text().replace("window_7 =", "window_7 garbled"))
    with pytest.raises(settling.StudyError, match="19 of 20"):
        settling.read_runs(tmp_path)


def test_a_sample_without_all_cases_is_an_error(tmp_path):
    windows = ideal_windows()
    del windows[3]
    write_runs(tmp_path, {("tt", 1): windows})
    with pytest.raises(settling.StudyError, match=r"lacks cases \[3\]"):
        settling.read_runs(tmp_path)


def test_an_empty_folder_is_an_error(tmp_path):
    with pytest.raises(settling.StudyError, match="no mismatch sample"):
        settling.read_runs(tmp_path)
