# ==============================================================================
# chopped_settling.py    whole-period averages after start-up and after the step
# ==============================================================================

import argparse
import os
import re
import sys
import time
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[3]
BUILD  = ROOT / "build" / "study" / "chopped_settling"
PERIOD = 25e-6          # clk period; a chop period is two of them
SPAN   = 300e-6


class StudyError(Exception):
    pass


def bench_body(step):
    # the offset bench's circuit with its step moved, and a control block of window averages
    text = (ROOT / "benches" / "offset.sp").read_text().split("\n", 1)[1]
    circuit = text[:text.index(".control")]
    circuit, count = re.subn(r"^Vstep .*$", f"Vstep inp ej1 pwl(0 0 {step:g} 0 {step + 2e-9:g} 1m)", circuit,
                             flags=re.M)
    if count != 1:
        raise StudyError("benches/offset.sp holds no single Vstep line")
    lines = [circuit, ".control", f"tran 50n {SPAN:g} 0 200n", "let out = v(outp) - v(outn)"]
    # round, as SPAN / PERIOD falls just short of 12 in floating point
    starts = [k * PERIOD for k in range(round(SPAN / PERIOD) - 1)]
    for k, start in enumerate(starts):
        lines.append(f"meas tran window_{k} integ out from={start:g} to={start + 2 * PERIOD:g}")
        lines.append(f"let window_{k} = window_{k} / {2 * PERIOD:g}")
        lines.append(f'echo "window_{k} = $&window_{k}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", starts


def deck(step, seed, cells, library):
    body, starts = bench_body(step)
    head = [f"* chopped settling, step at {step * 1e6:g} us, mismatch seed {seed}", f".lib {library} tt_mm",
            f".option seed={seed}", ".temp 27", ".param vdd = 1.8", f".include {cells}"]
    return "\n".join(head) + "\n" + body, starts


def main(argv=None):
    parser = argparse.ArgumentParser(description="whole-period output averages of chopamp around a 1 mV step")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--steps", default="75,80,87.5", help="step times, us")
    args = parser.parse_args(argv)
    sys.path.insert(0, str(ROOT))
    from jalon import spice
    from jalon.blocks import schematic

    folder = BUILD / time.strftime("%Y%m%d-%H%M%S")
    design = ROOT / "design" / "chopamp"
    cells = schematic.write(folder / "chopamp.spice", parts=[design / "clock.spice"], design=design)
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    steps = [float(value) * 1e-6 for value in args.steps.split(",")]

    # one run a step, side by side
    decks = [deck(step, args.seed, cells, library) for step in steps]
    jobs = [(text, folder / f"step_{step * 1e6:g}us", [f"window_{k}" for k in range(len(starts))])
            for step, (text, starts) in zip(steps, decks)]
    results = []
    for (_, starts), figures in zip(decks, spice.run_all(jobs, len(steps), timeout=3600)):
        if isinstance(figures, spice.SimulationError):
            raise StudyError(str(figures))
        results.append([(start, figures[f"window_{k}"][-1]) for k, start in enumerate(starts)])

    # each window's average, input-referred through the nominal gain of 100
    print(f"chopped_settling: run folder {folder}, tt, mismatch seed {args.seed}")
    print("window start us  " + "  ".join(f"step {s * 1e6:>5g} us" for s in steps))
    for k in range(len(results[0])):
        start = results[0][k][0]
        print(f"{start * 1e6:>15.1f}  " + "  ".join(f"{values[k][1] * 1e4:>12.4f} uV" for values in results))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
