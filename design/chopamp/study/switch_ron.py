# ==============================================================================
# switch_ron.py    chopper switch study, every case and the tables
# ==============================================================================

import argparse
import math
import os
import re
import shutil
import sys
import time
from pathlib import Path
from string import Template

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from jalon import spice  # noqa: E402

DECK = HERE / "switch_ron.sp"
BUILD = ROOT / "build" / "study" / "switch"
KIT = "sky130A/libs.tech/combined/sky130.lib.spice"

RON_LIMIT = 1000.0
LOSS_LIMIT_DB = 0.05
RSOURCE = 13e3
FCHOP = 20e3
EPSILON0 = 8.854e-12

CONDITIONS = [
    # name      corner  temp  vdd
    ("tt",      "tt",    27,  1.80),
    ("ss_hot",  "ss",    85,  1.62),
    ("ss_cold", "ss",   -40,  1.62),
]

INPUTS = (0.55, 0.70, 0.85)

SWITCHES = [
    # name         nfet              wn   body   wp
    ("n1_vss",     "nfet_01v8",       1,  "vss",  0),
    ("lvt10_in",   "nfet_01v8_lvt",  10,  "in",   0),
    ("lvt20_in",   "nfet_01v8_lvt",  20,  "in",   0),
    ("lvt40_in",   "nfet_01v8_lvt",  40,  "in",   0),
    ("lvt10_vss",  "nfet_01v8_lvt",  10,  "vss",  0),
    ("lvt20_vss",  "nfet_01v8_lvt",  20,  "vss",  0),
    ("lvt40_vss",  "nfet_01v8_lvt",  40,  "vss",  0),
    ("tg10_10",    "nfet_01v8_lvt",  10,  "vss", 10),
    ("tg10_20",    "nfet_01v8_lvt",  10,  "vss", 20),
    ("tg20_20",    "nfet_01v8_lvt",  20,  "vss", 20),
]

CHOSEN = "lvt20_in"
HAND_CASE = ("lvt20_in", "tt", 0.70)

DECK_FIGURES = ("ron_ohm", "vth_v", "vgsteff_v", "weff_m", "leff_m", "cgg_on_f", "cgso_on_f", "cgate_a_f",
                "qon_c", "qoff_c", "qin_c")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


# ------------------------------------------------------------------------------
# netlist of one switch
# ------------------------------------------------------------------------------

def fingers(width):
    count = math.ceil(width / 5.0 - 1e-9)
    return count, width / count


def switch_subcircuit(nfet, wn, body, wp):
    lines = [".subckt switch in out on off vdd vss"]
    count, each = fingers(wn)
    for index in range(1, count + 1):
        lines.append(f"XN{index} in on out {body} sky130_fd_pr__{nfet} W={each:g} L=0.15")
    if wp:
        count, each = fingers(wp)
        for index in range(1, count + 1):
            lines.append(f"XP{index} in off out vdd sky130_fd_pr__pfet_01v8_lvt W={each:g} L=0.35")
    lines.append(".ends switch")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# one run
# ------------------------------------------------------------------------------

class Case:
    def __init__(self, switch, condition, vin):
        self.switch = switch
        self.condition = condition
        self.vin = vin
        self.figures = {}
        self.model = {}
        self.error = None

    @property
    def name(self):
        return f"{self.switch[0]}-{self.condition[0]}-{self.vin:.2f}"

    def deck(self, pdk_root):
        _, nfet, wn, body, wp = self.switch
        _, corner, temp, vdd = self.condition
        return Template(DECK.read_text()).substitute(
            PDK_ROOT=pdk_root, corner=corner, temp=temp, vdd=f"{vdd:.2f}", vin=f"{self.vin:.2f}",
            switch=switch_subcircuit(nfet, wn, body, wp), nfet=f"msky130_fd_pr__{nfet}")

    @property
    def folder(self):
        return BUILD / self.name

    def read(self, result):
        # The meas lines print padded and with their bounds, and the model bin prints as a
        # table, so both are read from the log here and not from the runner's figures.
        if isinstance(result, spice.SimulationError):
            self.error = str(result)
            return self
        self.parse((self.folder / "switch_ron.log").read_text())
        missing = [name for name in DECK_FIGURES if name not in self.figures]
        if missing:
            self.error = f"no value for {', '.join(missing)}"
        elif not {"toxe", "epsrox", "tnom"} <= self.model.keys():
            self.error = "no model bin printed"
        elif self.figures["ron_ohm"] <= 0:
            self.error = "non-positive on-resistance"
        return self

    def parse(self, text):
        in_model = False
        for line in text.splitlines():
            match = re.match(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|$)", line)
            if match and match.group(1) in DECK_FIGURES:
                self.figures[match.group(1)] = float(match.group(2))
            in_model = in_model or "models (" in line
            match = re.match(rf"^\s+(\w+)\s+({NUMBER})\s*$", line)
            if in_model and match:
                self.model[match.group(1)] = float(match.group(2))

    def value(self, name):
        return None if self.error else self.figures[name]

    def gain_loss_db(self):
        if self.error:
            return None
        fraction = 4 * (self.figures["ron_ohm"] + RSOURCE) * self.figures["cgate_a_f"] * FCHOP
        return -20 * math.log10(1 - fraction)


