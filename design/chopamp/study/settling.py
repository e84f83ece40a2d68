# ==============================================================================
# settling.py    chopped bench figures against windows 100 us later
# ==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[3]
RUNS     = ROOT / "build" / "signoff" / "settling.sim.settling" / "spec" / "settling"
HALF     = 12.5e-6          # window grid of settling.sp, half a clk period
STEP     = 5                # first step at 62.5 us, grid index 5
LATER    = 8                # 100 us on the grid
COUNT    = 20               # windows printed by settling.sp
NUMBER   = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
FOLDER   = re.compile(r"^(\w+)_case_(\d)(?:\.0)?_sample_(\d+)$")
SETTLING = [0, 1, 2]        # grid steps before each window

# criteria of the study, input-referred offset and gain
OFFSET_LIMIT_UV = 0.05
GAIN_LIMIT_DB   = 0.01


class StudyError(Exception):
    pass


# ------------------------------------------------------------------------------
# run folders of signoff sim
# ------------------------------------------------------------------------------

def read_windows(log):
    text = log.read_text()
    found = dict(re.findall(rf"^window_(\d+) = ({NUMBER})\s*$", text, re.M))
    if sorted(int(k) for k in found) != list(range(COUNT)):
        raise StudyError(f"{log} prints {len(found)} of {COUNT} windows")
    return [float(found[str(k)]) for k in range(COUNT)]


def read_runs(folder):
    runs = {}
    for run in sorted(folder.iterdir()):
        found = FOLDER.match(run.name)
        if not found:
            continue
        corner, case, sample = found.group(1), int(found.group(2)), int(found.group(3))
        runs[(corner, sample, case)] = read_windows(run / "run.log")
    if not runs:
        raise StudyError(f"no mismatch sample under {folder}")
    for corner, sample in {(c, s) for c, s, _ in runs}:
        missing = [case for case in range(4) if (corner, sample, case) not in runs]
        if missing:
            raise StudyError(f"{corner} sample {sample} lacks cases {missing}")
    return runs


# ------------------------------------------------------------------------------
# figures of the shortened benches and of windows 100 us later
# ------------------------------------------------------------------------------

def offset_figures(zero, step):
    gain = (step - zero) / 1e-3
    return 1e6 * zero / gain, 20 * math.log10(abs(gain))


def differences(windows, settle):
    # windows: the four cases of one sample; settle: grid steps before each window
    none, large, small, both = (windows[case] for case in range(4))
    first, after = settle, STEP + settle
    errors = {}

    # offset bench
    short = offset_figures(none[first], large[after])
    later = offset_figures(none[first + LATER], large[after + LATER])
    errors["offset_uv"] = short[0] - later[0]
    errors["offset_gain_db"] = short[1] - later[1]

    # Chop bench, its 1 mV step one window after the 22 uV step. The first window comes
    # from the run without a step, since at 25 us of settling it would hold the step.
    third = 2 * STEP + settle
    gain22 = lambda zero, moved: 20 * math.log10(abs(moved - zero) / 22e-6)
    gain1m = lambda moved, final: 20 * math.log10(abs(final - moved) / (1e-3 - 22e-6))
    errors["gain22_db"] = gain22(none[first], small[after]) - gain22(none[first + LATER], small[after + LATER])
    if third + LATER < COUNT:
        errors["gain_db"] = gain1m(both[after], both[third]) - gain1m(small[after + LATER], both[third + LATER])
    return errors


def table(runs):
    rows = []
    for corner in sorted({c for c, _, _ in runs}):
        samples = sorted({s for c, s, _ in runs if c == corner})
        for settle in SETTLING:
            worst = {}
            for sample in samples:
                errors = differences({case: runs[(corner, sample, case)] for case in range(4)}, settle)
                for name, value in errors.items():
                    if name not in worst or abs(value) > abs(worst[name]):
                        worst[name] = value
            rows.append((corner, len(samples), settle * HALF, worst))
    return rows


def verdict(worst):
    bad = [name for name, value in worst.items()
           if abs(value) > (OFFSET_LIMIT_UV if name == "offset_uv" else GAIN_LIMIT_DB)]
    return "within" if not bad else "outside: " + ", ".join(bad)


def main(argv=None):
    parser = argparse.ArgumentParser(description="chopped figures of shortened windows against later windows")
    parser.add_argument("folder", nargs="?", default=str(RUNS), help="the settling bench's run folders")
    args = parser.parse_args(argv)
    try:
        rows = table(read_runs(Path(args.folder)))
    except StudyError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1

    names = ["offset_uv", "offset_gain_db", "gain22_db", "gain_db"]
    print(f"settling: worst difference from windows 100 us later, limits {OFFSET_LIMIT_UV} uV and {GAIN_LIMIT_DB} dB")
    print(f"{'corner':<8} {'samples':>7} {'settle us':>9}  " + "  ".join(f"{n:>14}" for n in names) + "  verdict")
    for corner, count, settle, worst in rows:
        cells = "  ".join(f"{worst[n]:>14.4f}" if n in worst else f"{'none':>14}" for n in names)
        print(f"{corner:<8} {count:>7} {settle * 1e6:>9.1f}  {cells}  {verdict(worst)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
