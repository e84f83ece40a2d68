# ==============================================================================
# study.py    Optuna study, pymoo front and their records
# ==============================================================================

import csv
import math
import os
import sys
from pathlib import Path

from .chopamp import Design, evaluate
from .space import SizingError

FIGURES = ("vn_20k_nv", "idd_ua", "gain_db", "loop_gain_db", "pm_deg", "pm_cm_deg", "pm_cmfb_deg", "ugf_cmfb_khz",
           "cm_error_mv", "sat_min_mv", "sat_device", "ron_in_ohm", "ron_fb_ohm", "loss_in_db", "loss_fb_db")
PENALTY = 1e3


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def require(module):
    try:
        return __import__(module)
    except ImportError:
        raise SizingError(f"{module} is not installed; install the package with its size extra") from None


# ------------------------------------------------------------------------------
# records
# ------------------------------------------------------------------------------

def columns(design):
    names = ["trial", "feasible", "reason", "vn_worst_nv", "nef", "area_um2", "sigma_k_percent", "offset_3sigma_mv"]
    names += design.space.names()
    for condition in design.conditions:
        names += [f"{condition.name}.{figure}" for figure in FIGURES]
    return names


def row(design, trial):
    values = {"trial": trial.number, "feasible": "yes" if trial.feasible else "no", "reason": trial.reason,
              "vn_worst_nv": trial.objective, "nef": trial.nef, "area_um2": trial.area_um2,
              "sigma_k_percent": trial.sigma_k, "offset_3sigma_mv": trial.offset_mv}
    values.update(trial.point)
    for condition, figures in trial.figures.items():
        for figure in FIGURES:
            if figure in figures:
                values[f"{condition}.{figure}"] = figures[figure]
    return [cell(values.get(name, "")) for name in columns(design)]


def cell(value):
    if isinstance(value, float):
        return "" if math.isnan(value) else ("inf" if math.isinf(value) else f"{value:.6g}")
    return value


def write_sizes(path, trial, seed, count, command):
    lines = ["# " + "=" * 78,
             "# sizes.toml    device sizes of the chopamp block, um",
             "# " + "=" * 78,
             "",
             f"# Written by {command} (seed {seed}, {count} trials) from trial {trial.number},",
             "# the feasible trial of least worst-case noise. A finger count is the number",
             "# of unit devices drawn; w and l are those of one unit.",
             ""]
    for table, entries in trial.sizes.items():
        lines.append(f"[{table}]")
        width = max(len(key) for key in entries)
        for key, value in entries.items():
            text = str(value) if isinstance(value, int) else f"{value:g}" if value != int(value) else f"{value:.1f}"
            lines.append(f"{key:<{width}} = {text}")
        lines.append("")
    Path(path).write_text("\n".join(lines))


def plot_history(path, trials):
    require("matplotlib")
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=(7, 4))
    feasible = [trial for trial in trials if trial.feasible]
    other = [trial for trial in trials if not trial.feasible and math.isfinite(trial.objective)]
    axes.scatter([t.number for t in other], [t.objective for t in other], s=10, c="0.7", label="infeasible")
    axes.scatter([t.number for t in feasible], [t.objective for t in feasible], s=12, c="C0", label="feasible")
    best, line = math.inf, []
    for trial in trials:
        if trial.feasible:
            best = min(best, trial.objective)
        line.append(best)
    axes.step([t.number for t in trials], line, where="post", c="C3", label="best feasible")
    axes.set_xlabel("trial")
    axes.set_ylabel("worst input noise at 20 kHz (nV/rtHz)")
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


class Progress:
    def __init__(self, total, label):
        tqdm = require("tqdm").tqdm
        self.bar = tqdm(total=total, desc=label, unit="trial", file=sys.stderr, dynamic_ncols=True)
        self.best = math.inf

    def update(self, trial):
        if trial.feasible:
            self.best = min(self.best, trial.objective)
        best = f"{self.best:.2f} nV/rtHz" if math.isfinite(self.best) else "none"
        self.bar.set_postfix_str(f"best feasible {best}")
        self.bar.update(1)

    def close(self):
        self.bar.close()


# ------------------------------------------------------------------------------
# Optuna
# ------------------------------------------------------------------------------

def suggest(optuna_trial, variable):
    if variable.choices:
        return optuna_trial.suggest_categorical(variable.name, list(variable.choices))
    if variable.integral:
        return optuna_trial.suggest_int(variable.name, variable.low, variable.high, step=variable.step)
    return round(optuna_trial.suggest_float(variable.name, variable.low, variable.high, step=variable.step), 6)