# ------------------------------------------------------------------------------
# hand calculation at one point
# ------------------------------------------------------------------------------

def oxide(case):
    return case.model["epsrox"] * EPSILON0 / case.model["toxe"]


def binned(model, name, leff, weff):
    return (model[name] + model["l" + name] / leff + model["w" + name] / weff
            + model["p" + name] / (leff * weff))


def hand_ron(case):
    figures, model = case.figures, case.model
    leff, weff = figures["leff_m"], figures["weff_m"]
    vth, vgsteff = figures["vth_v"], figures["vgsteff_v"]
    kelvin = case.condition[2] + 273.15
    u0 = binned(model, "u0", leff, weff) * (kelvin / model["tnom"]) ** binned(model, "ute", leff, weff)
    field = (vgsteff + 2 * vth) / model["toxe"]
    mobility = u0 / (1 + binned(model, "ua", leff, weff) * field + binned(model, "ub", leff, weff) * field**2)
    cox = oxide(case)
    channel = leff / (weff * mobility * cox * vgsteff)
    series = model["rdsw"] / (weff * 1e6) ** model["wr"]
    count = fingers(case.switch[2])[0]
    return {"u0": u0, "field": field, "mobility": mobility, "cox": cox,
            "cgg": figures["cgg_on_f"] / (cox * weff * leff),
            "channel": channel / count, "series": series / count, "ron": (channel + series) / count}


def hand_charge(case):
    figures = case.figures
    count = fingers(case.switch[2])[0]
    channel = count * figures["weff_m"] * figures["leff_m"] * oxide(case) * figures["vgsteff_v"]
    overlap = 2 * count * figures["cgso_on_f"] * case.condition[3]
    return channel, overlap


# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------

def cell(value, scale=1.0, digits=0):
    return "failed" if value is None else f"{value * scale:.{digits}f}"


def ron_table(cases):
    print("On-resistance (Ohm) against 1 kOhm, gain loss (dB) against 0.05 dB")
    print(f"{'switch':<11} {'condition':<8} {'0.55 V':>8} {'0.70 V':>8} {'0.85 V':>8} {'loss dB':>8}  result")
    for switch in SWITCHES:
        for condition in CONDITIONS:
            row = [cases[(switch[0], condition[0], vin)] for vin in INPUTS]
            rons = [case.value("ron_ohm") for case in row]
            losses = [case.gain_loss_db() for case in row]
            if None in rons:
                verdict = "failed run"
            elif max(rons) <= RON_LIMIT and max(losses) <= LOSS_LIMIT_DB:
                verdict = "meets"
            else:
                verdict = "misses"
            loss = None if None in losses else max(losses)
            print(f"{switch[0]:<11} {condition[0]:<8} " + " ".join(f"{cell(r):>8}" for r in rons)
                  + f" {cell(loss, digits=4):>8}  {verdict}")


