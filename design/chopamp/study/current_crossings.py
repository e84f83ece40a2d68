# ==============================================================================
# current_crossings.py    static supply current at the hot crossings
# ==============================================================================

import os
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[3]
BUILD = ROOT / "build" / "study" / "current"
KIT   = "sky130A/libs.tech/combined"

CROSSINGS = [
    # name          process  temp  vdd   resistors  vcm
    ("ss_hot_rlow", "ss",    85,   1.62, "low",     0.59),
    ("hot_hv_ss",   "ss",    85,   1.98, "low",     0.59),
    ("hot_hv_ff",   "ff",    85,   1.98, "low",     0.59),
]

DECK = """* static supply current of chopamp at {name}
.lib {kit}/sky130.lib.spice {process}
.include {kit}/continuous/parameters_res_{res}.spice
.include {cells}
.temp {temp}
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vinn inn cm 0
Vinp inp cm 0
Vclk clk 0 0
xdut vdd 0 inp inn outp outn outp outn clk chopamp
Vphase phase_set 0 0
Rphase phase_set xdut.phase 1k
.options reltol = 1e-5 vntol = 1e-9 abstol = 1e-14
.control
op
let idd_ua = -1e6 * i(vdd)
let out_cm_v = (v(outp) + v(outn)) / 2
echo "idd_ua = $&idd_ua"
echo "out_cm_v = $&out_cm_v"
.endc
.end
"""


def main():
    sys.path.insert(0, str(ROOT))
    from jalon import spice
    from jalon.blocks import schematic

    kit = Path(os.environ["PDK_ROOT"]) / KIT
    BUILD.mkdir(parents=True, exist_ok=True)
    design = ROOT / "design" / "chopamp"
    cells = schematic.write(BUILD / "chopamp.spice", parts=[design / "clock.spice"], design=design)
    failed = False
    print(f"{'crossing':12s} {'process':7s} {'temp':>5s} {'vdd':>5s} {'res':4s} {'idd uA':>7s} {'out cm V':>8s}")
    for name, process, temp, vdd, res, vcm in CROSSINGS:
        deck = DECK.format(name=name, kit=kit, process=process, res=res, cells=cells, temp=temp, vdd=vdd, vcm=vcm)
        try:
            found = spice.run(deck, BUILD / name, ("idd_ua", "out_cm_v"))
        except spice.SimulationError as error:
            print(f"{name:12s} failed, {error}")
            failed = True
            continue
        print(f"{name:12s} {process:7s} {temp:5d} {vdd:5.2f} {res:4s} {found['idd_ua'][-1]:7.1f} "
              f"{found['out_cm_v'][-1]:8.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
