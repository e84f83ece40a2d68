# ==============================================================================
# noise_table.py    device-by-device input noise of the chopamp schematic
# ==============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from jalon import spice  # noqa: E402

DESIGN = ROOT / "design" / "chopamp"
CLOCK = DESIGN / "clock.spice"
SIZES = DESIGN / "sizes.toml"
BUILD = ROOT / "build" / "study" / "noise"
KIT = "sky130A/libs.tech/combined/sky130.lib.spice"
CONTINUOUS = "sky130A/libs.tech/combined/continuous"

FREQUENCY = 20e3
TOLERANCE = 0.02

CONDITIONS = [
    # name      section  temp  vdd   vcm    parameter files after the section
    ("tt",      "tt",     27,  1.80, 0.700, ()),
    ("ss_hot",  "ss",     85,  1.62, 0.592, ("parameters_res_high.spice", "parameters_cap_high.spice")),
]

BLOCKS = [
    ("pair A",          ("xma1", "xma2")),
    ("pair B",          ("xmb1", "xmb2")),
    ("folding sources", ("xmfp", "xmfn")),
    ("PMOS cascodes",   ("xmcp", "xmcn")),
    ("NMOS sinks",      ("xmkp", "xmkn")),
    ("NMOS cascodes",   ("xmnp", "xmnn")),
    ("CH_in switches",  ("xchin",)),
    ("CH_fb switches",  ("xchfb",)),
    ("divider Rg",      ("xrg1", "xrg2")),
    ("divider Rf",      ("xrfp", "xrfn")),
    ("CMFB",            ("xmc1", "xmc2", "xmc3", "xmc4", "xmc5", "xmc6", "xmcd")),
    ("servo",           ("xmsd", "xmsp", "xmsn", "xms1", "xms2", "xms3", "xms4", "xms5")),
    ("bias",            ("xmb0", "xmbk", "xrb", "xmp0", "xmp1", "xmu1", "xmu2", "xmu3", "xmpt", "xmdt",
                         "xmpn", "xmdn", "xmpc", "xmdc", "xmnq", "xmdq", "xmpr", "xmdr")),
]
OTHERS = "others"
PROBE = "xunit"

PLAN = [
    # row of section 4.6                               tt    ss_hot  blocks
    ("pair A, two devices at 6 uA",                  18.7,  22.0,  ("pair A",)),
    ("pair B, referred by 1/k",                      13.2,  15.6,  ("pair B",)),
    ("folding PMOS sources, L 8 um",                 12.0,  14.0,  ("folding sources",)),
    ("NMOS cascoded sinks",                           5.0,   6.0,  ("NMOS sinks", "NMOS cascodes")),
    ("CH_in, two switches",                           5.8,   6.3,  ("CH_in switches",)),
    ("CH_fb, two switches, referred by 1/k",          2.9,   3.2,  ("CH_fb switches",)),
    ("divider, referred by 1/k",                      9.0,   9.9,  ("divider Rg", "divider Rf")),
    ("not in the plan",                               0.0,   0.0,  ("PMOS cascodes", "CMFB", "servo", "bias",
                                                                    OTHERS)),
    ("total",                                        28.2,  33.0,  None),
]

# device     sizes.toml fingers    instance and model of one finger
OPERATING = [
    ("pair_a",  "pair_a.fingers",  "xma1_1",        "nfet_01v8_lvt"),
    ("pair_b",  "pair_b.fingers",  "xmb1_1",        "nfet_01v8_lvt"),
    ("fold",    "fold.fingers",    "xmfp_1",        "pfet_01v8"),
    ("pcas",    "pcas.fingers",    "xmcp_1",        "pfet_01v8_lvt"),
    ("ncas",    "ncas.fingers",    "xmnp_1",        "nfet_01v8"),
    ("sink",    "sink.fingers",    "xmkp_1",        "nfet_01v8"),
    ("ch_in",   "ch_in.fingers",   "xchin.xs1_1",   "nfet_01v8_lvt"),
    ("ch_fb",   "ch_in.fingers",   "xchfb.xs1_1",   "nfet_01v8_lvt"),      # CH_fb is a chquad_in too
]