def charge_table(cases):
    print()
    print("Clock capacitance Q/vdd (fF), largest over all runs, and charge drawn from the input node at turn-on (fC)")
    print("in the run where it is largest, beside the nfet's channel and overlap terms from their formulas")
    print(f"{'switch':<11} {'nfet gate':>9} {'pfet gate':>9}  {'run':<22} {'charge':>7} {'channel':>8} {'overlap':>8}")
    for switch in SWITCHES:
        runs = [case for case in cases.values() if case.switch is switch]
        if any(case.error for case in runs):
            print(f"{switch[0]:<11} {'failed':>9}")
            continue
        nfet = max(abs(case.figures["qon_c"]) / case.condition[3] for case in runs)
        pfet = max(abs(case.figures["qoff_c"]) / case.condition[3] for case in runs)
        worst = max(runs, key=lambda case: abs(case.figures["qin_c"]))
        channel, overlap = hand_charge(worst)
        hand = f"{channel * 1e15:>8.1f} {overlap * 1e15:>8.1f}" if not switch[4] else f"{'-':>8} {'-':>8}"
        print(f"{switch[0]:<11} {nfet * 1e15:>9.1f} {pfet * 1e15:>9.1f}  {worst.name:<22} "
              f"{abs(worst.figures['qin_c']) * 1e15:>7.1f} {hand}")


def load_table(cases):
    print()
    print("Pair A gate capacitance (fF) from the operating point at 6 uA")
    print(f"{'condition':<8} " + " ".join(f"{vin:>6.2f} V" for vin in INPUTS))
    for condition in CONDITIONS:
        row = [cases[(CHOSEN, condition[0], vin)].value("cgate_a_f") for vin in INPUTS]
        print(f"{condition[0]:<8} " + " ".join(f"{cell(c, 1e15, 1):>8}" for c in row))


def hand_table(cases):
    case = cases[HAND_CASE]
    print()
    print(f"Hand calculation at {case.name}")
    try:
        hand = hand_ron(case)
    except (KeyError, TypeError):
        print("failed: no operating point or model bin")
        return
    rows = [
        ("vth from the operating point (V)",       case.figures["vth_v"]),
        ("vgsteff from the operating point (V)",   case.figures["vgsteff_v"]),
        ("u0 of the bin at temperature (cm2/Vs)",  hand["u0"] * 1e4),
        ("(vgsteff + 2 vth) / toxe (MV/cm)",       hand["field"] * 1e-8),
        ("effective mobility (cm2/Vs)",            hand["mobility"] * 1e4),
        ("Cox (fF/um2)",                           hand["cox"] * 1e3),
        ("intrinsic cgg over Cox W L",             hand["cgg"]),
        ("channel resistance (Ohm)",               hand["channel"]),
        ("series resistance rdsw (Ohm)",           hand["series"]),
        ("on-resistance, hand formula (Ohm)",       hand["ron"]),
        ("on-resistance simulated (Ohm)",          case.figures["ron_ohm"]),
        ("simulated over hand",                    case.figures["ron_ohm"] / hand["ron"]),
    ]
    for label, value in rows:
        print(f"{label:<40} {value:>10.4g}")


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="chopper switch on-resistance study")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs side by side, one thread each")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / KIT).is_file():
        print("switch_ron: PDK_ROOT is not set or holds no sky130A combined library", file=sys.stderr)
        return 2
    if shutil.which("ngspice") is None:
        print("switch_ron: ngspice not found", file=sys.stderr)
        return 2

    cases = {}
    for switch in SWITCHES:
        for condition in CONDITIONS:
            for vin in INPUTS:
                cases[(switch[0], condition[0], vin)] = Case(switch, condition, vin)

    start = time.monotonic()
    for case in cases.values():
        shutil.rmtree(case.folder, ignore_errors=True)
    jobs = [(case.deck(pdk_root), case.folder) for case in cases.values()]
    results = spice.run_all(jobs, args.jobs, deck_name="switch_ron", timeout=300)
    for case, result in zip(cases.values(), results):
        case.read(result)
    elapsed = time.monotonic() - start

    ron_table(cases)
    charge_table(cases)
    load_table(cases)
    hand_table(cases)

    failed = [case for case in cases.values() if case.error]
    print()
    for case in failed:
        print(f"failed: {case.name}: {case.error}")
    print(f"{len(cases)} runs, {len(failed)} failed, {elapsed:.0f} s with {args.jobs} job(s), folders in "
          f"{BUILD.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
