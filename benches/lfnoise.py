# ==============================================================================
# lfnoise.py    fold the static spectra of lfnoise.sp into chopped figures
# ==============================================================================

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jalon.noise import NoiseError, band_power, contributions, folded, read_raw, interpolate  # noqa: E402

CHOP_HZ   = 20e3
HARMONICS = 50
BAND      = (0.1, 10.0)
AGREEMENT = 0.02

# Sources between CH_in, CH_fb and CH_out are moved by the choppers. Everything
# else on the signal path, and the bias, the clock and the bench, is not.
CHOPPED = {"xma1", "xma2", "xmb1", "xmb2", "xmta", "xmtb", "xmfp", "xmfn", "xmcp", "xmcn", "xmkp", "xmkn",
           "xmnp", "xmnn", "xmc1", "xmc2", "xmc3", "xmc4", "xmc5", "xmc6", "xmcd"}
UNMOVED = {"xchin", "xchfb", "xchout", "xrfp", "xrfn", "xrg1", "xrg2", "xm2p", "xm2n", "xl2p", "xl2n",
           "xms1", "xms2", "xms3", "xms4", "xms5", "xms6", "xms8", "xmsd", "xmsp", "xmsn",
           "xmb0", "xmbk", "xrb", "xmp0", "xmp1", "xmu1", "xmu2", "xmu3", "xmpt", "xmdt", "xmpn", "xmdn",
           "xmpc", "xmdc", "xmnq", "xmdq", "xmpr", "xmdr", "xclock", "xq1", "xq2", "rphase"}


def input_powers(values):
    # input-referred power density of the chopped and the unmoved sources
    frequencies = values.get("frequency")
    total, referred = values.get("onoise_spectrum"), values.get("inoise_spectrum")
    if not frequencies or not total or not referred:
        raise NoiseError("a spectrum lacks frequency, onoise_spectrum or inoise_spectrum")
    groups = contributions(values)
    unknown = sorted(set(groups) - CHOPPED - UNMOVED)
    if unknown:
        raise NoiseError(f"no place is known for the noise of {', '.join(unknown[:5])}")
    chopped, unmoved = [0.0] * len(frequencies), [0.0] * len(frequencies)
    for index, f in enumerate(frequencies):
        summed = sum(powers[index] for powers in groups.values())
        if abs(math.sqrt(summed) / total[index] - 1) > AGREEMENT:
            raise NoiseError(f"the devices' noise at {f:g} Hz sums to {math.sqrt(summed):.4g} V/rtHz, "
                             f"against the total {total[index]:.4g}")
        gain2 = (total[index] / referred[index]) ** 2
        chopped[index] = sum(p[index] for name, p in groups.items() if name in CHOPPED) / gain2
        unmoved[index] = sum(p[index] for name, p in groups.items() if name in UNMOVED) / gain2
    return frequencies, chopped, unmoved


def phase_figures(base, harmonics):
    f_base, _, unmoved = input_powers(base)
    f_high, chopped, unmoved_high = input_powers(harmonics)
    floor = folded(f_high, chopped, CHOP_HZ, HARMONICS)
    baseband = [floor + u for u in unmoved]
    static_20k = interpolate(f_high, [c + u for c, u in zip(chopped, unmoved_high)], CHOP_HZ)
    return {
        "vn_lf_uvrms":   1e6 * math.sqrt(band_power(f_base, baseband, *BAND)),
        "vn_base_nv":    1e9 * math.sqrt(interpolate(f_base, baseband, BAND[1])),
        "vn_folded_nv":  1e9 * math.sqrt(floor),
        "vn_static_20k_nv": 1e9 * math.sqrt(static_20k),
    }


def worst(phases):
    # the phase of the larger band noise, the lower one first on a tie
    return max(phases, key=lambda name: (phases[name]["vn_lf_uvrms"], name == "low"))


def main(folder):
    phases = {}
    for phase in ("low", "high"):
        read = {}
        for part in ("base", "harmonics"):
            path = Path(folder) / f"{part}_{phase}.raw"
            try:
                read[part] = read_raw(path.read_text())
            except OSError as error:
                raise NoiseError(f"cannot read {path}: {error.strerror}") from None
        phases[phase] = phase_figures(read["base"], read["harmonics"])
    for phase, figures in phases.items():
        print(f"vn_lf_{phase}_uvrms = {figures['vn_lf_uvrms']:.6g}")
    chosen = phases[worst(phases)]
    print("lfnoise: folded from the static .noise spectra of both chopper phases, the worse phase below")
    for name, value in chosen.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except NoiseError as error:
        print(f"lfnoise: {error}", file=sys.stderr)
        sys.exit(1)
