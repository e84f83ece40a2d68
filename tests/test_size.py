# ==============================================================================
# test_size.py    sizing space, hand figures and the size command
# ==============================================================================

import math
import shutil
import tomllib
from pathlib import Path

import pytest

from jalon import spice
from jalon.cli import main
from jalon.size import area, chopamp, study
from jalon.size.space import SizingError, Space, Variable

ROOT   = Path(__file__).resolve().parent.parent
CASES  = Path(__file__).parent / "cases" / "size"
SPACE  = ROOT / "design" / "chopamp" / "space.toml"
SIZES  = ROOT / "design" / "chopamp" / "sizes.toml"


def sizes():
    return tomllib.loads(SIZES.read_text())


def project_copy(folder):
    for part in ("design/chopamp", "benches", "signoff"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


# ------------------------------------------------------------------------------
# space and ties
# ------------------------------------------------------------------------------

def test_start_point_lies_on_the_grid():
    space = Space(SPACE)
    point = space.start(sizes())
    for variable in space.variables:
        assert point[variable.name] in variable.grid()
    assert point["k"] == sizes()["pair_a"]["fingers"] // sizes()["pair_b"]["fingers"]


@pytest.mark.parametrize("k, rf_units, pair_b, tail_b", [(2, 49, 8, 24), (4, 24, 4, 12)])
def test_ties_hold_the_gain_and_the_current_density(k, rf_units, pair_b, tail_b):
    space = Space(SPACE)
    point = space.start(sizes())
    point["k"] = k
    point["tail.a_fingers"] = 48
    filled = space.apply(sizes(), point)
    assert filled["divider"]["rf_units"] == rf_units
    assert k * (1 + filled["divider"]["rf_units"]) == 100
    assert filled["pair_b"]["fingers"] == pair_b
    assert filled["tail"]["b_fingers"] == tail_b
    assert filled["pair_b"]["w"] == filled["pair_a"]["w"]
    assert filled["stage2"]["pfingers"] == filled["stage2"]["nfingers"]


def test_a_tie_off_the_whole_numbers_is_refused():
    space = Space(SPACE)
    point = space.start(sizes())
    point["k"] = 3
    with pytest.raises(SizingError, match="not a positive whole number"):
        space.apply(sizes(), point)


@pytest.mark.parametrize("case, message", [
    ("space_no_ties.toml",       "has no \\[ties\\]"),
    ("space_bad_step.toml",      "whole number of steps"),
    ("space_bad_variable.toml",  "low, high and step"),
    ("space_bad_tie.toml",       "more than sizes"),
    ("space_garbled.toml",       "unreadable"),
    ("space_no_cmfb_limit.toml", "no limit cmfb_phase_margin_deg"),
])
def test_a_bad_space_is_an_error(case, message):
    with pytest.raises(SizingError, match=message):
        Space(CASES / case)


def test_variable_grid_and_snap():
    variable = Variable("w", 1.0, 2.0, 0.5)
    assert variable.grid() == [1.0, 1.5, 2.0]
    assert [variable.snap(x) for x in (0.0, 0.34, 0.5, 0.99, 1.0)] == [1.0, 1.5, 1.5, 2.0, 2.0]
    assert Variable("n", 2, 6, 2).grid() == [2, 4, 6]


# ------------------------------------------------------------------------------
# limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("spec, value, failed", [
    ({"max": 35},                 35.0,   False),
    ({"max": 35},                 35.001, True),
    ({"min": 60},                 60.0,   False),
    ({"min": 60},                 59.999, True),
    ({"min": 39.7, "max": 40.3},  39.699, True),
    ({"min": 39.7, "max": 40.3},  40.301, True),
    ({"min": 39.7, "max": 40.3},  40.0,   False),
])
def test_a_value_just_past_each_limit_fails(spec, value, failed):
    assert (chopamp.violation(spec, value) > 0) is failed


def test_a_limit_with_no_bound_is_an_error():
    with pytest.raises(SizingError):
        chopamp.violation({}, 1.0)