STANDIN = """\
* chopper clock stand-in, ph1 asserted, ph2 low, phase held at vss
.subckt chopclk vdd vss clk phase ph1 ph2 ph1d ph2d
rphase phase vss 1k
rph1   ph1   vdd 1
rph2   ph2   vss 1
rph1d  ph1d  vdd 1
rph2d  ph2d  vss 1
.ends chopclk
"""

DECK = Template("""\
* noise_table: $name, input noise of the chopamp schematic at 20 kHz

.lib $kit $section
$parameters
.temp $temp
.param vdd = $vdd
.param vcm = $vcm
.include ../chopamp.spice

* supply and clock held low
Vdd vdd 0 {vdd}
Vclk clk 0 0

* ideal source at the input common mode, as in the noise testbench
Bcm  cm  0 V = {vcm}
Bp   bp  0 V = v(cm)
Bn   inn 0 V = v(cm)
Vsig inp bp dc 0 ac 1

* block, output joined to the divider top
xdut vdd 0 inp inn outp outn outp outn clk chopamp
Cp outp 0 2p
Cn outn 0 2p

* The kit's resistance figure of an instance leaves out its temperature coefficients, so one
* divider unit stands apart at 1 V. Its noise does not reach the output.
Vunit unit 0 1
xunit unit 0 0 sky130_fd_pr__res_high_po W=$unit_w L=$unit_l

* phase low, the first case of the noise testbench
.nodeset v(xdut.phase) = 0
.options reltol = 1e-5 vntol = 1e-9 abstol = 1e-14

.control
op
let vcm_v = v(cm)
let source_a_v = v(xdut.sa)
$probes
print vcm_v source_a_v $printed

* With one frequency point ngspice makes no integrated-noise plot, so the spectrum is named
* as noise1 rather than reached with 'setplot previous'.
noise v(outp, outn) vsig lin 1 20k 20k 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata spectrum.txt all
.endc
.end
""")

QUANTITIES = ("id", "gm", "gds", "vds", "vdsat")

MOS_WHOLE = re.compile(r"^onoise\.m\.(?P<path>.+)\.msky130_fd_pr__[a-z0-9_]+$")
MOS_PART = re.compile(r"^onoise\.m\.(?P<path>.+)\.msky130_fd_pr__[a-z0-9_]+\.(?P<part>\w+)$")
RES_WHOLE = re.compile(r"^onoise_r\.(?P<path>.+)$")
RES_PART = re.compile(r"_(?:thermal|1overf)$")


class RunError(Exception):
    pass


# ------------------------------------------------------------------------------
# schematic
# ------------------------------------------------------------------------------

