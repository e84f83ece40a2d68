# ==============================================================================
# test_spice_runner.py    the one ngspice runner and its failures
# ==============================================================================

import time

import pytest

from jalon import spice


def printing(lines, analysis="op"):
    # a resistor and an analysis, so that ngspice runs without the kit
    echoes = [f'echo "{line}"' for line in lines]
    return "\n".join(["* runner: printed lines", "v1 a 0 dc 1", "r1 a 0 1k", ".control", analysis, *echoes,
                      ".endc", ".end", ""])


# ------------------------------------------------------------------------------
# deck and log names
# ------------------------------------------------------------------------------

def test_the_default_run_writes_run_files_and_one_thread(tmp_path):
    assert spice.run(printing(["k = 2"]), tmp_path, ["k"]) == {"k": [2.0]}
    assert (tmp_path / "run.sp").is_file() and (tmp_path / "run.log").is_file()
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"


def test_a_named_deck_is_written_and_logged_under_its_name(tmp_path):
    deck = printing(["k = 2", "k = 3"])
    assert spice.run(deck, tmp_path, ["k"], deck_name="op") == {"k": [2.0, 3.0]}
    assert (tmp_path / "op.sp").read_text() == deck
    assert "k = 3" in (tmp_path / "op.log").read_text()
    assert not (tmp_path / "run.sp").exists() and not (tmp_path / "run.log").exists()


def test_a_failed_named_deck_points_to_its_own_log(tmp_path):
    with pytest.raises(spice.SimulationError, match=r"no k printed, see .*op\.log"):
        spice.run(printing([]), tmp_path, ["k"], deck_name="op")


# ------------------------------------------------------------------------------
# start-up lines
# ------------------------------------------------------------------------------

def test_settings_follow_the_thread_count_and_reach_ngspice(tmp_path):
    deck = printing(["behavior $ngbehavior"])
    spice.run(deck, tmp_path, settings=("set ngbehavior=hsa",))
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\nset ngbehavior=hsa\n"
    assert "behavior hsa" in (tmp_path / "run.log").read_text()


# ------------------------------------------------------------------------------
# time limit
# ------------------------------------------------------------------------------

def test_a_run_past_its_time_limit_fails(tmp_path):
    # the loop has no end, so only the limit stops it
    endless = "let k = 0\nwhile k >= 0\nlet k = k + 1\nend"
    start = time.monotonic()
    with pytest.raises(spice.SimulationError, match=r"limit of 1 s on .*run\.sp"):
        spice.run(printing([], endless), tmp_path, timeout=1)
    assert time.monotonic() - start < 30


def test_a_run_within_its_time_limit_passes(tmp_path):
    assert spice.run(printing(["k = 2"]), tmp_path, ["k"], timeout=60) == {"k": [2.0]}


# ------------------------------------------------------------------------------
# runs side by side
# ------------------------------------------------------------------------------

def test_run_all_passes_its_options_to_every_run(tmp_path):
    jobs = [(printing(["k = 1"]), tmp_path / "first", ["k"]), (printing([]), tmp_path / "second", ["k"])]
    first, second = spice.run_all(jobs, 2, deck_name="op", timeout=60)
    assert first == {"k": [1.0]}
    assert isinstance(second, spice.SimulationError) and "op.log" in str(second)
    assert (tmp_path / "first" / "op.sp").is_file() and (tmp_path / "second" / "op.log").is_file()


# ------------------------------------------------------------------------------
# figures, failures and corners
# ------------------------------------------------------------------------------

DIVIDER = """* divider
V1 top 0 1
R1 top mid 3k
R2 mid 0 1k
.control
op
let v_mid = v(mid)
echo "v_mid = $&v_mid"
echo "v_mid = 0.5"
{extra}
.endc
.end
"""


def test_figures_in_order_and_repeated():
    figures = spice.parse_figures("a = 1.5\nnoise line\na = 2\nb = -3e-9\n")
    assert figures == {"a": [1.5, 2.0], "b": [-3e-9]}


def test_a_garbled_figure_is_an_error():
    with pytest.raises(spice.SimulationError, match="unreadable"):
        spice.parse_figures("gain_db = 40.1.2\n")


def test_a_divider_by_hand(tmp_path):
    figures = spice.run(DIVIDER.format(extra=""), tmp_path, expect=("v_mid",))
    assert figures["v_mid"][0] == pytest.approx(0.25, rel=1e-9)
    assert figures["v_mid"][1] == 0.5
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"
    assert "v_mid" in (tmp_path / "run.log").read_text()


@pytest.mark.parametrize("extra, message", [
    ("",                              "no gain_db printed"),
    ('echo "gain_db = nan"',          "not finite"),
    ("let broken = nosuchvector + 1", "Error"),
])
def test_a_run_that_misses_a_figure_fails(tmp_path, extra, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.run(DIVIDER.format(extra=extra), tmp_path, expect=("v_mid", "gain_db"))


def test_failed_runs_come_back_in_order(tmp_path):
    good = (DIVIDER.format(extra=""), tmp_path / "good", ("v_mid",))
    bad = (DIVIDER.format(extra=""), tmp_path / "bad", ("gain_db",))
    results = spice.run_all([bad, good], 2)
    assert isinstance(results[0], spice.SimulationError)
    assert results[1]["v_mid"][0] == pytest.approx(0.25)


@pytest.mark.parametrize("res, files", [("low", "res_low"), ("nominal", "res_nom"), ("high", "res_high")])
def test_header_follows_the_resistor_corner(res, files):
    header = spice.Condition("x", "ss", 85, 1.62, res, (("vcm", 0.55),)).header("/kit")
    lines = header.splitlines()
    assert lines[0] == ".lib /kit/sky130.lib.spice ss"
    assert f".include /kit/continuous/parameters_{files}.spice" in lines
    assert ".temp 85" in lines and ".param vdd = 1.62" in lines and ".param vcm = 0.55" in lines
    assert ".param vcm = 0.55" not in spice.Condition("x", "ss", 85, 1.62, res, (("vcm", 0.55),)).header(
        "/kit", parameters=False)


def test_an_unknown_resistor_corner_is_an_error():
    with pytest.raises(spice.SimulationError, match="not low, nominal or high"):
        spice.Condition("x", "tt", 27, 1.8, "typical").header("/kit")


def test_no_kit_is_an_error(tmp_path):
    with pytest.raises(spice.SimulationError, match="holds no sky130.lib.spice"):
        spice.kit_folder(tmp_path / "nokit")
