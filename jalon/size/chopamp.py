# ==============================================================================
# chopamp.py    one sizing trial of chopamp: runs, figures, constraints
# ==============================================================================

import math
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from .. import spice
from ..blocks import schematic
from .space import SizingError, Space, get_size, read_toml

BOLTZMANN   = 1.380649e-23
CHARGE      = 1.602176634e-19
CHOP_HZ     = 20e3
JUNCTION_A  = 2e-6
NVT_COLD_V  = 0.026

# locked rows that a trial gives, and the trial figure that stands for each
ROWS = {
    "noise":           "vn_20k_nv",
    "noise_cm_low":    "vn_20k_nv",
    "noise_cm_high":   "vn_20k_nv",
    "current":         "idd_ua",
    "current_hot":     "idd_ua",
    "phase_margin":    "pm_deg",
    "cm_phase_margin": "pm_cm_deg",
    "startup_cm":      "cm_error_mv",
    "startup_cm_hot":  "cm_error_mv",
    "area":            "area_um2",
}

# the analysis each figure needs beyond the operating point
ANALYSES = {"vn_20k_nv": "noise", "pm_deg": "loop", "pm_cm_deg": "loop", "cm_error_mv": None, "idd_ua": None,
            "area_um2": None}
PRINTED  = {None: ("idd_ua", "out_cm_error_mv", "r_unit_ohm"), "noise": ("gain_db", "vn_20k_nv"),
            "loop": ("pm_deg", "pm_cm_deg", "loop_gain_db", "pm_cmfb_deg")}


# ==============================================================================
# the design and its conditions
# ==============================================================================

class Design:
    def __init__(self, root="."):
        root = Path(root)
        folder = root / "design" / "chopamp"
        self.root     = root
        self.folder   = folder
        self.template = read_text(folder / "chopamp.spice")
        self.clock    = read_text(folder / "clock.spice")
        self.sizes    = read_toml(folder / "sizes.toml", "sizes file")
        self.space    = Space(folder / "space.toml")
        self.bench    = read_text(root / "benches" / "size_trial.sp")
        self.limits   = read_toml(root / "signoff" / "chopamp.limits.toml", "limits file")
        self.rows     = read_rows(self.limits)
        self.conditions, self.analyses = make_conditions(self.limits, self.rows, self.space)
        try:
            self.matching = read_matching(spice.kit_folder())
        except spice.SimulationError as error:
            raise SizingError(str(error)) from None
        if "* margins" not in self.bench.splitlines():
            raise SizingError("benches/size_trial.sp has no line '* margins'")

    def netlist(self, sizes, merge=True):
        # A trial's schematic holds each finger group as one kit device of m fingers, which
        # loads in a third less time and gives the nominal operating point of the finger-by-
        # finger schematic that make writes; the kit devices then report group totals.
        try:
            return schematic.fill(self.template, sizes, merge=merge) + "\n" + self.clock
        except schematic.SchematicError as error:
            raise SizingError(str(error)) from None


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise SizingError(f"{path}: {error.strerror or error}") from None


def read_rows(limits):
    rows = {}
    specs = {spec.get("name"): spec for spec in limits.get("spec", [])}
    for name in ROWS:
        if name not in specs:
            raise SizingError(f"the limits file has no row {name}")
        spec = specs[name]
        if "min" not in spec and "max" not in spec:
            raise SizingError(f"row {name} has neither min nor max")
        rows[name] = spec
    return rows


def condition_name(corner, at):
    return corner + "".join(f"_{key}{value:g}" for key, value in sorted(at.items()))


def make_conditions(limits, rows, space):
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    if not corners:
        raise SizingError("the limits file has no corners")
    conditions, analyses = {}, {}
    for name, spec in rows.items():
        if name == "area":
            continue
        for corner in spec.get("corners", list(corners)):
            if corner not in corners:
                raise SizingError(f"row {name} names an unknown corner {corner}")
            at = dict(spec.get("at", {}))
            unknown = set(at) - {"temp", "vdd", "vcm"}
            if unknown:
                raise SizingError(f"row {name}: cannot run 'at' keys {', '.join(sorted(unknown))}")
            base = corners[corner]
            condition = spice.Condition(condition_name(corner, at), base["process"], at.get("temp", base["temp"]),
                                        at.get("vdd", base["vdd"]), base.get("res", "nominal"),
                                        (("vcm", at["vcm"]),) if "vcm" in at else ())
            add_condition(conditions, analyses, condition, [ANALYSES[ROWS[name]]])
    for crossing in space.crossings:
        try:
            condition = spice.Condition(crossing["name"], crossing["process"], crossing["temp"], crossing["vdd"],
                                        crossing.get("res", "nominal"))
            wanted = crossing["analyses"]
        except KeyError as missing:
            raise SizingError(f"a crossing has no {missing.args[0]}") from None
        if not set(wanted) <= {"noise", "loop"}:
            raise SizingError(f"crossing {crossing['name']}: analyses are noise and loop")
        add_condition(conditions, analyses, condition, wanted)
    return list(conditions.values()), analyses


