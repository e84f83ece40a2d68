# ==============================================================================
# noise.py    chopped noise folded from a static spectrum
# ==============================================================================

import math
import re


class NoiseError(ValueError):
    pass


# ------------------------------------------------------------------------------
# folding
# ------------------------------------------------------------------------------

def weight(k):
    # power that a square-wave chopper moves from its k-th harmonic to baseband
    if k < 1 or k % 2 == 0:
        raise NoiseError(f"harmonic {k} is not odd")
    return 8 / (math.pi ** 2 * k ** 2)


def interpolate(frequencies, densities, f):
    # power density between two points of the grid, as a power law
    if not frequencies or len(frequencies) != len(densities):
        raise NoiseError("the spectrum is empty or its two columns differ in length")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise NoiseError("the spectrum's frequencies do not rise")
    if any(not math.isfinite(d) or d <= 0 for d in densities):
        raise NoiseError("the spectrum holds a density that is not finite and positive")
    tolerance = 1e-9 * f
    if f < frequencies[0] - tolerance or f > frequencies[-1] + tolerance:
        raise NoiseError(f"{f:g} Hz lies outside the spectrum, {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    for index in range(len(frequencies) - 1):
        f0, f1 = frequencies[index], frequencies[index + 1]
        if f <= f1 + tolerance:
            if abs(f - f0) <= tolerance:
                return densities[index]
            if abs(f - f1) <= tolerance:
                return densities[index + 1]
            slope = math.log(densities[index + 1] / densities[index]) / math.log(f1 / f0)
            return densities[index] * (f / f0) ** slope
    return densities[-1]


def folded(frequencies, densities, chop_hz, harmonics):
    # Baseband density of a chopped source from its static power density: the odd
    # harmonics up to the last one listed, and beyond it the rest of the weight at
    # the last harmonic's density, so that a white spectrum comes back unchanged.
    if harmonics < 1:
        raise NoiseError("at least one harmonic is folded")
    total, used = 0.0, 0.0
    for k in range(1, 2 * harmonics, 2):
        density = interpolate(frequencies, densities, k * chop_hz)
        total += weight(k) * density
        used += weight(k)
    return total + (1 - used) * density


def band_power(frequencies, densities, low, high):
    # integral of a power density between two frequencies, each grid step as a power law
    if high <= low:
        raise NoiseError(f"the band {low:g} to {high:g} Hz is empty")
    points = [low] + [f for f in frequencies if low < f < high] + [high]
    power = 0.0
    for f0, f1 in zip(points, points[1:]):
        d0, d1 = interpolate(frequencies, densities, f0), interpolate(frequencies, densities, f1)
        slope = math.log(d1 / d0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            power += d0 * f0 * math.log(f1 / f0)
        else:
            power += d0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return power


# ------------------------------------------------------------------------------
# ngspice ASCII raw files
# ------------------------------------------------------------------------------

def read_raw(text):
    # vectors of the last plot of an ASCII raw file, by name
    lines = text.splitlines()
    try:
        start = max(i for i, line in enumerate(lines) if line.startswith("Plotname:"))
    except ValueError:
        raise NoiseError("no plot in the raw file") from None
    header, names, count, points = {}, [], None, None
    index = start
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError("the raw file gives no variable or point count") from None
    if "complex" in header.get("Flags", ""):
        raise NoiseError("the raw file holds complex values")
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise NoiseError(f"unreadable variable line '{line}'")
        names.append(fields[1])
    index += 1 + count
    if index >= len(lines) or lines[index] != "Values:":
        raise NoiseError("the raw file has no Values section after its variables")
    numbers = " ".join(lines[index + 1:]).split()
    values = {name: [] for name in names}
    position = 0
    for point in range(points):
        if position >= len(numbers) or numbers[position] != str(point):
            raise NoiseError(f"point {point} is missing from the raw file")
        position += 1
        for name in names:
            try:
                values[name].append(float(numbers[position]))
            except (IndexError, ValueError):
                raise NoiseError(f"point {point} of {name} is missing or unreadable") from None
            position += 1
    return values


# ------------------------------------------------------------------------------
# noise contributions
# ------------------------------------------------------------------------------

PARTS = re.compile(r"(?:\.msky130_fd_pr__[a-z0-9_]+\.\w+|_1overf|_thermal|_ib|_ic|_rb|_rc|_re)$")
DEVICE = re.compile(r"^onoise(?:\.m\.|_[rqd]\.|_)(?P<path>.+?)(?:\.[mqd]sky130_fd_pr__[a-z0-9_]+)?$")


def instance(name):
    # the top-level instance of a whole-device noise vector, or None for a sub-term
    if not name.startswith("onoise") or name == "onoise_spectrum" or PARTS.search(name):
        return None
    match = DEVICE.match(name)
    path = match.group("path")
    path = re.sub(r"\.(?:rbody|rhead)$", "", path)
    if path.startswith("xdut."):
        path = path[len("xdut."):]
    top = path.split(".")[0]
    return re.sub(r"_\d+$", "", top)


def contributions(values):
    # output noise power of each top-level instance, summed over its fingers and parts
    grouped = {}
    for name, column in values.items():
        top = instance(name)
        if top is None:
            continue
        powers = [v * v for v in column]
        if top in grouped:
            grouped[top] = [a + b for a, b in zip(grouped[top], powers)]
        else:
            grouped[top] = powers
    if not grouped:
        raise NoiseError("the raw file holds no device noise vector")
    return grouped
