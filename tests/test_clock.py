# ==============================================================================
# test_clock.py    clock path: divider, chopper phases, delayed phases
# ==============================================================================

import os
import re
from pathlib import Path
from string import Template

import pytest

from jalon import spice

ROOT = Path(__file__).resolve().parent.parent
CLOCK = ROOT / "design" / "chopamp" / "clock.spice"
DUTY_DECK = ROOT / "benches" / "clock_duty.sp"
KIT = "sky130A/libs.tech/combined/sky130.lib.spice"

TT = {"corner": "tt", "temp": "27", "vdd": "1.8"}

DUTY_FIGURES = ("ph1_duty_pct", "ph2_duty_pct", "imbalance_ns", "gap_ns", "delay_ns", "delay_min_ns",
                "delay_max_ns", "ph1d_duty_pct", "ph2d_duty_pct", "imbalance_delayed_ns", "gap_delayed_ns",
                "rise_ns", "fall_ns", "idd_ua")

# Each phase gives up one gap and one edge per half period, 0.043 % at tt, so a
# phase alone sits just under 50 %. R16 budgets the difference of the two.
DUTY_SPREAD_PCT = 0.1
BALANCE_PCT     = 0.002
BALANCE_NS      = 1.0
GAP_NS          = (10.0, 40.0)
DELAY_NS        = (150.0, 250.0)
EDGE_NS         = 5.0
IDD_UA          = 1.0

CASES = (("low", "zero"), ("low", "vdd"), ("high", "zero"), ("high", "vdd"))
NETS = {
    "phase":  "x{case}.phase",
    "ph1":    "{case}_ph1",
    "ph2":    "{case}_ph2",
    "ph1d":   "{case}_ph1d",
    "ph2d":   "{case}_ph2d",
    "master": "x{case}.xclock.master",
    "slave":  "x{case}.xclock.slave",
}


def kit_root():
    root = os.environ.get("PDK_ROOT", "")
    assert root and (Path(root) / KIT).is_file(), "PDK_ROOT is not set or holds no sky130A combined library"
    return root


def fill(text, **fields):
    deck = Template(text).safe_substitute(PDK_ROOT=kit_root(), clock=str(CLOCK), **fields)
    left = re.findall(r"\$(?!&)\w+", deck)
    assert not left, f"deck field left unfilled: {left[0]}"
    return deck


def duty_deck(duty, corner, temp, vdd):
    header = "\n".join([".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner", ".include $clock",
                        ".temp $temp", ".param vdd = $vdd", f".param duty = {duty}", ""])
    title, body = DUTY_DECK.read_text().split("\n", 1)
    assert ".param duty" not in body, "the duty bench sets a duty of its own"
    return fill("\n".join([title, header, body]), corner=corner, temp=temp, vdd=vdd)


def simulate(deck, folder, names):
    figures = spice.run(deck, folder, names, deck_name="deck")
    return {name: values[-1] for name, values in figures.items()}


# ------------------------------------------------------------------------------
# duty, gap, delay and current at both clk duty edges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("duty", ["0.25", "0.75"])
def test_phases_at_clk_duty(duty, tmp_path):
    deck = duty_deck(duty, **TT)
    got = simulate(deck, tmp_path, DUTY_FIGURES)

    for name in ("ph1_duty_pct", "ph2_duty_pct", "ph1d_duty_pct", "ph2d_duty_pct"):
        assert 50 - DUTY_SPREAD_PCT < got[name] <= 50, f"{name} = {got[name]}"
    assert abs(got["ph1_duty_pct"] - got["ph2_duty_pct"]) <= BALANCE_PCT
    assert abs(got["ph1d_duty_pct"] - got["ph2d_duty_pct"]) <= BALANCE_PCT
    assert abs(got["imbalance_ns"]) <= BALANCE_NS
    assert abs(got["imbalance_delayed_ns"]) <= BALANCE_NS

    assert GAP_NS[0] <= got["gap_ns"] <= GAP_NS[1]
    assert GAP_NS[0] <= got["gap_delayed_ns"] <= GAP_NS[1]

    assert DELAY_NS[0] <= got["delay_min_ns"] <= got["delay_ns"] <= got["delay_max_ns"] <= DELAY_NS[1]

    assert got["rise_ns"] < EDGE_NS and got["fall_ns"] < EDGE_NS
    assert 0 < got["idd_ua"] < IDD_UA