def add_condition(conditions, analyses, condition, wanted):
    # one run a condition, whichever rows and crossings ask for it
    key = (condition.process, condition.temp, condition.vdd, condition.res, condition.params)
    if key not in conditions:
        conditions[key] = condition
    name = conditions[key].name
    analyses.setdefault(name, set()).update(kind for kind in wanted if kind)


def read_matching(kit):
    # sigma(Vth) of one device is the kit's constant over sqrt(W L), in V um
    text = read_text(Path(kit) / "continuous" / "models_global.spice")
    found = dict(re.findall(r"sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*([-+.\deE]+)", text))
    matching = {}
    for device in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"):
        if device not in found:
            raise SizingError(f"the kit gives no matching constant for {device}")
        matching[device] = float(found[device])
    return matching


# ==============================================================================
# decks
# ==============================================================================

def break_cmfb(netlist):
    # The first-stage common-mode loop has no node of its own to probe, so the trial
    # moves the folding-source gates onto vcmfb_fold and joins it to vcmfb through a
    # Tian probe pair. Its diode xmcd stays on vcmfb, on the driving side.
    lines = netlist.splitlines()
    moved = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 2 and re.fullmatch(r"xmf[pn]_\d+", fields[0]) and fields[2] == "vcmfb":
            fields[2] = "vcmfb_fold"
            lines[index] = " ".join(fields)
            moved += 1
    end = next((index for index, line in enumerate(lines) if line.strip().lower() == ".ends chopamp"), None)
    if moved < 2 or end is None:
        raise SizingError("the schematic has no folding sources xmfp and xmfn on vcmfb to break")
    lines[end:end] = ["vcmfb_probe vcmfb_fold vcmfb dc 0 ac 0", "icmfb_probe 0 vcmfb_fold dc 0 ac 0"]
    return "\n".join(lines) + "\n"


def device_models(netlist):
    models = dict(re.findall(r"^x(\w+?)_1 \S+ \S+ \S+ \S+ sky130_fd_pr__(\w+)", netlist, re.M))
    quad = re.search(r"^\.subckt chquad_out .*?^xs1_1 \S+ \S+ \S+ \S+ sky130_fd_pr__(\w+)", netlist, re.M | re.S)
    if quad is None:
        raise SizingError("the schematic has no chquad_out with a switch xs1")
    models["chout_s1"] = quad.group(1)
    return models


def probe(path, model, parameter):
    return f"@m.{path}.msky130_fd_pr__{model}[{parameter}]"


def margin_lines(netlist, devices):
    models = device_models(netlist)
    quads = dict(re.findall(r"^xs(1|3)_1 \S+ \S+ \S+ \S+ sky130_fd_pr__(\w+)", netlist, re.M))
    lines = []
    for name in devices:
        if name not in models:
            raise SizingError(f"listed device x{name} is not in the schematic")
        path = f"xdut.x{name}_1"
        vds, vdsat = probe(path, models[name], "vds"), probe(path, models[name], "vdsat")
        lines.append(f"let sat_{name}_mv = 1e3 * ({vds} - {vdsat})")
        lines.append(f'echo "sat_{name}_mv = $&sat_{name}_mv"')
    for name in ("ma1", "mb1", "mfp", "mkp"):
        lines.append(f"let gm_{name} = {probe(f'xdut.x{name}_1', models[name], 'gm')}")
        lines.append(f'echo "gm_{name} = $&gm_{name}"')
    for name in ("ma1", "mb1"):
        lines.append(f"let cgg_{name} = {probe(f'xdut.x{name}_1', models[name], 'cgg')}")
        lines.append(f'echo "cgg_{name} = $&cgg_{name}"')
    for quad in ("xchin", "xchfb"):
        for switch in ("1", "3"):
            name = f"gds_{quad[1:]}_s{switch}"
            lines.append(f"let {name} = {probe(f'xdut.{quad}.xs{switch}_1', quads[switch], 'gds')}")
            lines.append(f'echo "{name} = $&{name}"')
    return lines


