# ==============================================================================
# cmfb_ring.py    first-stage CMFB margin against its ring-down
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from jalon import spice                              # noqa: E402
from jalon.size import chopamp                       # noqa: E402
from jalon.size.space import SizingError, read_toml  # noqa: E402

KICK_A     = 20e-9
KICK_S     = 1e-6
STOP_S     = 8e-6
STEP_S     = 2e-9
RING_S     = 4e-6
RESAMPLE_S = 5e-9
MODES      = 8
RINGING    = 1 / math.sqrt(2)
FLOOR      = 0.05

CONTROL = f"""
.control
tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g}
wrdata ring.txt v(xdut.vcmfb)
let ring_points = length(time)
echo "ring_points = $&ring_points"
.endc
.end
"""


# ------------------------------------------------------------------------------
# ring-down deck
# ------------------------------------------------------------------------------

def ring_deck(design, sizes, condition, folder):
    # The trial deck, with a current step into vcmfb in place of its ac probe and a
    # transient in place of its analyses.
    netlist = chopamp.break_cmfb(design.netlist(sizes))
    kicked = netlist.replace("icmfb_probe 0 vcmfb_fold dc 0 ac 0",
                             f"icmfb_probe 0 vcmfb_fold dc 0 pulse(0 {KICK_A:g} {KICK_S:g} 1n 1n 1 2)")
    if kicked == netlist:
        raise SizingError("the broken schematic has no icmfb_probe to kick")
    cells = Path(folder) / "chopamp.spice"
    cells.parent.mkdir(parents=True, exist_ok=True)
    cells.write_text(kicked)
    deck = chopamp.trial_deck(design.bench, cells.resolve(), condition, spice.kit_folder(), [], sizes, set())
    return deck[:deck.lower().index("\n.control")] + CONTROL


# ------------------------------------------------------------------------------
# ring-down figures
# ------------------------------------------------------------------------------

def ring_figures(time, value):
    # The ring-down rides on slower modes of the other loops, so its peaks alone
    # misread the decrement. A matrix pencil fit of a few damped modes to the
    # uniformly resampled response gives the poles. The ringing pair of largest
    # amplitude is read as the loop's closed-loop pair, where a pair rings if its
    # damping is under 0.707. The slow modes of the other loops are damped more
    # than that, and a pair damped more would stand for a margin over 65 deg.
    after = time > KICK_S
    t = np.arange(0.0, min(RING_S, time[-1] - KICK_S), RESAMPLE_S)
    y = np.interp(t + KICK_S, time[after], value[after] - value[-1])
    if not np.all(np.isfinite(y)) or np.max(np.abs(y)) == 0:
        raise SizingError("the ring-down is flat or not finite")
    rows = len(y) // 3
    hankel = np.array([y[i:i + rows + 1] for i in range(len(y) - rows)])
    _, _, right = np.linalg.svd(hankel, full_matrices=False)
    basis = right[:MODES].conj().T
    poles = np.linalg.eigvals(np.linalg.pinv(basis[:-1]) @ basis[1:])
    powers = np.power.outer(poles, np.arange(len(y))).T
    amplitudes = np.linalg.lstsq(powers, y.astype(complex), rcond=None)[0]
    roots = np.log(poles.astype(complex)) / RESAMPLE_S
    # modes under a twentieth of the largest are fitting residue
    floor = FLOOR * np.max(np.abs(amplitudes))
    ringing = [(abs(a), root) for a, root in zip(amplitudes, roots)
               if abs(a) > floor and root.imag > 2 * math.pi * 1e5 and root.real < 0
               and -root.real / abs(root) < RINGING]
    if not ringing:
        raise SizingError("the ring-down shows no decaying oscillation")
    _, root = max(ringing, key=lambda item: item[0])
    zeta = -root.real / abs(root)
    natural = abs(root) / (2 * math.pi)
    crossing = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return {
        "zeta":        zeta,
        "ring_khz":    root.imag / (2 * math.pi) / 1e3,
        "ugf_khz":     natural * crossing / 1e3,
        "pm_deg":      math.degrees(math.atan(2 * zeta / crossing)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="first-stage CMFB margin by Tian's probe and by ring-down at tt")
    parser.add_argument("--sizes", help="a sizes file (default: design/chopamp/sizes.toml)")
    parser.add_argument("-o", "--output", default=str(ROOT / "build" / "study" / "cmfb_ring"))
    args = parser.parse_args(argv)
    try:
        design = chopamp.Design(ROOT)
        if args.sizes:
            design.sizes = read_toml(args.sizes, "sizes file")
        typical = [condition for condition in design.conditions if condition.name == "tt"]
        trial = chopamp.evaluate(design, 0, design.space.start(design.sizes), Path(args.output) / "trial", 1,
                                 typical)
        if "tt" not in trial.figures:
            raise SizingError(trial.reason)
        folder = Path(args.output) / "ring"
        spice.run(ring_deck(design, design.sizes, typical[0], folder), folder, expect=("ring_points",))
        data = np.loadtxt(folder / "ring.txt")
        ring = ring_figures(data[:, 0], data[:, 1])
    except (SizingError, spice.SimulationError, OSError, ValueError) as error:
        print(f"cmfb_ring: {error}", file=sys.stderr)
        return 1
    tian = trial.figures["tt"]
    print(f"{'method':12s} {'pm deg':>7s} {'ugf kHz':>8s} {'ring kHz':>9s} {'zeta':>6s}")
    print(f"{'Tian probe':12s} {tian['pm_cmfb_deg']:7.1f} {tian['ugf_cmfb_khz']:8.0f} {'-':>9s} {'-':>6s}")
    print(f"{'ring-down':12s} {ring['pm_deg']:7.1f} {ring['ugf_khz']:8.0f} {ring['ring_khz']:9.0f} "
          f"{ring['zeta']:6.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