def test_the_worst_device_is_the_least_margin_in_either_order():
    raw = {"idd_ua": [30.0], "out_cm_error_mv": [-4.0], "r_unit_ohm": [5e3]}
    extra = {name: [1.0] for name in ("gm_ma1", "gm_mb1", "gm_mfp", "gm_mkp", "cgg_ma1", "cgg_mb1",
                                      "gds_chin_s1", "gds_chin_s3", "gds_chfb_s1", "gds_chfb_s3")}
    condition = spice.Condition("tt", "tt", 27, 1.8)
    first = chopamp.condense({**raw, **extra, "sat_ma1_mv": [80.0], "sat_ms1_mv": [40.0]}, condition)
    second = chopamp.condense({**raw, **extra, "sat_ma1_mv": [40.0], "sat_ms1_mv": [80.0]}, condition)
    assert (first["sat_device"], first["sat_min_mv"]) == ("ms1", 40.0)
    assert (second["sat_device"], second["sat_min_mv"]) == ("ma1", 40.0)
    assert first["cm_error_mv"] == 4.0


def test_a_run_without_margins_is_an_error():
    raw = {"idd_ua": [30.0], "out_cm_error_mv": [-4.0], "r_unit_ohm": [5e3]}
    with pytest.raises(SizingError, match="no saturation margin"):
        chopamp.condense(raw, spice.Condition("tt", "tt", 27, 1.8))


# ------------------------------------------------------------------------------
# hand figures
# ------------------------------------------------------------------------------

def test_sigma_k_at_the_plans_sink_areas():
    # section 4.5 of the plan: 860 and 430 um2 give 2.3 % at 3 sigma with nVt 26 mV
    filled = sizes()
    filled["tail"].update(w=10.0, l=2.15, a_fingers=40, b_fingers=20)
    value = chopamp.sigma_k_percent(filled, {"nfet_01v8": 3.356e-3})
    assert 3 * value == pytest.approx(2.29, abs=0.01)


def test_offset_of_pair_a_alone_by_hand():
    filled = sizes()
    figures = {"gm_ma1": 1e-5, "gm_mb1": 0.0, "gm_mfp": 0.0, "gm_mkp": 0.0}
    models = {"ma1": "nfet_01v8_lvt", "mb1": "nfet_01v8_lvt", "mfp": "pfet_01v8", "mkp": "nfet_01v8"}
    matching = {"nfet_01v8_lvt": 5.456e-3, "pfet_01v8": 5.856e-3, "nfet_01v8": 3.356e-3}
    area_a = filled["pair_a"]["w"] * filled["pair_a"]["l"] * filled["pair_a"]["fingers"]
    hand = 3e3 * math.sqrt(2) * 5.456e-3 / math.sqrt(area_a)
    assert chopamp.offset_3sigma_mv(filled, figures, models, matching) == pytest.approx(hand, rel=1e-9)


def test_offset_adds_the_folding_sources_by_their_gm():
    filled = sizes()
    models = {"ma1": "nfet_01v8_lvt", "mb1": "nfet_01v8_lvt", "mfp": "pfet_01v8", "mkp": "nfet_01v8"}
    matching = {"nfet_01v8_lvt": 5.456e-3, "pfet_01v8": 5.856e-3, "nfet_01v8": 3.356e-3}
    alone = chopamp.offset_3sigma_mv(filled, {"gm_ma1": 1e-5, "gm_mb1": 0.0, "gm_mfp": 0.0, "gm_mkp": 0.0},
                                     models, matching)
    folded = chopamp.offset_3sigma_mv(filled, {"gm_ma1": 1e-5, "gm_mb1": 0.0, "gm_mfp": 1e-5, "gm_mkp": 0.0},
                                      models, matching)
    fold = filled["fold"]
    term = 3e3 * math.sqrt(2) * 5.856e-3 / math.sqrt(fold["w"] * fold["l"] * fold["fingers"])
    assert folded == pytest.approx(math.hypot(alone, term), rel=1e-9)


def test_noise_efficiency_of_one_ideal_bipolar_transistor_is_one():
    # shot noise of a bipolar transistor at 10 uA and 27 degC, 2 q Ic / gm^2
    vt = 1.380649e-23 * 300.15 / 1.602176634e-19
    vn = math.sqrt(2 * 1.602176634e-19 * 10e-6) / (10e-6 / vt)
    assert chopamp.noise_efficiency(vn * 1e9, 10.0, 27) == pytest.approx(1.0, rel=1e-6)
    assert chopamp.noise_efficiency(2 * vn * 1e9, 10.0, 27) == pytest.approx(2.0, rel=1e-6)


