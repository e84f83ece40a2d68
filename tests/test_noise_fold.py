# ==============================================================================
# test_noise_fold.py    folding of static spectra and the lfnoise post script
# ==============================================================================

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

from jalon.noise import NoiseError, band_power, contributions, folded, instance, interpolate, read_raw, weight

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "lfnoise.py"
CHOP = 20e3
ZETA3 = 1.2020569031595942


def post_module():
    spec = importlib.util.spec_from_file_location("lfnoise_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def harmonics(count):
    return [(2 * i + 1) * CHOP for i in range(count)]


# ------------------------------------------------------------------------------
# folding
# ------------------------------------------------------------------------------

def test_weights_sum_to_one():
    assert sum(weight(k) for k in range(1, 200001, 2)) == pytest.approx(1, abs=1e-5)
    with pytest.raises(NoiseError, match="not odd"):
        weight(2)


def test_white_spectrum_folds_to_its_own_level():
    frequencies = harmonics(50)
    level = 30e-9 ** 2
    assert folded(frequencies, [level] * 50, CHOP, 50) == pytest.approx(level, rel=1e-12)
    assert folded(frequencies, [level] * 50, CHOP, 1) == pytest.approx(level, rel=1e-12)


def test_flicker_with_a_low_corner_folds_to_its_closed_form():
    # S = W (1 + fc / f) gives W (1 + 7 zeta(3) fc / (pi^2 fch)) over all odd harmonics
    white, corner = 25e-9 ** 2, 200.0
    frequencies = [CHOP * k / 4 for k in range(1, 4 * 199 + 1)]
    densities = [white * (1 + corner / f) for f in frequencies]
    closed = white * (1 + 7 * ZETA3 * corner / (math.pi ** 2 * CHOP))
    assert folded(frequencies, densities, CHOP, 99) == pytest.approx(closed, rel=1e-5)
    assert folded(frequencies, densities, CHOP, 99) > white * 1.005


def test_band_power_of_white_and_flicker():
    frequencies = [0.05 * 10 ** (i / 10) for i in range(27)]
    assert band_power(frequencies, [4.0] * 27, 0.1, 10) == pytest.approx(4.0 * 9.9, rel=1e-9)
    flicker = [1.0 / f for f in frequencies]
    assert band_power(frequencies, flicker, 0.1, 10) == pytest.approx(math.log(100), rel=1e-9)


def test_interpolation_is_a_power_law_between_points():
    assert interpolate([1.0, 100.0], [1.0, 0.01], 10.0) == pytest.approx(0.1)


@pytest.mark.parametrize("frequencies, densities, f, says", [
    ([1.0, 10.0], [1.0, 1.0], 20.0, "outside the spectrum"),
    ([1.0, 10.0], [1.0, 1.0], 0.5, "outside the spectrum"),
    ([10.0, 1.0], [1.0, 1.0], 5.0, "do not rise"),
    ([1.0, 10.0], [1.0, 0.0], 5.0, "not finite and positive"),
    ([1.0, 10.0], [1.0, float("nan")], 5.0, "not finite and positive"),
    ([], [], 5.0, "empty"),
])
def test_bad_spectrum_fails(frequencies, densities, f, says):
    with pytest.raises(NoiseError, match=says):
        interpolate(frequencies, densities, f)


def test_folding_past_the_spectrum_fails():
    with pytest.raises(NoiseError, match="outside the spectrum"):
        folded(harmonics(10), [1.0] * 10, CHOP, 11)
    with pytest.raises(NoiseError, match="empty"):
        band_power([1.0, 10.0], [1.0, 1.0], 5.0, 5.0)


# ------------------------------------------------------------------------------
# raw files and contributions
# ------------------------------------------------------------------------------

def raw_text(names, columns, flags="real"):
    lines = ["Title: test", "Date: none", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(columns[0])):
        lines.append(f" {point}\t{columns[0][point]:.12e}")
        lines += [f"\t{column[point]:.12e}" for column in columns[1:]]
    return "\n".join(lines) + "\n"


A_FINGER = "onoise.m.xdut.xma1_{}.msky130_fd_pr__nfet_01v8_lvt"


def test_raw_file_reads_back_and_fingers_sum_by_instance():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", A_FINGER.format(1), A_FINGER.format(1) + ".id",
             A_FINGER.format(2), "onoise_r.xdut.xrfp_3.rbody", "onoise_r.xdut.xrfp_3.rbody_thermal",
             "onoise_rphase", "onoise_q.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ib"]
    columns = [[1.0, 10.0], [1e-8, 1e-8], [1e-6, 1e-6], [3e-7, 3e-7], [2e-7, 2e-7], [4e-7, 4e-7],
               [1e-7, 1e-7], [1e-7, 1e-7], [1e-9, 1e-9], [5e-9, 5e-9]]
    values = read_raw(raw_text(names, columns))
    assert values["frequency"] == [1.0, 10.0]
    grouped = contributions(values)
    assert sorted(grouped) == ["rphase", "xma1", "xrfp"]
    assert grouped["xma1"][0] == pytest.approx(9e-14 + 16e-14)


