# ==============================================================================
# passives.py    extracted passive arrays against the kit's model constants
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jalon import spice  # noqa: E402

HERE  = Path(__file__).resolve().parent
ROOT  = HERE.parent
BUILD = ROOT / "build" / "study" / "passives"
SIZES = ROOT / "design" / "chopamp" / "sizes.toml"
KIT   = "sky130A/libs.tech/combined/sky130.lib.spice"

TOLERANCE = 0.02
TEMP      = 27.0
FREQUENCY = 1e3

# ------------------------------------------------------------------------------
# kit constants, nominal, from the combined models of res_high_po and cap_mim_m3_1
# ------------------------------------------------------------------------------

RES_SHEET       = 325.0       # ohm/sq, sw_sky130_fd_pr__res_high_po_rs
RES_HEAD        = 345.8312    # ohm um, rhead_ps, both heads together
RES_BODY_DW     = -0.001      # um, rbody_dw
RES_HEAD_DW     = 0.1558      # um, head width past weff
RES_BODY_DL     = 0.247       # um, leff past l
RES_TC1         = 0.514e-3    # 1/K, body
RES_TC2         = 0.122e-5    # 1/K2, body
RES_TNOM        = 30.0        # degC
RES_MM_BODY     = 2.060e-2    # um, body mismatch coefficient over sqrt(w l)
RES_MM_HEAD     = 6.300e-2    # um^0.5, head mismatch coefficient over sqrt(w)
MIM_AREA        = 2.0e-15     # F/um2, sw_cap_mim_ca
MIM_DW          = 0.15        # um, sw_cap_mim_dw, added to W and to L

RATIO_LIMIT     = 0.015       # section 4.5, Rg/Rf unit mismatch at 3 sigma


class StudyError(Exception):
    pass


# ------------------------------------------------------------------------------
# hand calculations
# ------------------------------------------------------------------------------

def unit_parts(w, l, temp=TEMP):
    # body and head resistance of one res_high_po unit; the head carries no temperature term
    weff = w + RES_BODY_DW
    delta = temp - RES_TNOM
    body = RES_SHEET * (l + RES_BODY_DL) / weff * (1 + RES_TC1 * delta + RES_TC2 * delta * delta)
    head = RES_HEAD / (weff + RES_HEAD_DW)
    return body, head


def unit_resistance(w, l, temp=TEMP):
    return sum(unit_parts(w, l, temp))


def unit_sigma(w, l):
    # relative 1-sigma of one unit from the body and head mismatch terms
    body, head = unit_parts(w, l)
    body_sigma = RES_MM_BODY / math.sqrt(w * l) * body
    head_sigma = RES_MM_HEAD / math.sqrt(w) * head
    return math.hypot(body_sigma, head_sigma) / (body + head)


def ratio_sigma(w, l, low, high):
    # relative 1-sigma of a ratio between a group of high units and one of low units, each in series
    unit = unit_sigma(w, l)
    return unit * math.sqrt(1 / low + 1 / high)


def mim_capacitance(w, l):
    return MIM_AREA * (w + MIM_DW) * (l + MIM_DW)


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

def subcircuit_ports(path, cell):
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt" and parts[1] == cell:
            return parts[2:]
    raise StudyError(f"{path}: no subcircuit {cell}")


def device_lines(path, model):
    found = []
    for line in Path(path).read_text().splitlines():
        if model in line.split():
            sizes = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)", line.lower()))
            found.append((line.split()[1:3], float(sizes["w"]), float(sizes["l"])))
    if not found:
        raise StudyError(f"{path}: no {model} device")
    return found


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT).exists():
        raise StudyError(f"the kit's library {KIT} is not under PDK_ROOT")
    return Path(root) / KIT


def ngspice(deck, folder, names):
    name, text = deck
    try:
        figures = spice.run(text, folder, names, deck_name=name)
    except spice.SimulationError as error:
        raise StudyError(f"{name}: {error}") from None
    return {figure: figures[figure][-1] for figure in names}