def trial_deck(bench, netlist_path, condition, kit, lines, sizes, analyses):
    params = list(condition.params)
    if not any(name == "vcm" for name, _ in params):
        params.append(("vcm", -1))
    params += [("unit_w", get_size(sizes, "divider.w")), ("unit_l", get_size(sizes, "divider.l"))]
    body = bench.splitlines()
    title, rest = body[0], body[1:]
    control = next((index for index, line in enumerate(rest) if line.strip().lower() == ".control"), None)
    if control is None:
        raise SizingError("benches/size_trial.sp has no .control section")
    # the condition's parameters come after the deck's own, since the later .param wins
    overrides = [f".param {name} = {value:g}" for name, value in params]
    overrides += [f".csparam do_{kind} = {int(kind in analyses)}" for kind in ("noise", "loop")]
    rest = rest[:control] + overrides + rest[control:]
    rest = [line if line != "* margins" else "\n".join(lines) for line in rest]
    header = condition.header(kit, parameters=False)
    return "\n".join([title, header, f".include {netlist_path}", *rest]) + "\n"


# ==============================================================================
# one trial
# ==============================================================================

@dataclass
class Trial:
    number:     int
    sizes:      dict
    point:      dict
    figures:    dict = field(default_factory=dict)
    errors:     dict = field(default_factory=dict)
    constraints: list = field(default_factory=list)
    objective:  float = math.inf
    nef:        float = math.nan
    area_um2:   float = math.nan
    sigma_k:    float = math.nan
    offset_mv:  float = math.nan
    reason:     str = ""

    @property
    def feasible(self):
        return not self.errors and bool(self.constraints) and all(item[4] <= 0 for item in self.constraints)

    def violations(self):
        return [item[4] for item in self.constraints]


def simulate(design, sizes, folder, workers, conditions=None, number=0):
    conditions = conditions or design.conditions
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = design.netlist(sizes)
    cells = folder / "chopamp.spice"
    cells.write_text(break_cmfb(netlist))
    lines = margin_lines(netlist, design.space.margin["devices"])
    kit = spice.kit_folder()
    jobs = []
    for condition in conditions:
        analyses = design.analyses[condition.name]
        deck = trial_deck(design.bench, cells.resolve(), condition, kit, lines, sizes, analyses)
        expect = PRINTED[None] + sum((PRINTED[kind] for kind in sorted(analyses)), ())
        jobs.append((deck, folder / condition.name, expect))
    results = spice.run_all(jobs, workers)
    figures, errors = {}, {}
    for condition, result in zip(conditions, results):
        if isinstance(result, Exception):
            # the run folders serve the next trial, so a failed run's deck and log are kept apart
            kept = folder / "failed" / f"trial_{number:04d}_{condition.name}"
            kept.mkdir(parents=True, exist_ok=True)
            for name in ("run.sp", "run.log"):
                if (folder / condition.name / name).is_file():
                    shutil.copy(folder / condition.name / name, kept / name)
            errors[condition.name] = str(result).replace(str(folder / condition.name), str(kept))
        else:
            figures[condition.name] = condense(result, condition)
    return figures, errors


def condense(raw, condition):
    figures = {
        "idd_ua":       raw["idd_ua"][0],
        "cm_error_mv":  abs(raw["out_cm_error_mv"][0]),
        "r_unit_ohm":   raw["r_unit_ohm"][0],
        "temp":         condition.temp,
    }
    for name in ("vn_20k_nv", "gain_db", "pm_deg", "pm_cm_deg", "loop_gain_db", "loop_gain_100hz_db", "ugf_khz",
                 "pm_cmfb_deg", "loop_cmfb_db", "ugf_cmfb_khz"):
        if name in raw:
            figures[name] = raw[name][0]
    margins = {name[4:-3]: values[0] for name, values in raw.items() if name.startswith("sat_")}
    if not margins:
        raise SizingError(f"{condition.name}: no saturation margin printed")
    worst = min(margins, key=lambda name: (margins[name], name))
    figures["sat_min_mv"], figures["sat_device"], figures["margins"] = margins[worst], worst, margins
    for name in ("gm_ma1", "gm_mb1", "gm_mfp", "gm_mkp", "cgg_ma1", "cgg_mb1",
                 "gds_chin_s1", "gds_chin_s3", "gds_chfb_s1", "gds_chfb_s3"):
        if name not in raw:
            raise SizingError(f"{condition.name}: {name} not printed")
        figures[name] = raw[name][0]
    return figures