# ------------------------------------------------------------------------------
# phase chosen by a nodeset on phase alone
# ------------------------------------------------------------------------------

def phase_deck():
    instances, nodesets, report = [], [], []
    for clk, start in CASES:
        case = f"{clk}_{start}"
        instances.append(f"X{case} vdd 0 clk_{clk} {case}_ph1 {case}_ph2 {case}_ph1d {case}_ph2d clockcell")
        nodesets.append(f".nodeset v(x{case}.phase) = {'0' if start == 'zero' else '{vdd}'}")
        for name, net in NETS.items():
            report.append(f"let {case}_{name} = v({net.format(case=case)})")
            report.append(f'echo "{case}_{name} = $&{case}_{name}"')
    lines = [
        "* clock_phase: divider state chosen by a nodeset on phase",
        ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner",
        ".include $clock",
        ".temp $temp",
        ".param vdd = $vdd",
        "",
        "* phase is an inner net, as in the block",
        ".subckt clockcell vdd vss clk ph1 ph2 ph1d ph2d",
        "Xclock vdd vss clk phase ph1 ph2 ph1d ph2d chopclk",
        ".ends clockcell",
        "",
        "Vdd   vdd      0 {vdd}",
        "Vlow  clk_low  0 0",
        "Vhigh clk_high 0 {vdd}",
        *instances,
        *nodesets,
        "",
        ".options reltol = 1e-5 vntol = 1e-9 abstol = 1e-14",
        ".control",
        "set num_threads = 1",
        "op",
        *report,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_nodeset_on_phase_chooses_the_state(tmp_path):
    names = [f"{clk}_{start}_{name}" for clk, start in CASES for name in NETS]
    got = simulate(fill(phase_deck(), **TT), tmp_path, names)
    vdd = float(TT["vdd"])

    def level(case, name):
        value = got[f"{case}_{name}"]
        assert min(abs(value), abs(value - vdd)) < 0.05 * vdd, f"{case}_{name} = {value} is off the rails"
        return value > vdd / 2

    for clk in ("low", "high"):
        states = {}
        for start in ("zero", "vdd"):
            case = f"{clk}_{start}"
            phase = level(case, "phase")
            assert phase == (start == "vdd"), f"{case} ran in the other phase"
            assert level(case, "ph1") == phase and level(case, "ph2") != phase
            assert level(case, "ph1d") == phase and level(case, "ph2d") != phase
            # with clk low the master follows the slave, with clk high it holds phase
            assert level(case, "slave") != phase
            assert level(case, "master") == (phase if clk == "high" else not phase)
            states[start] = (level(case, "ph1"), level(case, "ph2"))
        assert states["zero"] != states["vdd"]


# ------------------------------------------------------------------------------
# switch loads of the duty bench against the block's sizes
# ------------------------------------------------------------------------------

def test_duty_bench_loads_are_the_switches_of_the_block():
    import tomllib
    sizes = tomllib.loads((ROOT / "design" / "chopamp" / "sizes.toml").read_text())
    loads = {}
    for line in DUTY_DECK.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("xload_"):
            assert not any(item.lower().startswith("m=") for item in fields), line
            params = dict(item.split("=") for item in fields[6:])
            shape = (fields[5], float(params["W"]), float(params["L"]))
            count = loads.get(fields[2], (shape, 0))[1]
            assert loads.get(fields[2], (shape, 0))[0] == shape, line
            loads[fields[2]] = (shape, count + 1)

    # two switches of CH_in and two of CH_fb on each of ph1 and ph2, two of CH_out on ph1d and ph2d
    switch = "sky130_fd_pr__nfet_01v8_lvt"
    chopper, output = sizes["ch_in"], sizes["ch_out"]
    for phase in ("ph1", "ph2"):
        assert loads[phase] == ((switch, chopper["w"], chopper["l"]), 4 * chopper["fingers"])
        assert loads[phase + "d"] == ((switch, output["w"], output["l"]), 2 * output["fingers"])
