# ==============================================================================
# trnoise.py    trnoise source from .noise, its check, the chopped run
# ==============================================================================

import argparse
import importlib.util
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
from jalon.noise import NoiseError, folded, interpolate, read_raw  # noqa: E402

DESIGN  = ROOT / "design" / "chopamp"
SOURCE  = HERE / "trnoise.toml"
BUILD   = ROOT / "build" / "study" / "trnoise"

FIT_BAND    = (1.0, 100e3)
CHECK_BAND  = (1e3, 100e3)
CHECK_LIMIT = 0.10
STEP        = 200e-9       # trnoise sample time
CHECK_TIME  = 1.0          # seconds of the source's sequence
CHECK_BANDS = 5
SEGMENT     = 2e-3         # Welch segment of the check
CHOP_HZ     = 20e3
PERIODS     = 300          # chop periods of the chopped run
SEED        = 7
BAND_WIDTH  = 9.9          # Hz, 0.1 to 10 Hz


class StudyError(RuntimeError):
    pass


def post_tables():
    # the sorting of sources by place, shared with the lfnoise bench
    spec = importlib.util.spec_from_file_location("lfnoise_post", ROOT / "benches" / "lfnoise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def revision():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip() or "unknown"
    except OSError:
        return "unknown"


# ------------------------------------------------------------------------------
# fit of the static spectrum
# ------------------------------------------------------------------------------

def fit_at(rows, alpha):
    # S = W + A / f^alpha by least squares on the relative error, for one alpha
    a11 = sum(1 / s ** 2 for _, s in rows)
    a12 = sum(f ** -alpha / s ** 2 for f, s in rows)
    a22 = sum((f ** -alpha / s) ** 2 for f, s in rows)
    b1 = sum(1 / s for _, s in rows)
    b2 = sum(f ** -alpha / s for f, s in rows)
    det = a11 * a22 - a12 * a12
    if det <= 0:
        raise StudyError("the fit of the spectrum is singular")
    white = (b1 * a22 - b2 * a12) / det
    flicker = (a11 * b2 - a12 * b1) / det
    errors = [(white + flicker * f ** -alpha) / s - 1 for f, s in rows]
    return white, flicker, errors


def fit(frequencies, densities, band=FIT_BAND, alphas=(0.8, 1.6, 0.005)):
    # white level, flicker term and exponent of least squared relative error
    rows = [(f, s) for f, s in zip(frequencies, densities) if band[0] <= f <= band[1]]
    if len(rows) < 4:
        raise StudyError(f"fewer than four points of the spectrum lie in {band[0]:g} to {band[1]:g} Hz")
    low, high, step = alphas
    count = int(round((high - low) / step))
    best = None
    for index in range(count + 1):
        alpha = low + index * step
        white, flicker, errors = fit_at(rows, alpha)
        if white <= 0 or flicker < 0:
            continue
        score = sum(e * e for e in errors)
        if best is None or score < best[0]:
            best = (score, white, flicker, alpha, max(abs(e) for e in errors), index)
    if best is None:
        raise StudyError("no exponent gives a positive white level and flicker term")
    _, white, flicker, alpha, worst, index = best
    if index in (0, count):
        raise StudyError(f"the best exponent {alpha:g} lies on the edge of the search")
    return white, flicker, alpha, worst


def source(white, flicker, alpha, step=STEP):
    # ngspice trnoise: white samples of rms na every nt, with one-sided density 2 na^2 nt, and a
    # Kasdin sequence of deviation namp a sample, whose one-sided density below 1 / nt is
    # 2 namp^2 nt (2 pi f nt)^-alpha
    return {"na": math.sqrt(white / (2 * step)), "nt": step, "alpha": alpha,
            "namp": math.sqrt(flicker * (2 * math.pi) ** alpha / (2 * step ** (1 - alpha)))}


def read_source(path=SOURCE):
    try:
        data = tomllib.loads(Path(path).read_text())
        fields = data["source"]
        read = {key: float(fields[key]) for key in ("white", "flicker", "na", "nt", "alpha", "namp")}
        spectrum = data["spectrum"]
        read["spectrum"] = [(float(f), float(d)) for f, d in zip(spectrum["frequency"], spectrum["density"])]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise StudyError(f"cannot read the trnoise source {path}: {error}") from None
    if len(read["spectrum"]) < 2 or len(spectrum["frequency"]) != len(spectrum["density"]):
        raise StudyError(f"the trnoise source {path} holds no usable spectrum")
    return read


FIT_DECK = """\
* trnoise fit: static input noise of chopamp at tt, phase low

.lib {kit} tt
.temp 27
.param vdd = 1.8
.include {schematic}

Vdd vdd 0 {{vdd}}
Vsen vsens 0 {{vdd}}
Vclk clk 0 0
Ij1 vsens ej1 2u
Ij2 vsens ej2 2u
xq1 0 0 ej1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 0 0 ej2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Bcm  cm  0 V = v(ej1)
Bn   inn 0 V = v(cm)
Vsig inp cm dc 0 ac 1
xdut vdd 0 inp inn outp outn outp outn clk chopamp
Cp outp 0 2p
Cn outn 0 2p
Rphase 0 xdut.phase 1k
.options reltol = 1e-5 vntol = 1e-9 abstol = 1e-14

.control
set filetype = ascii
op
noise v(outp, outn) vsig dec 10 0.5 1meg 1
setplot previous
write spectrum.raw
echo "fit_runs = 1"
.endc
.end
"""


def schematic(folder):
    folder.mkdir(parents=True, exist_ok=True)
    return write_schematic(folder / "chopamp.spice", parts=[DESIGN / "clock.spice"], design=DESIGN)


def run_fit(folder):
    kit = spice.kit_folder() / "sky130.lib.spice"
    deck = FIT_DECK.format(kit=kit, schematic=schematic(folder))
    spice.run(deck, folder, ["fit_runs"], deck_name="fit", settings=["set ngbehavior=hsa"], timeout=900)
    values = read_raw((folder / "spectrum.raw").read_text())
    frequencies, chopped, _ = post_tables().input_powers(values)
    return fit(frequencies, chopped), frequencies, chopped


def write_source(found, frequencies, densities, path=SOURCE):
    white, flicker, alpha, worst = found
    fields = source(white, flicker, alpha)
    corner = (flicker / white) ** (1 / alpha)
    text = "\n".join([
        "# " + "=" * 78,
        "# trnoise.toml    trnoise source of the chopped-domain input noise",
        "# " + "=" * 78,
        "",
        f"# Written by design/chopamp/study/trnoise.py fit at commit {revision()}, from .noise",
        "# of the chopamp schematic at tt in the phase low, the sources between CH_in,",
        f"# CH_fb and CH_out, fitted from {FIT_BAND[0]:g} Hz to {FIT_BAND[1]:g} Hz as W + A / f^alpha.",
        "",
        "[source]",
        f"white   = {white:.6e}    # V^2/Hz",
        f"flicker = {flicker:.6e}    # A, V^2/Hz at 1 Hz",
        f"alpha   = {alpha:.3f}",
        f"corner  = {corner:.6g}    # Hz, where the two parts are equal",
        f"worst   = {worst:.4f}    # largest relative error of the fit in its band",
        f"na      = {fields['na']:.6e}    # V rms, white part",
        f"nt      = {fields['nt']:.3e}    # s",
        f"namp    = {fields['namp']:.6e}    # V, 1/f part",
        "",
        "# the .noise spectrum of those sources, V^2/Hz",
        "[spectrum]",
        "frequency = [" + ", ".join(f"{f:.6g}" for f in frequencies) + "]",
        "density   = [" + ", ".join(f"{d:.6e}" for d in densities) + "]",
        "",
    ])
    Path(path).write_text(text)


# ------------------------------------------------------------------------------
# check of the source alone
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# the source's sequence
# ------------------------------------------------------------------------------

# ngspice 45 here gives a trnoise source a new random sequence on every run,
# whatever rndseed, setseed or option seed say. The runs therefore take the
# sequence that trnoise would draw, white samples of rms na every nt plus a
# Kasdin 1/f^alpha sequence of deviation namp, from numpy with a fixed seed, and
# feed it through a PWL source, which puts a breakpoint on every sample as
# trnoise does.

def sequence(fields, duration, seed):
    import numpy
    count = int(round(duration / fields["nt"])) + 1
    generator = numpy.random.default_rng(seed)
    white = generator.normal(0.0, fields["na"], count)
    coefficients = numpy.empty(count)
    coefficients[0] = 1.0
    half = fields["alpha"] / 2
    for index in range(1, count):
        coefficients[index] = coefficients[index - 1] * (half + index - 1) / index
    drive = generator.normal(0.0, fields["namp"], count)
    length = 1 << (2 * count - 1).bit_length()
    flicker = numpy.fft.irfft(numpy.fft.rfft(coefficients, length) * numpy.fft.rfft(drive, length), length)[:count]
    times = numpy.arange(count) * fields["nt"]
    return times, white + flicker


def write_source_line(path, name, plus, minus, times, values, per_line=40):
    lines = [f"{name} {plus} {minus} pwl("]
    pairs = [f"{t:.9e} {v:.9e}" for t, v in zip(times, values)]
    for start in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[start:start + per_line]))
    lines.append("+ )")
    Path(path).write_text("\n".join(lines) + "\n")


