# ==============================================================================
# test_trnoise.py    trnoise source: fit, sizing and its transient check
# ==============================================================================

import importlib.util
import math
from pathlib import Path

import pytest

numpy = pytest.importorskip("numpy")

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "design" / "chopamp" / "study" / "trnoise.py"


def study():
    spec = importlib.util.spec_from_file_location("trnoise_study", STUDY)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# fit and sizing
# ------------------------------------------------------------------------------

def test_fit_recovers_a_known_spectrum():
    trnoise = study()
    frequencies = [10 ** (i / 10) for i in range(0, 51)]
    white, flicker, alpha = 6.5e-16, 5e-12, 1.075
    densities = [white + flicker * f ** -alpha for f in frequencies]
    found = trnoise.fit(frequencies, densities)
    assert found[0] == pytest.approx(white, rel=1e-3)
    assert found[1] == pytest.approx(flicker, rel=2e-2)
    assert found[2] == pytest.approx(alpha, abs=0.006)
    assert found[3] < 0.01


def test_fit_fails_on_too_few_points_or_an_exponent_at_the_edge():
    trnoise = study()
    with pytest.raises(trnoise.StudyError, match="fewer than four points"):
        trnoise.fit([1e6, 2e6], [1e-16, 1e-16])
    frequencies = [10 ** (i / 10) for i in range(0, 51)]
    steep = [1e-16 + 1e-10 * f ** -2 for f in frequencies]
    with pytest.raises(trnoise.StudyError, match="edge of the search"):
        trnoise.fit(frequencies, steep)


def test_source_densities_match_the_fit_by_hand():
    # one-sided 2 na^2 nt for the white part, and 2 namp^2 nt (2 pi f nt)^-alpha for Kasdin's
    trnoise = study()
    white, flicker, alpha, step = 6.5e-16, 5e-12, 1.075, 2e-7
    fields = trnoise.source(white, flicker, alpha, step)
    assert 2 * fields["na"] ** 2 * step == pytest.approx(white)
    f = 1e3
    assert 2 * fields["namp"] ** 2 * step * (2 * math.pi * f * step) ** -alpha == pytest.approx(flicker * f ** -alpha)


def test_garbled_source_file_fails(tmp_path):
    trnoise = study()
    path = tmp_path / "trnoise.toml"
    path.write_text("[source]\nwhite = 1e-16\n")
    with pytest.raises(trnoise.StudyError, match="cannot read the trnoise source"):
        trnoise.read_source(path)
    with pytest.raises(trnoise.StudyError, match="cannot read the trnoise source"):
        trnoise.read_source(tmp_path / "absent.toml")


def test_worst_error_just_past_the_limit_fails_in_either_order():
    trnoise = study()
    for ratios in ([(1e3, 1.0, 4), (1e4, 1.1001, 9)], [(1e3, 1.1001, 4), (1e4, 1.0, 9)],
                   [(1e3, 0.8999, 4), (1e4, 1.0, 9)]):
        assert not trnoise.passes(ratios)
    for ratios in ([(1e3, 1.0, 4), (1e4, 1.0999, 9)], [(1e3, 0.9001, 4), (1e4, 1.0, 9)]):
        assert trnoise.passes(ratios)
    with pytest.raises(trnoise.StudyError, match="no band"):
        trnoise.passes([])


# ------------------------------------------------------------------------------
# the source alone against .noise
# ------------------------------------------------------------------------------

def test_source_sequence_follows_the_noise_spectrum():
    trnoise = study()
    ratios, segments = trnoise.run_check(trnoise.read_source())
    assert len(ratios) == trnoise.CHECK_BANDS and segments > 900
    assert ratios[0][0] < 2e3 and ratios[-1][0] > 50e3
    assert trnoise.passes(ratios), ratios


def test_one_seed_gives_one_sequence_and_another_seed_another():
    trnoise = study()
    fields = trnoise.read_source()
    _, first = trnoise.sequence(fields, 1e-4, 7)
    _, again = trnoise.sequence(fields, 1e-4, 7)
    _, other = trnoise.sequence(fields, 1e-4, 8)
    assert numpy.array_equal(first, again)
    assert not numpy.allclose(first, other)


def test_a_source_twice_as_strong_fails_the_check():
    trnoise = study()
    fields = dict(trnoise.read_source())
    fields["na"] *= math.sqrt(2)
    fields["namp"] *= math.sqrt(2)
    ratios, _ = trnoise.run_check(fields, duration=0.2)
    assert not trnoise.passes(ratios)
    assert all(ratio > 1.5 for _, ratio, _ in ratios)


def test_ngspice_gives_back_the_sequence(tmp_path):
    trnoise = study()
    assert trnoise.run_passthrough(tmp_path, trnoise.read_source()) < 1e-6


# ------------------------------------------------------------------------------
# analysis of a chopped record
# ------------------------------------------------------------------------------

def test_analysis_reads_a_known_white_record_back(tmp_path):
    # a white output of known density over a gain of 40 dB, after the settling time
    trnoise = study()
    fields = trnoise.read_source()
    step, density = fields["nt"], 25e-9 ** 2
    times = numpy.arange(0, trnoise.SETTLE + 15e-3, step)
    values = numpy.random.default_rng(3).normal(0, 100 * math.sqrt(density / (2 * step)), len(times))
    numpy.savetxt(tmp_path / "record.txt", numpy.column_stack([times, values]))
    found = trnoise.analyse(tmp_path, fields, 40.0)
    assert found["density"] == pytest.approx(density, rel=3 * found["spread"] / found["density"])
    assert 0.03 < found["spread"] / found["density"] < 0.5
    assert math.sqrt(found["predicted"]) == pytest.approx(27.44e-9, rel=0.01)


def test_analysis_fails_on_a_record_of_another_step(tmp_path):
    trnoise = study()
    fields = trnoise.read_source()
    times = numpy.arange(0, 16e-3, 1e-6)
    numpy.savetxt(tmp_path / "record.txt", numpy.column_stack([times, numpy.zeros(len(times))]))
    with pytest.raises(trnoise.StudyError, match="not the source's"):
        trnoise.analyse(tmp_path, fields, 40.0)
