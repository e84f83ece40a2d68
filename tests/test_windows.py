# ==============================================================================
# test_windows.py    window averages of the benches on a square wave
# ==============================================================================

import re
from pathlib import Path

import pytest

from jalon import spice

ROOT    = Path(__file__).resolve().parent.parent
NUMBER  = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
SCALE   = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
WINDOW  = re.compile(r"^meas tran (\w+) integ (.+?) from=(\S+) to=(\S+)\s*$")
BENCHES = ["chop", "offset", "startup"]

# An ideal +-0.6 V square wave read over one chop period must average to zero. 10 uV
# at the output is 0.1 uV at the input of the chopped benches.
LIMIT = 10e-6


def spice_number(text):
    found = re.fullmatch(rf"({NUMBER})([fpnumk]?)", text.strip().lower())
    if not found:
        raise ValueError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


# ------------------------------------------------------------------------------
# a bench's own window code
# ------------------------------------------------------------------------------

def window_code(text):
    # Each window is a meas integ and the let line that divides it by its length.
    lines = [line.strip() for line in text.splitlines()]
    windows = []
    for k, line in enumerate(lines):
        if re.match(r"^meas tran \w+ avg\b", line):
            raise ValueError(f"a window read with avg: {line}")
        found = WINDOW.match(line)
        if not found:
            continue
        name, _, start, stop = found.groups()
        divide = lines[k + 1] if k + 1 < len(lines) else ""
        quotient = re.fullmatch(rf"let {name} = {name} / (\S+)", divide)
        if not quotient:
            raise ValueError(f"window {name} is not divided by its length: {divide!r}")
        start, stop = spice_number(start), spice_number(stop)
        if spice_number(quotient.group(1)) != pytest.approx(stop - start, rel=1e-12):
            raise ValueError(f"window {name} is divided by {quotient.group(1)}, not by its length")
        windows.append((name, start, stop, divide))
    if not windows:
        raise ValueError("no window found")
    return windows


def clock_and_run(text):
    clock = re.search(r"^Vclk clk 0 pulse\(\S+ \S+ (\S+) ", text, re.M)
    run = re.search(r"^tran .*$", text, re.M)
    if not clock or not run:
        raise ValueError("no Vclk pulse or tran line")
    return spice_number(clock.group(1)), run.group(0)


def square_wave_deck(windows, delay, run):
    # The square wave turns at every rising clk edge of the bench, like the ripple of
    # a chopped output.
    lines = ["* square wave through window code",
             f"Vsquare square 0 pulse(-0.6 0.6 {delay:g} 2n 2n 24.998u 50u)",
             "Rsquare square 0 1k",
             ".control", run, "let wave = v(square)"]
    for name, start, stop, divide in windows:
        lines += [f"meas tran {name} integ wave from={start:g} to={stop:g}", divide, f'echo "{name} = $&{name}"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run_square_wave(deck, folder):
    figures = spice.run(deck, folder, timeout=300)
    return {name: values[-1] for name, values in figures.items()}


# ------------------------------------------------------------------------------
# every window of every bench
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench", BENCHES)
def test_every_window_reads_the_square_wave_as_zero(bench, tmp_path):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    windows = window_code(text)
    delay, run = clock_and_run(text)

    # one more window off the clk corners, inside the run
    name, start, stop, divide = windows[0]
    shift = -3.3e-6
    windows.append(("off_corner", start + shift, stop + shift, divide.replace(name, "off_corner")))

    values = run_square_wave(square_wave_deck(windows, delay, run), tmp_path)
    assert sorted(values) == sorted(w[0] for w in windows)
    for name, value in values.items():
        assert abs(value) < LIMIT, (name, value)


def test_avg_over_the_same_period_shows_the_error(tmp_path):
    # The window of the chop bench's earlier layout that read high. avg takes the time
    # points inside 225 to 275 us without interpolating at either end.
    run = "tran 50n 300u 0 200n"
    windows = [("by_integral", 225e-6, 275e-6, "let by_integral = by_integral / 50u")]
    deck = square_wave_deck(windows, 0.0, run).replace(
        ".endc", 'meas tran by_avg avg wave from=225u to=275u\necho "by_avg = $&by_avg"\n.endc')
    values = run_square_wave(deck, tmp_path)
    assert abs(values["by_integral"]) < LIMIT
    assert abs(values["by_avg"]) > LIMIT


# ------------------------------------------------------------------------------
# the reader of the window code
# ------------------------------------------------------------------------------

def test_a_window_read_with_avg_is_refused():
    with pytest.raises(ValueError, match="avg"):
        window_code("meas tran out_zero avg out from=12.5u to=62.5u\n")


@pytest.mark.parametrize("divide", ["let out_zero = out_zero / 25u", "let out_zero = out_zero", ""])
def test_a_window_not_divided_by_its_length_is_refused(divide):
    with pytest.raises(ValueError, match="divided"):
        window_code(f"meas tran out_zero integ out from=12.5u to=62.5u\n{divide}\n")


def test_a_deck_without_windows_is_refused():
    with pytest.raises(ValueError, match="no window"):
        window_code("tran 50n 125u 0 200n\n")


def test_a_garbled_bound_is_refused():
    with pytest.raises(ValueError, match="not a number"):
        window_code("meas tran out_zero integ out from=12.5x to=62.5u\nlet out_zero = out_zero / 50u\n")
