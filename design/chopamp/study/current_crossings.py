# ==============================================================================
# current_crossings.py    static supply current at the hot crossings
# ==============================================================================

import os
import re
import subprocess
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
    from jalon.blocks import schematic

    kit = Path(os.environ["PDK_ROOT"]) / KIT
    BUILD.mkdir(parents=True, exist_ok=True)
    design = ROOT / "design" / "chopamp"
    cells = schematic.write(BUILD / "chopamp.spice", parts=[design / "clock.spice"], design=design)
    failed = False
    print(f"{'crossing':12s} {'process':7s} {'temp':>5s} {'vdd':>5s} {'res':4s} {'idd uA':>7s} {'out cm V':>8s}")
    for name, process, temp, vdd, res, vcm in CROSSINGS:
        folder = BUILD / name
        folder.mkdir(exist_ok=True)
        (folder / "run.sp").write_text(DECK.format(name=name, kit=kit, process=process, res=res, cells=cells,
                                                   temp=temp, vdd=vdd, vcm=vcm))
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        found = dict(re.findall(r"^(idd_ua|out_cm_v) = ([-+.\deE]+)\s*$", done.stdout, re.M))
        if done.returncode or len(found) != 2:
            print(f"{name:12s} failed, see {folder / 'run.sp'}")
            failed = True
            continue
        print(f"{name:12s} {process:7s} {temp:5d} {vdd:5.2f} {res:4s} {float(found['idd_ua']):7.1f} "
              f"{float(found['out_cm_v']):8.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