PASS_DECK = """\
* trnoise pass-through: the source's sequence through a PWL source

.include source.spice
Rn n 0 1k

.control
tran {nt:.3e} {duration:g} 0 {nt:.3e}
linearize v(n)
wrdata through.txt v(n)
echo "pass_runs = 1"
.endc
.end
"""


def run_passthrough(folder, fields, duration=2e-3, seed=SEED):
    # ngspice must give back the sequence at its own sample times
    import numpy
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    times, values = sequence(fields, duration, seed)
    write_source_line(folder / "source.spice", "vsource", "n", "0", times, values)
    spice.run(PASS_DECK.format(nt=fields["nt"], duration=duration), folder, ["pass_runs"], deck_name="through",
              timeout=300)
    got_times, got = read_columns(folder / "through.txt")
    expected = numpy.interp(got_times, times, values)
    return float(numpy.max(numpy.abs(got - expected)) / numpy.std(values))


def welch(samples, step, segment):
    # one-sided power density, Hann windows overlapping by half
    import numpy
    samples = numpy.asarray(samples, dtype=float)
    length = int(round(segment / step))
    if len(samples) < 2 * length:
        raise StudyError(f"{len(samples)} samples hold fewer than two segments of {length}")
    window = numpy.hanning(length)
    scale = 1.0 / (numpy.sum(window ** 2) / step)
    spectra = []
    for start in range(0, len(samples) - length + 1, length // 2):
        piece = samples[start:start + length]
        piece = (piece - piece.mean()) * window
        spectra.append(2 * scale * numpy.abs(numpy.fft.rfft(piece)) ** 2)
    frequencies = numpy.fft.rfftfreq(length, step)
    return frequencies, numpy.mean(spectra, axis=0), len(spectra)


def read_columns(path):
    import numpy
    try:
        data = numpy.loadtxt(path)
    except (OSError, ValueError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 4:
        raise StudyError(f"{path} holds no time and value columns")
    return data[:, 0], data[:, 1]


def bands(frequencies, density, target, band, count=10):
    # measured over target in log-spaced bands, each the mean of its bins
    import numpy
    edges = numpy.logspace(math.log10(band[0]), math.log10(band[1]), count + 1)
    ratios = []
    for low, high in zip(edges, edges[1:]):
        chosen = (frequencies >= low) & (frequencies < high)
        if not chosen.any():
            raise StudyError(f"no Welch bin lies between {low:.0f} and {high:.0f} Hz")
        measured = float(numpy.mean(density[chosen]))
        expected = float(numpy.mean([target(f) for f in frequencies[chosen]]))
        ratios.append((math.sqrt(low * high), measured / expected, int(chosen.sum())))
    return ratios


def run_check(fields, duration=CHECK_TIME, seed=SEED):
    # Welch spectrum of the source's sequence, in bands against the .noise spectrum
    _, values = sequence(fields, duration, seed)
    frequencies, density, segments = welch(values, fields["nt"], SEGMENT)
    points = fields["spectrum"]

    def target(f):
        return interpolate([p for p, _ in points], [d for _, d in points], f)

    return bands(frequencies, density, target, CHECK_BAND, count=CHECK_BANDS), segments


def passes(ratios, limit=CHECK_LIMIT):
    # every band within the limit of its target
    if not ratios:
        raise StudyError("no band to judge")
    return max(abs(ratio - 1) for _, ratio, _ in ratios) <= limit


# ------------------------------------------------------------------------------
# chopped transient
# ------------------------------------------------------------------------------

SETTLE   = 0.5e-3     # run before the record, for the loops to settle
WINDOW   = 2e-3       # Welch segment of the record
BASEBAND = (500.0, 5e3)

CHOPPED_DECK = """\
* trnoise chopped: chopamp at tt with the trnoise source after CH_in

.lib {kit} tt
.temp 27
.param vdd = 1.8
.include study.spice

Vdd  vdd 0 {{vdd}}
Vsen vsens 0 {{vdd}}
Vclk clk 0 pulse(0 {{vdd}} 0 2n 2n 12.498u 25u)
Ij1 vsens ej1 2u
Ij2 vsens ej2 2u
xq1 0 0 ej1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 0 0 ej2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xdut vdd 0 ej1 ej2 outp outn outp outn clk chopamp
Cp outp 0 2p
Cn outn 0 2p
.ic v(xdut.phase) = 0
.options reltol = 1e-5 vntol = 1e-9 abstol = 1e-14 chgtol = 1e-15
.options klu

.control
tran {nt:.3e} {stop:.6e} 0 {nt:.3e}
let out = v(outp) - v(outn)
linearize out
wrdata record.txt out
echo "chopped_runs = 1"
.endc
.end
"""


def study_schematic(folder):
    # the schematic with the source in series between CH_in and pair A's gate
    text = schematic(folder).read_text()
    lines, placed = [], 0
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["xchin"]:
            if words[3] != "gap":
                raise StudyError(f"CH_in does not drive gap: {line}")
            words[3] = "gap_switch"
            lines += [" ".join(words), ".include source.spice"]
            placed += 1
            continue
        lines.append(line)
    if placed != 1:
        raise StudyError(f"CH_in found {placed} times in the schematic")
    (folder / "study.spice").write_text("\n".join(lines) + "\n")


def run_chopped(folder, fields, periods=PERIODS, seed=SEED):
    folder.mkdir(parents=True, exist_ok=True)
    study_schematic(folder)
    stop = SETTLE + periods / CHOP_HZ
    times, values = sequence(fields, stop, seed)
    write_source_line(folder / "source.spice", "vsource", "gap", "gap_switch", times, values)
    deck = CHOPPED_DECK.format(kit=spice.kit_folder() / "sky130.lib.spice", nt=fields["nt"], stop=stop)
    spice.run(deck, folder, ["chopped_runs"], deck_name="chopped", settings=["set ngbehavior=hsa"])


def analyse(folder, fields, gain_db):
    # baseband density at the input from the record, against the folding of the source's spectrum
    import numpy
    times, out = read_columns(folder / "record.txt")
    keep = times >= SETTLE
    times, out = times[keep], out[keep]
    step = float(times[1] - times[0])
    if abs(step / fields["nt"] - 1) > 1e-3:
        raise StudyError(f"the record's step {step:g} s is not the source's {fields['nt']:g} s")
    frequencies, density, _ = welch(out, step, WINDOW)
    chosen = (frequencies >= BASEBAND[0]) & (frequencies <= BASEBAND[1])
    gain = 10 ** (gain_db / 20)
    referred = density[chosen] / gain ** 2
    mean = float(numpy.mean(referred))

    # The spread is the standard error of the band means of segments that do not
    # overlap, because neighbouring bins of a Hann window and overlapping segments
    # are correlated, and a spread counted from their number comes out too small.
    length = int(round(WINDOW / step))
    window = numpy.hanning(length)
    scale = 1.0 / (numpy.sum(window ** 2) / step)
    means = []
    for start in range(0, len(out) - length + 1, length):
        piece = (out[start:start + length] - out[start:start + length].mean()) * window
        spectrum = 2 * scale * numpy.abs(numpy.fft.rfft(piece)) ** 2
        means.append(float(numpy.mean(spectrum[chosen])) / gain ** 2)
    if len(means) < 3:
        raise StudyError(f"the record holds {len(means)} whole segments, fewer than three")
    spread = float(numpy.std(means, ddof=1) / math.sqrt(len(means)))
    points = fields["spectrum"]
    harmonics = int((points[-1][0] / CHOP_HZ + 1) // 2)
    predicted = folded([p for p, _ in points], [d for _, d in points], CHOP_HZ, harmonics)
    return {"density": mean, "spread": spread, "predicted": predicted, "segments": len(means),
            "bins": int(chosen.sum()), "step": step, "harmonics": harmonics,
            "record": float(times[-1] - times[0])}


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="trnoise source of the chopamp input noise")
    parser.add_argument("step", choices=["fit", "check", "chopped", "analyse"])
    parser.add_argument("--periods", type=int, default=PERIODS, help="chop periods of the chopped run")
    parser.add_argument("--folder", help="run folder of an earlier chopped run, for analyse")
    parser.add_argument("--gain-db", type=float, default=40.006, help="chopped gain at tt, from the chop bench")
    args = parser.parse_args(argv)
    folder = BUILD / time.strftime("%Y%m%d-%H%M%S")
    started = time.time()
    try:
        if args.step == "fit":
            found, frequencies, densities = run_fit(folder)
            write_source(found, frequencies, densities)
            white, flicker, alpha, worst = found
            print(f"white {math.sqrt(white) * 1e9:.3f} nV/rtHz, flicker {flicker:.4e} V^2/Hz at 1 Hz, "
                  f"alpha {alpha:.3f}, corner {(flicker / white) ** (1 / alpha):.1f} Hz, "
                  f"worst error of the fit {100 * worst:.1f} %, written to {SOURCE.relative_to(ROOT)}")
        elif args.step in ("chopped", "analyse"):
            fields = read_source()
            if args.step == "chopped":
                if args.periods < 1:
                    raise StudyError("the chopped run needs at least one chop period")
                run_chopped(folder, fields, periods=args.periods)
            else:
                if not args.folder:
                    raise StudyError("analyse needs --folder")
                folder = Path(args.folder).resolve()
            found = analyse(folder, fields, args.gain_db)
            density, spread = math.sqrt(found["density"]), found["spread"] / (2 * math.sqrt(found["density"]))
            band = math.sqrt(BAND_WIDTH)
            print(f"baseband {1e9 * density:.2f} +- {1e9 * spread:.2f} nV/rtHz at the input from "
                  f"{BASEBAND[0]:g} to {BASEBAND[1]:g} Hz, {found['bins']} bins, spread from {found['segments']} whole segments, "
                  f"{1e3 * found['record']:.2f} ms of record")
            print(f"0.1 to 10 Hz {1e6 * density * band:.4f} +- {1e6 * spread * band:.4f} uVrms, "
                  f"taking the baseband density as flat")
            print(f"folded source spectrum {1e9 * math.sqrt(found['predicted']):.2f} nV/rtHz over "
                  f"{found['harmonics']} odd harmonics")
        else:
            fields = read_source()
            ratios, segments = run_check(fields)
            for centre, ratio, bins in ratios:
                print(f"{centre:10.0f} Hz  measured / target {ratio:.4f}  ({bins} bins, {segments} segments)")
            drift = run_passthrough(folder, fields)
            print(f"PWL source against the sequence: largest difference {drift:.2e} of its rms")
            worst = max(abs(ratio - 1) for _, ratio, _ in ratios)
            print(f"worst {100 * worst:.1f} % against {100 * CHECK_LIMIT:.0f} %")
            if not passes(ratios):
                return 1
    except (StudyError, NoiseError, spice.SimulationError) as error:
        print(f"trnoise: {error}", file=sys.stderr)
        return 1
    print(f"run {folder.relative_to(ROOT)} at commit {revision()}, {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