# ------------------------------------------------------------------------------
# hand figures
# ------------------------------------------------------------------------------

def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def noise_efficiency(vn_nv, idd_ua, temp):
    # vn over the noise of one ideal bipolar transistor carrying the whole supply
    # current, 4kT Vt / (2 I), so that such a transistor scores 1
    kelvin = temp + 273.15
    reference = math.sqrt(4 * BOLTZMANN * kelvin * thermal_voltage(temp) / (2 * idd_ua * 1e-6))
    return vn_nv * 1e-9 / reference


def sigma_k_percent(sizes, matching):
    area_a = get_size(sizes, "tail.w") * get_size(sizes, "tail.l") * get_size(sizes, "tail.a_fingers")
    area_b = get_size(sizes, "tail.w") * get_size(sizes, "tail.l") * get_size(sizes, "tail.b_fingers")
    return 100 * matching["nfet_01v8"] * math.sqrt(1 / area_a + 1 / area_b) / NVT_COLD_V


def offset_3sigma_mv(sizes, figures, models, matching):
    # pair A, pair B over k, folding sources and NMOS sinks, each pair's difference referred to pair A
    def pair_sigma(device, w, l, fingers):
        return math.sqrt(2) * matching[device] / math.sqrt(w * l * fingers)
    # gm of each device group, as the merged trial schematic reports it
    fingers_a, fingers_b = get_size(sizes, "pair_a.fingers"), get_size(sizes, "pair_b.fingers")
    gm_a, gm_b, gm_f, gm_k = (figures[name] for name in ("gm_ma1", "gm_mb1", "gm_mfp", "gm_mkp"))
    terms = [
        pair_sigma(models["ma1"], get_size(sizes, "pair_a.w"), get_size(sizes, "pair_a.l"), fingers_a),
        pair_sigma(models["mb1"], get_size(sizes, "pair_b.w"), get_size(sizes, "pair_b.l"), fingers_b) * gm_b / gm_a,
        pair_sigma(models["mfp"], get_size(sizes, "fold.w"), get_size(sizes, "fold.l"),
                   get_size(sizes, "fold.fingers")) * gm_f / gm_a,
        pair_sigma(models["mkp"], get_size(sizes, "sink.w"), get_size(sizes, "sink.l"),
                   get_size(sizes, "sink.fingers")) * gm_k / gm_a,
    ]
    return 3e3 * math.sqrt(sum(term * term for term in terms))


def switch_figures(sizes, figures, condition_temp):
    # on-resistance of one switch of CH_in and CH_fb, and the gain loss 4 (Ron + Rsource) Cgate fch,
    # from the group totals of gds and cgg that the merged trial schematic reports
    ron_in = 1 / max(figures["gds_chin_s1"], figures["gds_chin_s3"])
    ron_fb = 1 / max(figures["gds_chfb_s1"], figures["gds_chfb_s3"])
    junction = thermal_voltage(condition_temp) / JUNCTION_A
    rf = get_size(sizes, "divider.rf_units")
    divider = figures["r_unit_ohm"] * rf / (1 + rf)
    gate_a = abs(figures["cgg_ma1"])
    gate_b = abs(figures["cgg_mb1"])
    loss_in = loss_db(4 * (ron_in + junction) * gate_a * CHOP_HZ)
    loss_fb = loss_db(4 * (ron_fb + divider) * gate_b * CHOP_HZ)
    return ron_in, ron_fb, loss_in, loss_fb


def loss_db(fraction):
    if fraction >= 1:
        return math.inf
    return -20 * math.log10(1 - fraction)


# ------------------------------------------------------------------------------
# judging a trial
# ------------------------------------------------------------------------------

def violation(spec, value):
    # above zero when the value lies outside the row's min or max
    terms = []
    if "max" in spec:
        terms.append(value - spec["max"])
    if "min" in spec:
        terms.append(spec["min"] - value)
    if not terms:
        raise SizingError("a constraint has neither min nor max")
    return max(terms)


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    return f"<= {spec['max']:g}" if "max" in spec else f">= {spec['min']:g}"


