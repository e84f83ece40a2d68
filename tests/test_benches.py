# ==============================================================================
# test_benches.py    the static benches on stand-ins and on the schematic
# ==============================================================================

import math
import os
import re
from pathlib import Path

import pytest

from jalon import spice

ROOT   = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def kit_library():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def run_deck(bench, cells, folder, params, deck=None):
    # The same deck that sign-off runs, with the models and cells it would supply. Like
    # sign-off, the parameters go after the deck, where a later .param wins. A test
    # that changes the deck passes its changed copy as deck.
    lines = [f"* {bench} on a stand-in", f".lib {kit_library()} tt", ".temp 27", f".include {cells}"]
    deck = Path(deck or ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    deck = re.sub(r"^\.end\s*$", "", deck, flags=re.M)
    tail = [f".param {name} = {value}" for name, value in params.items()] + [".end"]
    return spice.run("\n".join(lines) + "\n" + deck + "\n".join(tail) + "\n", folder, timeout=600)


# ------------------------------------------------------------------------------
# loop probe against known loops
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("second, margin", [(1e12, 90.0), (100e3, 51.8)])
def test_loop_probe_on_known_loops(second, margin, tmp_path):
    # By hand: 1000 x 100 Hz / f with a second pole at 100 kHz crosses where
    # x (1 + x) = 1 for x = (f / 100 kHz)^2, so f = 78.6 kHz and the margin is
    # 90 - atan(0.786) = 51.8 deg. Without the second pole it crosses at 100 kHz.
    figures = run_deck("loop", ROOT / "tests" / "cases" / "loop_standin.spice", tmp_path,
                       {"vdd": 1.8, "second": second})
    assert len(figures["pm_deg"]) == 2 and len(figures["pm_cm_deg"]) == 2
    for value in figures["pm_deg"]:
        assert value == pytest.approx(margin, abs=1.0)
    for value in figures["pm_cm_deg"]:
        assert value == pytest.approx(90.0, abs=2.0)
    for value in figures["ugf_cm_khz"]:
        assert value == pytest.approx(100.0, rel=0.05)
    if second > 1e9:
        for value in figures["ugf_khz"]:
            assert value == pytest.approx(100.0, rel=0.05)
    # 60 dB less 3 dB at the first pole, where the sweep starts
    for value in figures["loop_gain_100hz_db"]:
        assert value == pytest.approx(57.0, abs=0.2)


def test_loop_probe_fails_without_a_crossing(tmp_path):
    # a loop gain under one everywhere gives no crossover, which must void the run
    cells = tmp_path / "weak.spice"
    cells.write_text((ROOT / "tests" / "cases" / "loop_standin.spice").read_text().replace("50000 *", "20 *"))
    with pytest.raises(spice.SimulationError, match="measure  ugf_hz"):
        run_deck("loop", cells, tmp_path, {"vdd": 1.8, "second": 1e12})
    assert not re.search(rf"^pm_deg = {NUMBER}\s*$", (tmp_path / "run.log").read_text(), re.M)


# ------------------------------------------------------------------------------
# noise bench: common mode and phase
# ------------------------------------------------------------------------------

def test_noise_bench_takes_vcm_when_given(tmp_path):
    figures = run_deck("noise", ROOT / "tests" / "cases" / "loop_standin.spice", tmp_path, {"vdd": 1.8, "vcm": 0.55})
    assert figures["vcm_v"] == [pytest.approx(0.55, abs=1e-6)]


def test_noise_bench_follows_the_junction_by_default(tmp_path):
    # the pnp at 2 uA and 27 degC sits between the 85 degC and -40 degC edges
    figures = run_deck("noise", ROOT / "tests" / "cases" / "loop_standin.spice", tmp_path, {"vdd": 1.8})
    assert 0.60 < figures["vcm_v"][0] < 0.80


def test_noise_bench_runs_both_phases_on_the_schematic(tmp_path):
    from jalon.blocks import schematic
    design = ROOT / "design" / "chopamp"
    cells = schematic.write(tmp_path / "chopamp.spice", parts=[design / "clock.spice"], design=design)
    figures = run_deck("noise", cells, tmp_path, {"vdd": 1.8})
    assert figures["phase_v"][0] == pytest.approx(0.0, abs=0.05)
    assert figures["phase_v"][1] == pytest.approx(1.8, abs=0.05)
    assert len(figures["vn_20k_nv"]) == 2 and all(0 < v < 35 for v in figures["vn_20k_nv"])


# ------------------------------------------------------------------------------
# chopped benches on an ideal chopped stand-in
# ------------------------------------------------------------------------------

def chopped(bench, tmp_path, stopped=0):
    return run_deck(bench, ROOT / "tests" / "cases" / "chop_standin.spice", tmp_path, {"vdd": 1.8, "stopped": stopped})


def test_chop_windows_average_the_ripple_away(tmp_path):
    # A window off a time point would leave part of the +-0.6 V ripple: 10 uV at the
    # output is 0.1 uV at the input, or 0.02 dB on the 2.2 mV of the 22 uV step.
    # 0.0008 dB of the 97.8 mV between the last two windows is 9 uV
    figures = chopped("chop", tmp_path)
    assert figures["gain_db"] == [pytest.approx(40.0, abs=0.0008)]
    assert figures["gain22_db"] == [pytest.approx(40.0, abs=0.02)]
    assert figures["step22_mv"] == [pytest.approx(2.2, abs=0.01)]
    assert figures["ph1_edges"] == [6.0]


def test_offset_windows_read_the_ripple_under_a_tenth_of_a_microvolt(tmp_path):
    figures = chopped("offset", tmp_path)
    assert abs(figures["offset_uv"][0]) < 0.1
    assert figures["gain_db"] == [pytest.approx(40.0, abs=1e-4)]
    assert figures["ph1_edges"] == [4.0]


@pytest.mark.parametrize("bench", ["chop", "offset"])
def test_a_stopped_clock_shows_no_ph1_edge(bench, tmp_path):
    assert chopped(bench, tmp_path, stopped=1)["ph1_edges"] == [0.0]


# ------------------------------------------------------------------------------
# chopped figures on a stand-in of known offset, load, supply and sign
# ------------------------------------------------------------------------------

KNOWN_STANDIN  = ROOT / "tests" / "cases" / "chop_standin_known.spice"
MUTATIONS      = ROOT / "tests" / "cases" / "bench_mutations"

OWN_OFFSET_UV  = 37.0
LOAD_UA        = 0.2
JUNCTION_UA    = 2.0
SUPPLY_UA      = 43.0
BOLTZMANN_Q    = 8.617333e-5
KELVIN_27      = 300.15

# case          bench     stand-in parameters
KNOWN_CASES = {
    "offset":    ("offset", {"standin_offset": OWN_OFFSET_UV * 1e-6, "standin_load": LOAD_UA * 1e-6}),
    "supply":    ("chop",   {"standin_supply": SUPPLY_UA * 1e-6}),
    "inverting": ("chop",   {"standin_gain": -100}),
}


def known(case, folder, deck=None):
    bench, params = KNOWN_CASES[case]
    return run_deck(bench, KNOWN_STANDIN, folder, {"vdd": 1.8, **params}, deck)


def offset_is_the_own_offset(figures):
    # The junctions stand 2.7 mV apart, so any part of that difference left in
    # offset_uv misses the 0.1 uV allowed here by thousands of microvolts.
    assert figures["offset_uv"] == [pytest.approx(OWN_OFFSET_UV, abs=0.1)]


def idd_is_the_drawn_current(figures):
    # a read at one time point instead of the average would be 25 % off
    assert figures["idd_ua"] == [pytest.approx(SUPPLY_UA, abs=0.01)]


def step22_goes_down(figures):
    assert figures["step22_mv"] == [pytest.approx(-2.2, abs=0.01)]


def mutated(patch, folder):
    # The hunk's - line is swapped for its + line as text, with free spacing between
    # words, so that the lead's edits elsewhere in the deck leave the patch applicable.
    text = patch.read_text()
    bench = re.search(r"^--- a/benches/(\w+)\.sp$", text, re.M).group(1)
    body = text.split("\n+++ ", 1)[1]
    removed = re.findall(r"^-(.*)$", body, re.M)
    added = re.findall(r"^\+(.*)$", body, re.M)
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert removed and len(removed) == len(added), f"{patch.name}: no one-for-one hunk"
    for old, new in zip(removed, added):
        words = re.findall(r"\w+|\S", old)
        pattern = r"^[ \t]*" + r"[ \t]*".join(map(re.escape, words)) + r"[ \t]*$"
        deck, count = re.subn(pattern, lambda match: new, deck, flags=re.M)
        assert count == 1, f"{patch.name}: {old!r} found {count} times in benches/{bench}.sp"
    copy = folder / f"{bench}.sp"
    copy.write_text(deck)
    return bench, copy


def test_offset_is_the_stand_ins_own_offset_with_parted_junctions(tmp_path):
    figures = known("offset", tmp_path)
    offset_is_the_own_offset(figures)
    assert figures["gain_db"] == [pytest.approx(40.0, abs=1e-4)]


def test_the_load_parts_the_junctions_by_kt_over_q_ln_of_the_currents(tmp_path):
    # By hand: the 0.2 uA load leaves 1.8 uA of the 2 uA in the inp junction, so ej1
    # sits kT/q ln(2 / 1.8) = 2.72 mV under ej2 at 27 degC. The kit's pnp has an
    # emission coefficient of 1.0009 and a base current besides, hence the 5 %.
    # The copy of the deck only adds an echo of junction_dc.
    deck = (ROOT / "benches" / "offset.sp").read_text()
    deck, count = re.subn(r"^\.endc", 'echo "junction_dc = $&junction_dc"\n.endc', deck, flags=re.M)
    assert count == 1
    (tmp_path / "offset.sp").write_text(deck)
    figures = known("offset", tmp_path / "run", tmp_path / "offset.sp")
    hand = -BOLTZMANN_Q * KELVIN_27 * math.log(JUNCTION_UA / (JUNCTION_UA - LOAD_UA))
    assert hand == pytest.approx(-2.72e-3, abs=0.01e-3)
    assert figures["junction_dc"] == [pytest.approx(hand, rel=0.05)]
    offset_is_the_own_offset(figures)


def test_idd_is_the_stand_ins_supply_current(tmp_path):
    idd_is_the_drawn_current(known("supply", tmp_path))


def test_an_inverting_stand_in_steps_down_at_the_same_gain(tmp_path):
    # gain -100 moves the output by -100 x 22 uV, and the gains take the size of each move
    figures = known("inverting", tmp_path)
    step22_goes_down(figures)
    assert figures["gain_db"] == [pytest.approx(40.0, abs=0.0008)]
    assert figures["gain22_db"] == [pytest.approx(40.0, abs=0.02)]


@pytest.mark.parametrize("patch, case, check", [
    ("offset_junction_added.patch", "offset",    offset_is_the_own_offset),
    ("idd_sign_flipped.patch",      "supply",    idd_is_the_drawn_current),
    ("step22_unsigned.patch",       "inverting", step22_goes_down),
])
def test_each_bench_mutation_fails_its_stand_in_check(patch, case, check, tmp_path):
    bench, deck = mutated(MUTATIONS / patch, tmp_path)
    assert bench == KNOWN_CASES[case][0]
    figures = known(case, tmp_path / "run", deck)
    with pytest.raises(AssertionError):
        check(figures)


# ------------------------------------------------------------------------------
# chopped gain against k (1 + Rf / Rg) from the operating point
# ------------------------------------------------------------------------------

# The chop bench's gain at tt, from `signoff sim signoff/chopamp.toml chop
# --schematic` on the sizes of trial 142, at commit 967f371. The sign-off run
# of commit 8260888, with the divider held at the op, read the same.
CHOPPED_GAIN_TT_DB = 40.006


def test_chopped_gain_against_the_tail_ratio_and_the_divider(tmp_path):
    import tomllib
    from jalon.blocks import schematic
    design = ROOT / "design" / "chopamp"
    sizes = tomllib.loads((design / "sizes.toml").read_text())
    cells = schematic.write(tmp_path / "chopamp.spice", parts=[design / "clock.spice"], design=design)

    def total(name, count):
        return " + ".join(f"@m.xdut.{name}_{i}.msky130_fd_pr__nfet_01v8[id]" for i in range(1, count + 1))

    deck = f"""* tail currents of chopamp at tt
.lib {kit_library()} tt
.temp 27
.include {cells}
Vdd vdd 0 1.8
Vsen vsens 0 1.8
Vclk clk 0 0
Ij1 vsens ej1 2u
Ij2 vsens ej2 2u
xq1 0 0 ej1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 0 0 ej2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xdut vdd 0 ej1 ej2 outp outn outp outn clk chopamp
Rphase 0 xdut.phase 1k
.options reltol = 1e-5 vntol = 1e-9 abstol = 1e-14
.control
op
let tail_a = {total("xmta", sizes["tail"]["a_fingers"])}
let tail_b = {total("xmtb", sizes["tail"]["b_fingers"])}
let k = tail_a / tail_b
echo "k = $&k"
.endc
.end
"""
    k = spice.run(deck, tmp_path, ["k"], deck_name="op", timeout=600)["k"][0]

    # both pairs in weak inversion at one current density, so gmA / gmB is the tail ratio
    ratio = sizes["divider"]["rf_units"]
    hand = 20 * math.log10(k * (1 + ratio))
    assert k == pytest.approx(sizes["tail"]["a_fingers"] / sizes["tail"]["b_fingers"], rel=0.05)
    assert CHOPPED_GAIN_TT_DB == pytest.approx(hand, abs=0.1)
