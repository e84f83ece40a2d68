# ==============================================================================
# test_size_study.py    short sizing studies and a check against signoff
# ==============================================================================

import csv
import subprocess
from pathlib import Path

import pytest

from jalon import spice
from jalon.cli import main
from jalon.size import chopamp, study

ROOT = Path(__file__).resolve().parent.parent


def typical(design):
    return [condition for condition in design.conditions if condition.name == "tt"]


def read_rows(path):
    with open(path, newline="") as handle:
        return list(csv.reader(handle))


# ------------------------------------------------------------------------------
# one seed, one study
# ------------------------------------------------------------------------------

@pytest.mark.sizing
def test_one_seed_gives_one_study(tmp_path):
    design = chopamp.Design(ROOT)
    records = []
    for name in ("first", "second"):
        trials, _ = study.run_study(design, 11, 2, tmp_path / name, jobs=2, conditions=typical(design),
                                    progress=False)
        assert len(trials) == 2
        records.append(read_rows(tmp_path / name / "trials.csv"))
    assert records[0] == records[1]
    points = [tuple(row[8:8 + len(design.space.variables)]) for row in records[0][1:]]
    assert len(set(points)) == 2


@pytest.mark.sizing
def test_a_short_study_writes_its_records(tmp_path, capsys):
    code = main(["size", "chopamp", "--seed", "7", "--trials", "2", "--root", str(ROOT), "-o", str(tmp_path)])
    out, err = capsys.readouterr()
    rows = read_rows(tmp_path / "trials.csv")
    assert len(rows) == 3
    header = rows[0]
    assert header[:3] == ["trial", "feasible", "reason"]
    for condition in ("tt", "ss_hot", "ff_cold", "ff_hot", "ss_hot_rlow", "hot_hv_ss"):
        assert f"{condition}.sat_min_mv" in header
    assert "ss_hot_rlow.pm_cmfb_deg" in header
    assert (tmp_path / "noise.png").stat().st_size > 0
    feasible = [row for row in rows[1:] if row[1] == "yes"]
    if feasible:
        assert code == 0 and (tmp_path / "best_sizes.toml").is_file()
    else:
        assert code == 1 and "no trial is feasible" in err
    for row in rows[1:]:
        assert row[1] == "yes" or row[2]


@pytest.mark.sizing
def test_the_front_holds_feasible_undominated_points(tmp_path):
    design = chopamp.Design(ROOT)
    evaluated, front = study.run_pareto(design, 5, 2, tmp_path, jobs=2, conditions=typical(design),
                                        progress=False)
    assert len(evaluated) == 2
    assert all(trial.feasible for trial in front)
    rows = read_rows(tmp_path / "pareto.csv")
    assert rows[0][:4] == ["trial", "vn_worst_nv", "idd_worst_ua", "area_um2"]
    assert len(rows) == len(front) + 1
    assert (tmp_path / "pareto.png").stat().st_size > 0


# ------------------------------------------------------------------------------
# a trial against signoff sim
# ------------------------------------------------------------------------------

def signoff_figures(bench):
    # the sign-off bench prints each phase in turn; the phase low comes first
    done = subprocess.run(["signoff", "sim", "signoff/chopamp.toml", bench, "--corner", "tt", "--schematic"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    log = ROOT / "build" / "signoff" / f"chopamp.sim.{bench}" / "spec" / bench / "tt" / "run.log"
    return spice.parse_figures(log.read_text())


@pytest.mark.sizing
def test_a_trial_agrees_with_signoff_at_tt(tmp_path):
    # The schematic that make builds holds the sizes of sizes.toml finger by finger, and
    # the trial fills them again with merged fingers; both must give the same figures
    # in the phase low.
    design = chopamp.Design(ROOT)
    built = (ROOT / "build" / "chopamp" / "chopamp.spice").read_text()
    assert built == design.netlist(design.sizes, merge=False), "build/chopamp/chopamp.spice is not of sizes.toml"
    trial = chopamp.evaluate(design, 0, design.space.start(design.sizes), tmp_path, 2, typical(design))
    assert not trial.errors, trial.reason
    figures = trial.figures["tt"]
    noise = signoff_figures("noise")
    loop = signoff_figures("loop")
    assert figures["vn_20k_nv"] == pytest.approx(noise["vn_20k_nv"][0], rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(loop["pm_deg"][0], abs=0.2)
    assert figures["pm_cm_deg"] == pytest.approx(loop["pm_cm_deg"][0], abs=0.2)
    assert figures["loop_gain_100hz_db"] == pytest.approx(loop["loop_gain_100hz_db"][0], abs=0.1)
    assert figures["ugf_khz"] == pytest.approx(loop["ugf_khz"][0], rel=1e-2)
    assert figures["idd_ua"] == pytest.approx(loop["idd_static_ua"][0], rel=1e-3)