def judge(design, trial, models):
    limits = design.space.limits
    margin_limit = design.space.margin["limit_mv"]
    constraints = []

    def hold(name, value, spec, scale):
        constraints.append((name, value, limit_text(spec), spec, violation(spec, value) / scale))

    for condition in design.conditions:
        figures = trial.figures.get(condition.name)
        if figures is None:
            continue
        where = condition.name
        for row, figure in ROWS.items():
            if figure in figures and row in ("noise", "current", "phase_margin", "cm_phase_margin", "startup_cm"):
                spec = {key: design.rows[row][key] for key in ("min", "max") if key in design.rows[row]}
                hold(f"{where}.{row}", figures[figure], spec, abs(spec.get("max", spec.get("min"))))
        low, high = limits["gain_db"]
        if "gain_db" in figures:
            hold(f"{where}.gain_db", figures["gain_db"], {"min": low, "max": high}, 1)
        if "loop_gain_db" in figures:
            hold(f"{where}.loop_gain_db", figures["loop_gain_db"], {"min": limits["loop_gain_db"]},
                 limits["loop_gain_db"])
        if "pm_cmfb_deg" in figures:
            hold(f"{where}.pm_cmfb_deg", figures["pm_cmfb_deg"], {"min": limits["cmfb_phase_margin_deg"]},
                 limits["cmfb_phase_margin_deg"])
        hold(f"{where}.sat_min_mv", figures["sat_min_mv"], {"min": margin_limit}, 1000)
        ron_in, ron_fb, loss_in, loss_fb = switch_figures(trial.sizes, figures, condition.temp)
        figures.update(ron_in_ohm=ron_in, ron_fb_ohm=ron_fb, loss_in_db=loss_in, loss_fb_db=loss_fb)
        hold(f"{where}.ron_in_ohm", ron_in, {"max": limits["switch_ron_ohm"]}, limits["switch_ron_ohm"])
        hold(f"{where}.ron_fb_ohm", ron_fb, {"max": limits["switch_ron_ohm"]}, limits["switch_ron_ohm"])
        hold(f"{where}.loss_in_db", loss_in, {"max": limits["switch_loss_db"]}, limits["switch_loss_db"])
        hold(f"{where}.loss_fb_db", loss_fb, {"max": limits["switch_loss_db"]}, limits["switch_loss_db"])

    trial.sigma_k = sigma_k_percent(trial.sizes, design.matching)
    hold("sigma_k_percent", trial.sigma_k, {"max": limits["sigma_k_percent"]}, limits["sigma_k_percent"])
    typical = trial.figures.get("tt")
    if typical is not None:
        trial.offset_mv = offset_3sigma_mv(trial.sizes, typical, models, design.matching)
        hold("offset_3sigma_mv", trial.offset_mv, {"max": limits["offset_3sigma_mv"]}, limits["offset_3sigma_mv"])
    area_spec = {key: design.rows["area"][key] for key in ("min", "max") if key in design.rows["area"]}
    hold("area_um2", trial.area_um2, area_spec, area_spec["max"])
    return constraints


def evaluate(design, number, point, folder, workers, conditions=None):
    from .area import estimate
    sizes = design.space.apply(design.sizes, point)
    trial = Trial(number, sizes, dict(point))
    try:
        netlist = design.netlist(sizes)
        models = device_models(netlist)
        trial.area_um2 = estimate(sizes, design.space.area, models)
        trial.figures, trial.errors = simulate(design, sizes, folder, workers, conditions, number)
    except (SizingError, spice.SimulationError) as error:
        trial.errors = {"trial": str(error)}
        trial.reason = f"trial: {error}"
        return trial
    if trial.errors:
        name, message = next(iter(trial.errors.items()))
        trial.reason = f"{name}: {message}"
        return trial
    try:
        trial.constraints = judge(design, trial, models)
    except (KeyError, SizingError, ZeroDivisionError, ValueError) as error:
        trial.errors = {"judge": str(error)}
        trial.reason = f"judge: {error}"
        return trial
    noise = {name: figures["vn_20k_nv"] for name, figures in trial.figures.items() if "vn_20k_nv" in figures}
    worst = max(noise, key=lambda name: (noise[name], name))
    trial.objective = noise[worst]
    figures = trial.figures[worst]
    trial.nef = noise_efficiency(noise[worst], figures["idd_ua"], figures["temp"])
    failed = [item for item in trial.constraints if item[4] > 0]
    if failed:
        worst_item = max(failed, key=lambda item: (item[4], item[0]))
        trial.reason = f"{worst_item[0]} = {worst_item[1]:.4g}, limit {worst_item[2]}"
        if len(failed) > 1:
            trial.reason += f" and {len(failed) - 1} more"
    return trial