@pytest.mark.parametrize("name, top", [
    ("onoise.m.xdut.xchin.xs1_2.msky130_fd_pr__nfet_01v8_lvt", "xchin"),
    ("onoise.m.xdut.xmta_12.msky130_fd_pr__nfet_01v8", "xmta"),
    ("onoise_r.xdut.xrg1_1.rhead", "xrg1"),
    ("onoise_q.xq2.qsky130_fd_pr__pnp_05v5_w3p40l3p40", "xq2"),
    ("onoise_rphase", "rphase"),
    ("onoise.m.xdut.xma1_1.msky130_fd_pr__nfet_01v8_lvt.1overf", None),
    ("onoise_rphase_thermal", None),
    ("onoise_spectrum", None),
])
def test_noise_vector_names_give_their_instance(name, top):
    assert instance(name) == top


@pytest.mark.parametrize("edit, says", [
    (lambda t: t.replace("Values:", "Numbers:"), "no Values section"),
    (lambda t: t.rsplit("\n", 3)[0] + "\n", "missing"),
    (lambda t: t.replace("No. Points: 2", "No. Points: two"), "no variable or point count"),
    (lambda t: t.replace("Flags: real", "Flags: complex"), "complex"),
    (lambda t: "garbage\n", "no plot"),
])
def test_garbled_raw_file_fails(edit, says):
    text = raw_text(["frequency", "inoise_spectrum"], [[1.0, 2.0], [1e-8, 1e-8]])
    with pytest.raises(NoiseError, match=says):
        read_raw(edit(text))


# ------------------------------------------------------------------------------
# post script
# ------------------------------------------------------------------------------

def spectrum(frequencies, pair, divider, total=None, extra=()):
    # a chopped pair and an unmoved divider, each white, with a gain of 100
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", A_FINGER.format(1), "onoise_r.xdut.xrfp_1.rbody"]
    onoise = total if total is not None else math.sqrt(pair ** 2 + divider ** 2)
    columns = [frequencies, [onoise / 100] * len(frequencies), [onoise] * len(frequencies),
               [pair] * len(frequencies), [divider] * len(frequencies)]
    for name, value in extra:
        names.append(name)
        columns.append([value] * len(frequencies))
    return read_raw(raw_text(names, columns))


def test_phase_figures_fold_the_chopped_part_and_add_the_rest():
    post = post_module()
    base = spectrum([0.05 * 10 ** (i / 10) for i in range(27)], 2.0e-6, 1.0e-6)
    high = spectrum(harmonics(50), 2.0e-6, 1.0e-6)
    figures = post.phase_figures(base, high)
    density = math.sqrt(2.0e-8 ** 2 + 1.0e-8 ** 2)
    assert figures["vn_base_nv"] == pytest.approx(1e9 * density)
    assert figures["vn_folded_nv"] == pytest.approx(20.0)
    assert figures["vn_lf_uvrms"] == pytest.approx(1e6 * density * math.sqrt(9.9))


def test_worst_phase_in_either_order():
    post = post_module()
    low, high = {"vn_lf_uvrms": 0.2}, {"vn_lf_uvrms": 0.3}
    assert post.worst({"low": low, "high": high}) == "high"
    assert post.worst({"high": high, "low": low}) == "high"
    assert post.worst({"low": high, "high": low}) == "low"
    assert post.worst({"high": low, "low": high}) == "low"


def test_an_unplaced_source_or_a_short_sum_fails():
    post = post_module()
    frequencies = harmonics(50)
    stranger = spectrum(frequencies, 2e-6, 1e-6, extra=[("onoise.m.xdut.xmystery_1.msky130_fd_pr__nfet_01v8", 1e-9)])
    with pytest.raises(NoiseError, match="no place is known for the noise of xmystery"):
        post.input_powers(stranger)
    short = spectrum(frequencies, 2e-6, 1e-6, total=3e-6)
    with pytest.raises(NoiseError, match="sums to"):
        post.input_powers(short)


def test_post_script_exits_1_without_its_spectra(tmp_path):
    run = subprocess.run([sys.executable, str(POST)], cwd=tmp_path, capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 1
    assert "cannot read" in run.stderr
