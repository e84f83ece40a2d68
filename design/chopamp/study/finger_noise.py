# ==============================================================================
# finger_noise.py    channel noise of one pair finger against 4kT gm
# ==============================================================================

import math
import subprocess
import sys
import time
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from jalon import spice  # noqa: E402
from jalon.blocks.schematic import write as write_schematic  # noqa: E402

DESIGN = ROOT / "design" / "chopamp"
BUILD  = ROOT / "build" / "study" / "finger_noise"
BOLTZMANN = 1.380649e-23
FREQUENCY = 100e6          # far above the flicker corner of a 1.5 um finger

# condition  process  temp  vdd
CONDITIONS = [("tt", "tt", 27, 1.80), ("ss_hot", "ss", 85, 1.62)]

OP_DECK = """\
* finger noise: operating point of pair A's first finger in the schematic

.lib {kit} {process}
{parameters}
.temp {temp}
.param vdd = {vdd}
.include {schematic}

Vdd vdd 0 {{vdd}}
Vsen vsens 0 {{vdd}}
Vclk clk 0 0
Ij1 vsens ej1 2u
Ij2 vsens ej2 2u
xq1 0 0 ej1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 0 0 ej2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xdut vdd 0 ej1 ej2 outp outn outp outn clk chopamp
Cp outp 0 2p
Cn outn 0 2p
Rphase 0 xdut.phase 1k
.options reltol = 1e-5 vntol = 1e-9 abstol = 1e-14

.control
op
let vg = v(xdut.gap)
let vd = v(xdut.fn)
let vs = v(xdut.sa)
let id = @m.xdut.xma1_1.msky130_fd_pr__nfet_01v8_lvt[id]
let gm = @m.xdut.xma1_1.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "vg = $&vg"
echo "vd = $&vd"
echo "vs = $&vs"
echo "id = $&id"
echo "gm = $&gm"
.endc
.end
"""

FINGER_DECK = """\
* finger noise: one {w} / {l} um finger of nfet_01v8_lvt at pair A's terminal voltages

.lib {kit} {process}
{parameters}
.temp {temp}

Vg g 0 dc {vg:.6f} ac 1
Vd d 0 {vd:.6f}
Vs s 0 {vs:.6f}
xm d g s 0 sky130_fd_pr__nfet_01v8_lvt W={w} L={l}
Hsense out 0 Vd 1
Rout out 0 1meg
.options reltol = 1e-5 vntol = 1e-9 abstol = 1e-14

.control
op
let id = @m.xm.msky130_fd_pr__nfet_01v8_lvt[id]
let gm = @m.xm.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "id = $&id"
echo "gm = $&gm"
noise v(out) vg lin 1 {frequency:g} {frequency:g} 1
setplot noise1
let sid = onoise_spectrum ^ 2
echo "sid = $&sid"
.endc
.end
"""


def parameters(process):
    kit = spice.kit_folder()
    if process == "ss":
        return "\n".join(f".include {kit}/continuous/parameters_{kind}_high.spice" for kind in ("res", "cap"))
    return ""


def schematic(folder):
    folder.mkdir(parents=True, exist_ok=True)
    return write_schematic(folder / "chopamp.spice", parts=[DESIGN / "clock.spice"], design=DESIGN)


def one(folder, name, process, temp, vdd, sizes, lone):
    kit = spice.kit_folder() / "sky130.lib.spice"
    extra = parameters(process)
    bias = spice.run(OP_DECK.format(kit=kit, process=process, parameters=extra, temp=temp, vdd=vdd,
                                    schematic=folder / "chopamp.spice"),
                     folder / name, ["vg", "vd", "vs", "id", "gm"], deck_name="op",
                     settings=["set ngbehavior=hsa"], timeout=600)
    rows = []
    for w, l in [(sizes["pair_a"]["w"], sizes["pair_a"]["l"]), lone]:
        got = spice.run(FINGER_DECK.format(kit=kit, process=process, parameters=extra, temp=temp, w=w, l=l,
                                           vg=bias["vg"][-1], vd=bias["vd"][-1], vs=bias["vs"][-1],
                                           frequency=FREQUENCY),
                        folder / name / f"finger_{w}_{l}", ["id", "gm", "sid"], deck_name="finger",
                        settings=["set ngbehavior=hsa"], timeout=600)
        kt4 = 4 * BOLTZMANN * (temp + 273.15)
        rows.append((name, w, l, got["id"][-1], got["gm"][-1], got["sid"][-1] / (kt4 * got["gm"][-1])))
    return bias, rows


def main():
    sizes = tomllib.loads((DESIGN / "sizes.toml").read_text())
    folder = BUILD / time.strftime("%Y%m%d-%H%M%S")
    folder.mkdir(parents=True)
    schematic(folder)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    print(f"{'condition':10s} {'finger':>10s} {'id (uA)':>9s} {'gm (uS)':>9s} {'Sid / 4kT gm':>13s}")
    for name, process, temp, vdd in CONDITIONS:
        bias, rows = one(folder, name, process, temp, vdd, sizes, (4.8, 1.5))
        print(f"{name:10s} {'schematic':>10s} {1e6 * bias['id'][-1]:9.4f} {1e6 * bias['gm'][-1]:9.3f}")
        for _, w, l, current, gm, factor in rows:
            print(f"{name:10s} {f'{w}/{l}':>10s} {1e6 * current:9.4f} {1e6 * gm:9.3f} {factor:13.4f}")
    print(f"run {folder.relative_to(ROOT)} at commit {commit}, {FREQUENCY:g} Hz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