def run_study(design, seed, trials, folder, jobs=None, conditions=None, progress=True):
    optuna = require("optuna")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = jobs or workers()

    # The study starts at the present sizes, so that TPE begins from a known point.
    sampler = optuna.samplers.TPESampler(seed=seed)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    study.enqueue_trial(design.space.start(design.sizes))
    done = []
    bar = Progress(trials, "size chopamp") if progress else None
    with open(folder / "trials.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns(design))
        for number in range(trials):
            optuna_trial = study.ask()
            point = {variable.name: suggest(optuna_trial, variable) for variable in design.space.variables}
            trial = evaluate(design, number, point, folder / "runs", jobs, conditions)
            optuna_trial.set_constraint("violation", total_violation(trial))
            value = trial.objective if math.isfinite(trial.objective) else PENALTY
            study.tell(optuna_trial, value)
            writer.writerow(row(design, trial))
            handle.flush()
            done.append(trial)
            if bar:
                bar.update(trial)
    if bar:
        bar.close()
    plot_history(folder / "noise.png", done)
    feasible = [trial for trial in done if trial.feasible]
    if not feasible:
        return done, None
    best = min(feasible, key=lambda trial: (trial.objective, trial.number))
    return done, best


# ------------------------------------------------------------------------------
# pymoo front
# ------------------------------------------------------------------------------

def run_pareto(design, seed, trials, folder, jobs=None, conditions=None, progress=True):
    require("pymoo")
    import numpy
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.core.problem import Problem
    from pymoo.optimize import minimize
    from pymoo.termination import get_termination

    folder = Path(folder)
    jobs = jobs or workers()
    variables = design.space.variables
    population = max(2, min(20, trials))
    generations = max(1, math.ceil(trials / population))
    evaluated = []
    bar = Progress(population * generations, "pareto chopamp") if progress else None

    class Sizing(Problem):
        def __init__(self):
            super().__init__(n_var=len(variables), n_obj=3, n_ieq_constr=1, xl=0.0, xu=1.0)

        def _evaluate(self, x, out, *args, **kwargs):
            objectives, constraints = [], []
            for vector in x:
                point = {variable.name: variable.snap(value) for variable, value in zip(variables, vector)}
                trial = evaluate(design, len(evaluated), point, folder / "runs", jobs, conditions)
                evaluated.append(trial)
                if bar:
                    bar.update(trial)
                if trial.constraints:
                    objectives.append([trial.objective, worst_current(trial), trial.area_um2])
                else:
                    objectives.append([PENALTY, PENALTY, PENALTY * 100])
                constraints.append([total_violation(trial)])
            out["F"] = numpy.array(objectives)
            out["G"] = numpy.array(constraints)

    algorithm = NSGA2(pop_size=population)
    minimize(Sizing(), algorithm, get_termination("n_gen", generations), seed=seed, verbose=False)
    if bar:
        bar.close()
    front = pareto_front([trial for trial in evaluated if trial.feasible])
    write_front(folder, design, front)
    return evaluated, front


def total_violation(trial):
    # the sum of what fails, or the least slack when nothing does; a failed run counts as far off
    if not trial.constraints:
        return PENALTY
    violations = trial.violations()
    failed = [value for value in violations if value > 0]
    return sum(failed) if failed else max(violations)


def worst_current(trial):
    return max(figures["idd_ua"] for figures in trial.figures.values())


def dominates(first, second):
    return all(a <= b for a, b in zip(first, second)) and any(a < b for a, b in zip(first, second))


def pareto_front(trials):
    scores = {trial.number: (trial.objective, worst_current(trial), trial.area_um2) for trial in trials}
    front = [trial for trial in trials
             if not any(dominates(scores[other.number], scores[trial.number]) for other in trials)]
    return sorted(front, key=lambda trial: (scores[trial.number], trial.number))


def write_front(folder, design, front):
    with open(folder / "pareto.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["trial", "vn_worst_nv", "idd_worst_ua", "area_um2", "nef", *design.space.names()])
        for trial in front:
            writer.writerow([trial.number, cell(trial.objective), cell(worst_current(trial)), cell(trial.area_um2),
                             cell(trial.nef), *[trial.point[name] for name in design.space.names()]])
    require("matplotlib")
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=(6, 4))
    if front:
        points = axes.scatter([worst_current(t) for t in front], [t.objective for t in front],
                              c=[t.area_um2 for t in front], cmap="viridis")
        figure.colorbar(points, label="area estimate (um2)")
    axes.set_xlabel("worst supply current (uA)")
    axes.set_ylabel("worst input noise at 20 kHz (nV/rtHz)")
    axes.set_title(f"feasible front, {len(front)} points")
    figure.tight_layout()
    figure.savefig(folder / "pareto.png", dpi=100)
    pyplot.close(figure)
