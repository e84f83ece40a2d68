# ==============================================================================
# spice.py    subcircuits and the one ngspice runner
# ==============================================================================

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .tech import TechError


def number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = list(ports)
        self.lines = []

    def mos(self, name, drain, gate, source, body, model, w, l):
        self.lines.append(f"{name} {drain} {gate} {source} {body} {model} L={number(l)} W={number(w)}")

    def resistor(self, name, plus, minus, body, model, w, l):
        self.lines.append(f"{name} {plus} {minus} {body} {model} W={number(w)} L={number(l)}")

    def capacitor(self, name, top, bottom, model, w, l):
        self.lines.append(f"{name} {top} {bottom} {model} W={number(w)} L={number(l)}")

    def text(self):
        head = f".subckt {self.name} {' '.join(self.ports)}"
        return "\n".join([f"* {self.name}: written by jalon from its generator", head, *self.lines, ".ends", ""])

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(self.text())


def read_subcircuit(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TechError(f"cannot read the subcircuit {path}: {getattr(error, 'strerror', None) or error}") from None

    # join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())

    sub = None
    for line in lines:
        fields = line.split()
        if sub is None:
            if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
                sub = Subcircuit(name, [field for field in fields[2:] if "=" not in field])
            continue
        if fields and fields[0].lower() == ".ends":
            return sub
        if fields:
            sub.lines.append(line)
    if sub is None:
        raise TechError(f"{path} holds no .subckt {name}")
    raise TechError(f"{path}: .subckt {name} has no .ends")


# ==============================================================================
# ngspice runner
# ==============================================================================

KIT_LIBRARY = Path("sky130A") / "libs.tech" / "combined"
FIGURE      = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
RESISTANCES = {"low": "low", "nominal": "nom", "high": "high"}


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Condition:
    name:    str
    process: str
    temp:    float
    vdd:     float
    res:     str   = "nominal"
    params:  tuple = field(default=())

    def header(self, kit, parameters=True):
        # The corner's section loads nominal resistors and capacitors, so the
        # chosen pair of parameter files follows it and wins as the later .param.
        if self.res not in RESISTANCES:
            raise SimulationError(f"{self.name}: resistor corner '{self.res}' is not low, nominal or high")
        corner = RESISTANCES[self.res]
        lines = [f".lib {kit}/sky130.lib.spice {self.process}",
                 f".include {kit}/continuous/parameters_res_{corner}.spice",
                 f".include {kit}/continuous/parameters_cap_{corner}.spice",
                 f".temp {self.temp:g}",
                 f".param vdd = {self.vdd:g}"]
        if parameters:
            lines += [f".param {name} = {value:g}" for name, value in self.params]
        return "\n".join(lines) + "\n"


def kit_folder(root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    folder = Path(root) / KIT_LIBRARY
    if not (folder / "sky130.lib.spice").is_file():
        raise SimulationError(f"{folder} holds no sky130.lib.spice")
    return folder


def parse_figures(text):
    # every "name = number" line, in order; a name printed twice keeps both
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            raise SimulationError(f"unreadable figure: {line.strip()}") from None
        figures.setdefault(found.group(1), []).append(value)
    return figures


def run(deck, folder, expect=(), deck_name="run", settings=(), timeout=None):
    # One ngspice process on one thread in its own folder. A figure that is
    # missing, not finite or followed by an ngspice error makes the run fail.
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{deck_name}.sp"
    log  = folder / f"{deck_name}.log"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *settings]) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice passed its limit of {timeout:g} s on {path}") from None
    except OSError as error:
        raise SimulationError(f"ngspice did not start: {error.strerror or error}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SimulationError(f"ngspice exit {done.returncode}, see {log}")
    for line in (done.stdout + done.stderr).splitlines():
        if re.match(r"^\s*Error\b|.*\bno convergence\b|.*\btimestep too small\b", line, re.I):
            raise SimulationError(f"{line.strip()} (see {log})")
    figures = parse_figures(done.stdout)
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SimulationError(f"no {', '.join(missing)} printed, see {log}")
    for name, values in figures.items():
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"{name} is not finite, see {log}")
    return figures


def run_all(jobs, workers, **options):
    # jobs are (deck, folder, expect) and options go to every run; results come
    # back in order, a failed run as its error
    def one(job):
        try:
            return run(*job, **options)
        except SimulationError as error:
            return error
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(one, jobs))