def extract(folder, cells):
    run = subprocess.run(["signoff", "extract", "signoff/prims.toml", *cells, "--out", str(folder / "extract"),
                          "--to", str(folder)], cwd=ROOT, capture_output=True, text=True)
    (folder / "extract.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise StudyError(f"signoff extract failed (exit {run.returncode}), see {folder / 'extract.log'}")
    return {cell: folder / f"{cell}.spice" for cell in cells}


def resistor_deck(netlist, ports, library):
    sources = []
    for port in ports:
        level = "1m" if port.startswith("p") else "0"
        sources.append(f"v{port} {port} 0 dc {level}")
    return ("resarray", "\n".join([
        "* passives: extracted resistor array at dc",
        f".lib {library} tt",
        f".include {netlist}",
        f".temp {TEMP}",
        f"xdut {' '.join(ports)} resarray",
        *sources,
        ".control",
        "set num_threads=1",
        "op",
        "let unit = 1m / (-i(vpa))",
        "let group = 1m / (-i(vpb))",
        'echo "unit_ohm = $&unit"',
        'echo "group_ohm = $&group"',
        ".endc",
        ".end", ""]))


def capacitor_deck(name, netlist, ports, library):
    sources = [f"v{port} {port} 0 dc 0" + (" ac 1" if port == "bot" else "") for port in ports]
    return (name, "\n".join([
        "* passives: extracted capacitor array at 1 kHz",
        f".lib {library} tt",
        f".include {netlist}",
        f".temp {TEMP}",
        f"xdut {' '.join(ports)} caparray",
        *sources,
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let group = mag(i(vta)) / (2 * pi * {FREQUENCY:g})",
        'echo "group_f = $&group"',
        ".endc",
        ".end", ""]))


def devices_only(netlist, folder):
    # the same netlist without Magic's wiring capacitors, to separate device from wiring
    kept = [line for line in Path(netlist).read_text().splitlines() if not re.match(r"^\s*Cw\d+\s", line)]
    path = folder / "caparray_devices.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def mismatch_deck(w, l, low, high, samples, seed, library):
    chain = [f"xrg top n1 0 sky130_fd_pr__res_high_po W={w:g} L={l:g}"]
    for index in range(high):
        left = f"n{index + 1}"
        right = "0" if index == high - 1 else f"n{index + 2}"
        chain.append(f"xrf{index + 1} {left} {right} 0 sky130_fd_pr__res_high_po W={w:g} L={l:g}")
    if low != 1:
        raise StudyError("the mismatch deck draws Rg as one unit")
    return ("mismatch", "\n".join([
        "* passives: Rf/Rg over kit mismatch",
        f".lib {library} tt_mm",
        f".temp {TEMP}",
        "vtop top 0 dc 1",
        *chain,
        ".control",
        "set num_threads=1",
        f"setseed {seed}",
        "let ratios = vector(%d)" % samples,
        "let index = 0",
        f"while index < {samples}",
        "  mc_source",
        "  op",
        "  let ratios[index] = v(n1) / (1 - v(n1))",
        "  let index = index + 1",
        "end",
        "let average = mean(ratios)",
        "let spread = sqrt(mean((ratios - average) * (ratios - average)) * length(ratios) / (length(ratios) - 1))",
        "let relative = spread / average",
        'echo "ratio_mean = $&average"',
        'echo "ratio_sigma = $&relative"',
        ".endc",
        ".end", ""]))


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

def agreement(label, measured, hand, unit, scale=1.0):
    error = measured / hand - 1
    verdict = "within" if abs(error) <= TOLERANCE else "outside"
    print(f"passives: {label:<34} {measured * scale:10.3f} {unit:<4} hand {hand * scale:10.3f} {unit:<4} "
          f"{error * 100:+6.2f} % ({verdict} {TOLERANCE * 100:.0f} %)")
    return abs(error) <= TOLERANCE


def divider_unit():
    with open(SIZES, "rb") as handle:
        divider = tomllib.load(handle)["divider"]
    return float(divider["w"]), float(divider["l"]), int(divider["rf_units"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="extracted passive arrays against the kit's constants")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples of the divider ratio")
    parser.add_argument("--seed", type=int, default=7)
    args = parser.parse_args(argv)
    if args.samples < 0 or args.samples == 1:
        raise StudyError("--samples must be 0 or at least 2")

    folder = BUILD / time.strftime("%Y%m%d-%H%M%S")
    folder.mkdir(parents=True)
    library = kit_library()
    print(f"passives: run folder {folder}")
    good = True

    # resistors
    netlists = extract(folder, ["resarray", "caparray"])
    units = device_lines(netlists["resarray"], "sky130_fd_pr__res_high_po")
    w, l = units[0][1], units[0][2]
    figures = ngspice(resistor_deck(netlists["resarray"], subcircuit_ports(netlists["resarray"], "resarray"),
                                    library), folder, ["unit_ohm", "group_ohm"])
    group = figures["group_ohm"] / figures["unit_ohm"]
    good &= agreement(f"one unit, W {w:g} L {l:g} um", figures["unit_ohm"], unit_resistance(w, l), "ohm")
    good &= agreement("group b over group a", group, 10.0, "")

    # capacitors
    caps = device_lines(netlists["caparray"], "sky130_fd_pr__cap_mim_m3_1")
    cw, cl = caps[0][1], caps[0][2]
    count = sum(1 for nets, _, _ in caps if nets[0] == "ta")
    ports = subcircuit_ports(netlists["caparray"], "caparray")
    whole = ngspice(capacitor_deck("caparray", netlists["caparray"], ports, library), folder, ["group_f"])
    bare = ngspice(capacitor_deck("caparray_devices", devices_only(netlists["caparray"], folder), ports, library),
                   folder, ["group_f"])
    good &= agreement(f"one unit, devices, {cw:g} x {cl:g} um", bare["group_f"] / count, mim_capacitance(cw, cl),
                      "fF", 1e15)
    agreement(f"one unit, with wiring, {cw:g} x {cl:g} um", whole["group_f"] / count, mim_capacitance(cw, cl),
              "fF", 1e15)

    # ratio mismatch of the block's divider
    dw, dl, rf = divider_unit()
    hand = ratio_sigma(dw, dl, 1, rf)
    print(f"passives: Rf/Rg 3 sigma from the kit constants, W {dw:g} L {dl:g} um, 1:{rf}   "
          f"{3 * hand * 100:.3f} % (section 4.5 allows {RATIO_LIMIT * 100:.1f} %)")
    if args.samples:
        figures = ngspice(mismatch_deck(dw, dl, 1, rf, args.samples, args.seed, library), folder,
                          ["ratio_mean", "ratio_sigma"])
        print(f"passives: Rf/Rg 3 sigma over {args.samples} samples, seed {args.seed}   "
              f"{3 * figures['ratio_sigma'] * 100:.3f} % (mean {figures['ratio_mean']:.4f})")
    return 0 if good else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"passives: error: {error}", file=sys.stderr)
        sys.exit(2)
