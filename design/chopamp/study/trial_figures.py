# ==============================================================================
# trial_figures.py    one sizing trial's figures for a revision's schematic
# ==============================================================================

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from jalon.size import area, chopamp               # noqa: E402
from jalon.size.space import SizingError            # noqa: E402

FILES = ("design/chopamp/chopamp.spice", "design/chopamp/sizes.toml", "design/chopamp/clock.spice")


def checkout(revision, folder):
    # the schematic and sizes of the revision, with today's benches, space and limits
    for part in ("design/chopamp", "benches", "signoff"):
        subprocess.run(["cp", "-r", str(ROOT / part), str(folder / Path(part).parent)], check=True)
    for name in FILES:
        text = subprocess.run(["git", "-C", str(ROOT), "show", f"{revision}:{name}"], capture_output=True,
                              text=True, check=True).stdout
        (folder / name).write_text(text)


def table(design, trial):
    print(f"{'condition':24s} {'vn nV':>6s} {'idd uA':>7s} {'gain dB':>8s} {'loop dB':>8s} {'pm':>6s} "
          f"{'pm cm':>6s} {'pm fb':>6s} {'cm mV':>6s} {'margin mV':>10s}  device")
    for condition in design.conditions:
        figures = trial.figures.get(condition.name)
        if figures is None:
            print(f"{condition.name:24s} failed: {trial.errors.get(condition.name, '')}")
            continue
        cell = lambda name, form: format(figures[name], form) if name in figures else "-"
        print(f"{condition.name:24s} {cell('vn_20k_nv', '6.2f'):>6s} {cell('idd_ua', '7.2f'):>7s} "
              f"{cell('gain_db', '8.3f'):>8s} {cell('loop_gain_db', '8.2f'):>8s} {cell('pm_deg', '6.1f'):>6s} "
              f"{cell('pm_cm_deg', '6.1f'):>6s} {cell('pm_cmfb_deg', '6.1f'):>6s} {cell('cm_error_mv', '6.1f'):>6s} "
              f"{cell('sat_min_mv', '10.1f'):>10s}  {figures['sat_device']}")
    print(f"worst noise {trial.objective:.2f} nV/rtHz, NEF {trial.nef:.2f}, area {trial.area_um2:.0f} um2, "
          f"sigma(k) {trial.sigma_k:.3f} %, first-stage offset {trial.offset_mv:.2f} mV at 3 sigma")
    print(f"feasible: {'yes' if trial.feasible else 'no, ' + trial.reason}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of one sizing trial at the sizes of a revision")
    parser.add_argument("--revision", help="git revision of the schematic and sizes (default: the working tree)")
    parser.add_argument("--drop", nargs="*", default=[], help="listed devices that the revision does not have")
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("-o", "--output", default=str(ROOT / "build" / "study" / "trial_figures"))
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as scratch:
        root = ROOT
        if args.revision:
            root = Path(scratch)
            (root / "design").mkdir()
            checkout(args.revision, root)
        try:
            design = chopamp.Design(root)
        except SizingError as error:
            print(f"trial_figures: {error}", file=sys.stderr)
            return 2
        devices = design.space.margin["devices"]
        design.space.margin["devices"] = [name for name in devices if name not in args.drop]
        if args.revision:
            # An older schematic may lack parts that the estimate counts, so its area is left out.
            area.estimate = lambda *arguments: float("nan")
        trial = chopamp.evaluate(design, 0, design.space.start(design.sizes), args.output, args.workers)
        if trial.errors and not trial.figures:
            print(f"trial_figures: {trial.reason}", file=sys.stderr)
            return 1
        table(design, trial)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