def build_schematic(folder):
    clock = CLOCK
    if not clock.is_file():
        clock = folder / "chopclk_standin.spice"
        clock.write_text(STANDIN)
    python = ROOT / ".venv" / "bin" / "python"
    python = python if python.is_file() else Path(sys.executable)
    result = subprocess.run([str(python), "-m", "jalon.blocks.schematic", str(folder / "chopamp.spice"),
                             str(clock)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"schematic: {result.stderr.strip() or result.stdout.strip()}")
    return clock


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip()
        inputs = [str(path) for path in (SIZES, DESIGN / "chopamp.spice", CLOCK)]
        changed = subprocess.run(["git", "status", "--porcelain", "--", *inputs], cwd=ROOT,
                                 capture_output=True, text=True).stdout.split("\n")
    except OSError:
        return "no git revision"
    changed = [line[3:] for line in changed if line.strip()]
    return f"commit {commit or 'unknown'}" + (f", changed in the work tree {' '.join(changed)}" if changed else "")


def finger_count(sizes, key):
    value = sizes
    for part in key.split("."):
        value = value[part]
    return value


# ------------------------------------------------------------------------------
# one condition
# ------------------------------------------------------------------------------

class Condition:
    def __init__(self, spec, sizes):
        self.name, self.section, self.temp, self.vdd, self.vcm, self.parameter_files = spec
        self.sizes = sizes
        self.figures = {}
        self.spectrum = {}
        self.devices = {}
        self.parts = {}
        self.inoise = None
        self.onoise = None
        self.error = None
        self.seconds = 0.0

    def deck(self, pdk_root):
        parameters = "\n".join(f".include {pdk_root}/{CONTINUOUS}/{name}" for name in self.parameter_files)
        if parameters:
            parameters = ("* The combined library has no ss section with res and cap high, so their parameter files\n"
                          "* follow it. The kit's subcircuits read the later values when they are expanded.\n"
                          + parameters)
        probes, printed = [], []
        for device, _, instance, model in OPERATING:
            reference = f"@m.xdut.{instance}.msky130_fd_pr__{model}"
            for quantity in QUANTITIES:
                probes.append(f"let {device}_{quantity} = {reference}[{quantity}]")
                printed.append(f"{device}_{quantity}")
        probes.append("let rg_unit_ohm = -1 / i(vunit)")
        printed.append("rg_unit_ohm")
        divider = self.sizes["divider"]
        return DECK.substitute(name=self.name, kit=f"{pdk_root}/{KIT}", section=self.section,
                               unit_w=divider["w"], unit_l=divider["l"],
                               parameters=parameters, temp=self.temp, vdd=f"{self.vdd:.2f}",
                               vcm=f"{self.vcm:.3f}", probes="\n".join(probes), printed=" ".join(printed))

    def run(self, folder, pdk_root):
        start = time.monotonic()
        try:
            self.simulate(folder / self.name, pdk_root)
            self.group()
        except RunError as error:
            self.error = str(error)
        self.seconds = time.monotonic() - start
        return self

    def simulate(self, folder, pdk_root):
        shutil.rmtree(folder, ignore_errors=True)
        wanted = ["vcm_v", "source_a_v", "rg_unit_ohm"]
        wanted += [f"{device}_{quantity}" for device, *_ in OPERATING for quantity in QUANTITIES]
        try:
            figures = spice.run(self.deck(pdk_root), folder, wanted, deck_name="noise_table",
                                settings=("set ngbehavior=hsa",), timeout=600)
        except spice.SimulationError as error:
            raise RunError(str(error)) from None
        self.figures = {name: values[-1] for name, values in figures.items()}
        self.read_spectrum(folder / "spectrum.txt")

    def read_spectrum(self, path):
        try:
            names, values, *_ = path.read_text().splitlines()
        except (OSError, ValueError):
            raise RunError("no spectrum written")
        names, values = names.split(), values.split()
        if len(names) != len(values):
            raise RunError("spectrum header and values differ in length")
        spectrum = {}
        for name, value in zip(names, values):
            try:
                spectrum[name] = float(value)
            except ValueError:
                raise RunError(f"unreadable value {value!r} for {name}")
        if abs(spectrum.get("frequency", 0.0) - FREQUENCY) > 1.0:
            raise RunError("spectrum not at 20 kHz")
        for name in ("inoise_spectrum", "onoise_spectrum"):
            if not spectrum.get(name, 0.0) > 0 or not math.isfinite(spectrum[name]):
                raise RunError(f"no positive {name}")
        self.inoise = spectrum["inoise_spectrum"]
        self.onoise = spectrum["onoise_spectrum"]
        self.spectrum = spectrum

    @property
    def gain(self):
        return self.onoise / self.inoise

    # ------------------------------------------------------------------------------
    # grouping by instance
    # ------------------------------------------------------------------------------

    def group(self):
        for name, value in self.spectrum.items():
            if name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
                continue
            if not math.isfinite(value) or value < 0:
                raise RunError(f"{name} is {value}")
            power = (value / self.gain) ** 2
            whole = MOS_WHOLE.match(name)
            part = MOS_PART.match(name)
            resistor = RES_WHOLE.match(name)
            if name.startswith(f"onoise_r.{PROBE}."):
                continue
            if whole:
                instance = instance_name(whole.group("path"))
            elif part:
                key = (instance_name(part.group("path")), part.group("part"))
                self.parts[key] = self.parts.get(key, 0.0) + power
                continue
            elif resistor and RES_PART.search(name):
                path, _, part = resistor.group("path").rpartition("_")
                path = kit_resistor(path)
                key = (instance_name(path), {"thermal": "id"}.get(part, part))
                self.parts[key] = self.parts.get(key, 0.0) + power
                continue
            elif resistor:
                instance = instance_name(kit_resistor(resistor.group("path")))
            else:
                raise RunError(f"noise entry {name} is of no known kind")
            self.devices[instance] = self.devices.get(instance, 0.0) + power
        if not self.devices:
            raise RunError("no per-device noise entries, the noise line needs its trailing 1")

    def blocks(self):
        powers = {name: 0.0 for name, _ in BLOCKS}
        powers[OTHERS] = 0.0
        found = set()
        for instance, power in self.devices.items():
            block = block_of(instance)
            powers[block] += power
            found.add(block)
        missing = [name for name in powers if name not in found]
        if missing:
            raise RunError(f"no noise entry for {', '.join(missing)}")
        return powers

    def split(self):
        split = {name: {"id": 0.0, "1overf": 0.0, "whole": 0.0} for name in block_names()}
        for (instance, part), power in self.parts.items():
            if part in ("id", "1overf"):
                split[block_of(instance)][part] += power
        for instance, power in self.devices.items():
            split[block_of(instance)]["whole"] += power
        if not split["pair A"]["id"] or not split["pair A"]["1overf"]:
            raise RunError("no .id or .1overf entries for pair A")
        return split

    def op(self, device, quantity):
        _, key, _, _ = next(entry for entry in OPERATING if entry[0] == device)
        return abs(self.figures[f"{device}_{quantity}"]) * finger_count(self.sizes, key)


def kit_resistor(path):
    # Kit resistors are subcircuits with a head and a body element; both belong to the unit.
    head, _, element = path.rpartition(".")
    return head if element in ("rbody", "rhead") else path


def instance_name(path):
    parts = path.split(".")
    if parts[0] == "xdut":
        parts = parts[1:]
    return ".".join(re.sub(r"_\d+$", "", part) for part in parts)


def block_names():
    return [name for name, _ in BLOCKS] + [OTHERS]


def block_of(instance):
    top = instance.split(".")[0]
    for name, members in BLOCKS:
        if top in members:
            return name
    return OTHERS


# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------

def nano(power):
    return 1e9 * math.sqrt(power)


def cell(value, digits=2, width=8):
    return f"{'failed':>{width}}" if value is None else f"{value:>{width}.{digits}f}"


def per_condition(conditions, function):
    values = []
    for condition in conditions:
        try:
            values.append(None if condition.error else function(condition))
        except RunError as error:
            condition.error = str(error)
            values.append(None)
    return values


def block_table(conditions):
    names = block_names()
    powers = per_condition(conditions, lambda condition: condition.blocks())
    print("Input-referred noise at 20 kHz by block (nV/rtHz)")
    print(f"{'block':<18}" + "".join(f"{condition.name:>9}" for condition in conditions))
    for name in names:
        print(f"{name:<18}" + "".join(f" {cell(None if p is None else nano(p[name]))}" for p in powers))
    rss = [None if p is None else nano(sum(p.values())) for p in powers]
    total = [None if c.inoise is None else 1e9 * c.inoise for c in conditions]
    print(f"{'root-sum-square':<18}" + "".join(f" {cell(value)}" for value in rss))
    print(f"{'ngspice total':<18}" + "".join(f" {cell(value)}" for value in total))
    for condition, ours, theirs in zip(conditions, rss, total):
        if ours is None or theirs is None:
            continue
        difference = ours / theirs - 1
        if abs(difference) > TOLERANCE:
            condition.error = f"groups add to {ours:.2f} nV/rtHz against {theirs:.2f}, {100 * difference:+.1f} %"
    difference = [None if a is None or b is None else 100 * (a / b - 1) for a, b in zip(rss, total)]
    print(f"{'difference (%)':<18}" + "".join(f" {cell(value, 3)}" for value in difference))
    gain = [None if c.inoise is None else c.gain for c in conditions]
    print(f"{'gain at 20 kHz':<18}" + "".join(f" {cell(value)}" for value in gain))
    return powers


def plan_table(conditions, powers):
    print()
    print("Against the rows of the plan's noise budget (nV/rtHz)")
    header = "".join(f"{'plan ' + c.name:>13}{'run ' + c.name:>12}{'ratio':>7}" for c in conditions)
    print(f"{'plan row':<40}{header}")
    for label, tt, ss_hot, blocks in PLAN:
        line = f"{label:<40}"
        for plan, condition, power in zip((tt, ss_hot), conditions, powers):
            if power is None:
                run = None
            elif blocks is None:
                run = nano(sum(power.values()))
            else:
                run = nano(sum(power[name] for name in blocks))
            ratio = None if run is None or not plan else run / plan
            line += f" {plan:>12.1f} {cell(run, 2, 11)}" + (f" {'-':>6}" if not plan else f" {cell(ratio, 2, 6)}")
        print(line)


def split_table(conditions):
    splits = per_condition(conditions, lambda condition: condition.split())
    print()
    print("Channel thermal (.id, resistor _thermal) and flicker (.1overf, _1overf) share by block (nV/rtHz)")
    print(f"{'block':<18}" + "".join(f"{c.name + ' thermal':>16}{c.name + ' flicker':>16}{c.name + ' whole':>14}"
                                     for c in conditions))
    for name in block_names():
        line = f"{name:<18}"
        for split in splits:
            for key, width in (("id", 15), ("1overf", 15), ("whole", 13)):
                line += " " + cell(None if split is None else nano(split[name][key]), 2, width)
        print(line)


def instance_table(conditions):
    instances = set()
    for condition in conditions:
        instances |= condition.devices.keys()
    order = sorted(instances, key=lambda name: max(c.devices.get(name, 0.0) for c in conditions), reverse=True)
    print()
    print("Input-referred noise at 20 kHz by instance, fingers and series units summed (nV/rtHz)")
    print(f"{'instance':<14}{'block':<18}" + "".join(f"{condition.name:>9}" for condition in conditions))
    for name in order:
        values = [nano(c.devices[name]) if name in c.devices else None for c in conditions]
        print(f"{name:<14}{block_of(name):<18}" + "".join(f" {cell(value, 3)}" for value in values))


def operating_table(conditions):
    rows = [
        ("input common mode (V)",             lambda c: c.figures["vcm_v"]),
        ("pair A source node (V)",            lambda c: c.figures["source_a_v"]),
        ("pair A current, one side (uA)",     lambda c: 1e6 * c.op("pair_a", "id")),
        ("pair A gm, one side (uS)",          lambda c: 1e6 * c.op("pair_a", "gm")),
        ("pair A gm/Id (1/V)",                lambda c: c.op("pair_a", "gm") / c.op("pair_a", "id")),
        ("pair B current, one side (uA)",     lambda c: 1e6 * c.op("pair_b", "id")),
        ("pair B gm, one side (uS)",          lambda c: 1e6 * c.op("pair_b", "gm")),
        ("gmA/gmB",                           lambda c: c.op("pair_a", "gm") / c.op("pair_b", "gm")),
        ("folding source current (uA)",       lambda c: 1e6 * c.op("fold", "id")),
        ("folding source gm (uS)",            lambda c: 1e6 * c.op("fold", "gm")),
        ("PMOS cascode current (uA)",         lambda c: 1e6 * c.op("pcas", "id")),
        ("NMOS cascode current (uA)",         lambda c: 1e6 * c.op("ncas", "id")),
        ("NMOS cascode gm (uS)",              lambda c: 1e6 * c.op("ncas", "gm")),
        ("NMOS cascode vds (V)",              lambda c: c.figures["ncas_vds"]),
        ("NMOS cascode vdsat (V)",            lambda c: c.figures["ncas_vdsat"]),
        ("NMOS sink gm (uS)",                 lambda c: 1e6 * c.op("sink", "gm")),
        ("NMOS sink gds (uS)",                lambda c: 1e6 * c.op("sink", "gds")),
        ("NMOS sink vds (V)",                 lambda c: c.figures["sink_vds"]),
        ("NMOS sink vdsat (V)",               lambda c: c.figures["sink_vdsat"]),
        ("CH_in switch on-resistance (Ohm)",  lambda c: 1 / c.op("ch_in", "gds")),
        ("CH_fb switch on-resistance (Ohm)",  lambda c: 1 / c.op("ch_fb", "gds")),
        ("Rg unit at temperature (kOhm)",     lambda c: 1e-3 * c.figures["rg_unit_ohm"]),
        ("Rg // Rf, one side (kOhm)",         lambda c: 1e-3 * c.figures["rg_unit_ohm"] * divider_parallel(c.sizes)),
    ]
    print()
    print("Operating point")
    print(f"{'figure':<34}" + "".join(f"{condition.name:>9}" for condition in conditions))
    for label, function in rows:
        values = [measured(function, c) for c in conditions]
        print(f"{label:<34}" + "".join(f" {cell(value, 3)}" for value in values))


def measured(function, condition):
    try:
        return function(condition)
    except (KeyError, TypeError, ZeroDivisionError):
        return None


def divider_parallel(sizes):
    units = sizes["divider"]["rf_units"]
    return units / (units + 1)


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="device-by-device noise table of the chopamp schematic")
    parser.add_argument("--run", default=time.strftime("%Y%m%d-%H%M%S", time.gmtime()),
                        help="run folder name under build/study/noise, by default the UTC time")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side, one thread each")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / KIT).is_file():
        print("noise_table: PDK_ROOT is not set or holds no sky130A combined library", file=sys.stderr)
        return 2
    if shutil.which("ngspice") is None:
        print("noise_table: ngspice not found", file=sys.stderr)
        return 2

    # run folder and schematic
    folder = BUILD / args.run
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    start = time.monotonic()
    shutil.copy(SIZES, folder / "sizes.toml")
    sizes = tomllib.loads((folder / "sizes.toml").read_text())
    try:
        clock = build_schematic(folder)
    except RunError as error:
        print(f"noise_table: {error}", file=sys.stderr)
        return 1

    # conditions side by side
    conditions = [Condition(spec, sizes) for spec in CONDITIONS]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        list(pool.map(lambda condition: condition.run(folder, pdk_root), conditions))
    elapsed = time.monotonic() - start

    # A clock of resistors only holds ph1 asserted; the table is then that phase alone.
    standin = "sky130_fd_pr__" not in clock.read_text()
    print(f"run {folder.relative_to(ROOT)}, clock from {clock.relative_to(ROOT)}"
          + (", resistors only, ph1 asserted" if standin else ""))
    print(f"design at {revision()}")
    for condition in conditions:
        files = " + ".join(("section " + condition.section,) + condition.parameter_files)
        print(f"{condition.name:<7} {condition.temp:>3} degC  {condition.vdd:.2f} V  vcm {condition.vcm:.3f} V  "
              f"{files}")
    # tables
    print()
    powers = block_table(conditions)
    plan_table(conditions, powers)
    split_table(conditions)
    operating_table(conditions)
    instance_table(conditions)

    print()
    failed = [condition for condition in conditions if condition.error]
    for condition in failed:
        print(f"failed: {condition.name}: {condition.error}")
    times = ", ".join(f"{condition.name} {condition.seconds:.1f} s" for condition in conditions)
    print(f"{len(conditions)} runs ({times}), {len(failed)} failed, {elapsed:.1f} s in all with "
          f"{args.jobs} job(s)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