def test_switch_figures_by_hand():
    filled = sizes()
    figures = {"gds_chin_s1": 2.5e-4, "gds_chin_s3": 1e-12, "gds_chfb_s1": 1e-12, "gds_chfb_s3": 5e-4,
               "r_unit_ohm": 5000.0, "cgg_ma1": 40e-15, "cgg_mb1": -40e-15}
    ron_in, ron_fb, loss_in, loss_fb = chopamp.switch_figures(filled, figures, 27)
    assert ron_in == pytest.approx(4000.0)
    assert ron_fb == pytest.approx(2000.0)
    junction = 1.380649e-23 * 300.15 / 1.602176634e-19 / 2e-6
    fraction = 4 * (4000.0 + junction) * 40e-15 * 20e3
    assert loss_in == pytest.approx(-20 * math.log10(1 - fraction))
    rf = filled["divider"]["rf_units"]
    fraction = 4 * (2000.0 + 5000.0 * rf / (1 + rf)) * 40e-15 * 20e3
    assert loss_fb == pytest.approx(-20 * math.log10(1 - fraction))


def test_row_estimate_matches_the_drawn_row():
    from jalon.prim.pair import DiffPair
    drawn = area.footprint(DiffPair("nfet_01v8_lvt", 4.8, 1.5, 16))
    assert area.row_area("nfet_01v8_lvt", 4.8, 1.5, 32) == pytest.approx(drawn, rel=1e-6)


def test_area_estimate_of_the_present_sizes():
    design = chopamp.Design(ROOT)
    models = chopamp.device_models(design.netlist(design.sizes))
    total = area.estimate(design.sizes, design.space.area, models)
    fixed = design.space.area
    assert total > fixed["routing_um2"] + 2 * fixed["isolated_quad_um2"] + fixed["clock_um2"] + 9984
    assert total < 40000


# ------------------------------------------------------------------------------
# conditions
# ------------------------------------------------------------------------------

def test_conditions_cover_every_row_and_crossing():
    design = chopamp.Design(ROOT)
    names = [condition.name for condition in design.conditions]
    assert names[:4] == ["tt", "ss_hot", "ff_cold", "ff_hot"]
    assert "ss_hot_vcm0.55" in names and "ss_hot_temp-40_vcm0.85" in names
    assert "ff_cold_temp85_vdd1.98" in names
    assert {"ss_hot_rlow", "hot_hv_ss"} <= set(names)
    assert len(names) == len(set(names)) == 9
    assert design.analyses["tt"] == {"noise", "loop"}
    assert design.analyses["ss_hot_vcm0.55"] == {"noise"}
    assert design.analyses["ff_cold_temp85_vdd1.98"] == set()
    hot = next(c for c in design.conditions if c.name == "ff_cold_temp85_vdd1.98")
    assert (hot.process, hot.temp, hot.vdd, hot.res) == ("ff", 85, 1.98, "low")


def test_condition_parameters_follow_the_deck_own():
    design = chopamp.Design(ROOT)
    condition = next(c for c in design.conditions if c.name == "ss_hot_vcm0.55")
    deck = chopamp.trial_deck(design.bench, "cells.spice", condition, "/kit", ["* lines"], design.sizes,
                              {"noise"})
    lines = deck.splitlines()
    assert lines.index(".param vcm = 0.55") > lines.index(".param phase_high = 0")
    assert lines.index(".param vcm = 0.55") < lines.index(".control")
    assert ".csparam do_noise = 1" in lines and ".csparam do_loop = 0" in lines
    assert "* lines" in lines and "* margins" not in lines


# ------------------------------------------------------------------------------
# first-stage common-mode loop
# ------------------------------------------------------------------------------

def test_the_cmfb_break_moves_only_the_folding_gates():
    design = chopamp.Design(ROOT)
    netlist = design.netlist(design.sizes)
    broken = chopamp.break_cmfb(netlist)
    folds = [line.split() for line in broken.splitlines() if line.startswith(("xmfp_", "xmfn_"))]
    assert folds and all(fields[2] == "vcmfb_fold" for fields in folds)
    diode = next(line.split() for line in broken.splitlines() if line.startswith("xmcd_"))
    assert diode[1:3] == ["vcmfb", "vcmfb"]
    body = broken[:broken.index(".ends chopamp")]
    assert "vcmfb_probe vcmfb_fold vcmfb dc 0 ac 0" in body and "icmfb_probe 0 vcmfb_fold dc 0 ac 0" in body


def test_a_schematic_without_folding_sources_cannot_be_broken():
    design = chopamp.Design(ROOT)
    netlist = design.netlist(design.sizes).replace("vcmfb vdd vdd", "vbp vdd vdd")
    with pytest.raises(SizingError, match="no folding sources"):
        chopamp.break_cmfb(netlist)


def judged(pm_cmfb):
    design = chopamp.Design(ROOT)
    figures = {"idd_ua": 30.0, "cm_error_mv": 1.0, "r_unit_ohm": 5e3, "temp": 27, "sat_min_mv": 80.0,
               "gm_ma1": 1e-4, "gm_mb1": 5e-5, "gm_mfp": 1e-5, "gm_mkp": 1e-5, "cgg_ma1": 1e-13, "cgg_mb1": 5e-14,
               "gds_chin_s1": 1e-2, "gds_chin_s3": 1e-9, "gds_chfb_s1": 1e-2, "gds_chfb_s3": 1e-9,
               "pm_cmfb_deg": pm_cmfb}
    trial = chopamp.Trial(0, design.sizes, {}, figures={"tt": figures}, area_um2=30000.0)
    models = chopamp.device_models(design.netlist(design.sizes))
    return {item[0]: item[4] for item in chopamp.judge(design, trial, models)}


@pytest.mark.parametrize("pm_cmfb, failed", [(30.0, False), (29.9, True)])
def test_the_cmfb_margin_just_past_its_limit_fails(pm_cmfb, failed):
    assert (judged(pm_cmfb)["tt.pm_cmfb_deg"] > 0) is failed


# ------------------------------------------------------------------------------
# Pareto front
# ------------------------------------------------------------------------------

class Scored:
    def __init__(self, number, noise, current, size):
        self.number, self.objective, self.area_um2 = number, noise, size
        self.figures = {"tt": {"idd_ua": current}}


@pytest.mark.parametrize("order", [1, -1])
def test_front_keeps_the_undominated_in_either_order(order):
    trials = [Scored(0, 30.0, 40.0, 30000.0), Scored(1, 31.0, 40.0, 30000.0),
              Scored(2, 29.0, 45.0, 30000.0), Scored(3, 30.0, 40.0, 29000.0)]
    front = study.pareto_front(trials[::order])
    assert sorted(trial.number for trial in front) == [2, 3]


# ------------------------------------------------------------------------------
# the command on bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("argv, message", [
    (["size", "chopclk"],                          "unknown block"),
    (["size", "chopamp", "--trials", "0"],         "at least 1"),
    (["size", "chopamp", "--trials", "-3"],        "at least 1"),
    (["size", "chopamp", "--sizes", str(CASES / "sizes_garbled.toml")], "unreadable"),
    (["size", "chopamp", "--sizes", str(CASES / "sizes_missing.toml")], "not found"),
    (["size", "chopamp", "--sizes", str(CASES / "sizes_no_tail.toml")], "no size 'tail"),
])
def test_bad_input_is_one_line_and_exit_2(capsys, argv, message):
    assert main([*argv, "--root", str(ROOT), "-o", "/nonexistent/size"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and message in err[0]


def test_a_study_with_no_feasible_trial_exits_non_zero(tmp_path, capsys, monkeypatch):
    def infeasible(design, number, point, folder, workers, conditions=None):
        trial = chopamp.Trial(number, design.space.apply(design.sizes, point), point)
        trial.errors, trial.reason = {"tt": "ngspice exit 1"}, "tt: ngspice exit 1"
        return trial
    monkeypatch.setattr(study, "evaluate", infeasible)
    assert main(["size", "chopamp", "--trials", "2", "--root", str(ROOT), "-o", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert "no trial is feasible" in err
    rows = (tmp_path / "trials.csv").read_text().splitlines()
    assert len(rows) == 3 and all(",no,tt: ngspice exit 1," in line for line in rows[1:])
    assert not (tmp_path / "best_sizes.toml").exists()


def test_a_failed_run_is_recorded_with_its_reason(tmp_path):
    design = chopamp.Design(ROOT)
    design.bench = design.bench.replace("xdut vdd 0 inp", "xdut vdd 0 nowhere inp")
    tt = [condition for condition in design.conditions if condition.name == "tt"]
    trial = chopamp.evaluate(design, 0, design.space.start(design.sizes), tmp_path, 1, tt)
    assert not trial.feasible and not trial.constraints
    assert trial.reason.startswith("tt: ")
    assert math.isinf(trial.objective)
    kept = tmp_path / "failed" / "trial_0000_tt"
    assert (kept / "run.log").is_file() and str(kept) in trial.reason
