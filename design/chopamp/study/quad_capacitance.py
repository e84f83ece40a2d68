# ==============================================================================
# quad_capacitance.py    extracted crossing capacitance of every quad the project draws
# ==============================================================================

import argparse
import math
import re
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
BUILD = ROOT / "build" / "study" / "quad_capacitance"
SIZES = ROOT / "design" / "chopamp" / "sizes.toml"
SCHEMATIC = ROOT / "design" / "chopamp" / "chopamp.spice"
MAKEFILE = ROOT / "Makefile"
LIMITS = "signoff/prims.limits.toml"      # kind, kit and corners of the configuration written

GROUND_LIMIT = 0.01
CLOCK_LIMIT = 0.05
EPSILON = 1e-9
NETS = ("out_p", "out_n")
CLOCKS = ("ph1", "ph2")
BODY = "b"
SUBSTRATE = ("0", "gnd", "vsubs", "substrate", "untied_substrate")   # Magic's substrate node, when apart from b

# the probe quads of the issue, none of which the project builds as such
STRESS = [
    ("probe_20",  "probe, issue", dict(dev="nfet_01v8_lvt", w=20.0, l=0.15, fingers=4, half_dummies=False)),
    ("probe_5",   "probe, issue", dict(dev="nfet_01v8_lvt", w=5.0, l=0.15, fingers=4, half_dummies=True)),
    ("probe_042", "probe, issue", dict(dev="nfet_01v8_lvt", w=0.42, l=0.15, fingers=1, half_dummies=False)),
]

# kit constants of a wire over substrate, aF/um2 and aF/um, from the extraction rules of the
# kit's Magic technology file (sky130A.tech, defaultareacap and defaultperimeter)
AREA_CAP = {"met1": 25.78, "met2": 17.5}
FRINGE_CAP = {"met1": 40.57, "met2": 37.76}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}


class StudyError(Exception):
    pass


# ------------------------------------------------------------------------------
# hand calculation
# ------------------------------------------------------------------------------

def wire_capacitance(layer, length, width):
    """Capacitance of a lone rectangle of a layer over substrate, F."""
    return (AREA_CAP[layer] * length * width + FRINGE_CAP[layer] * 2 * (length + width)) * 1e-18


# ------------------------------------------------------------------------------
# the quads
# ------------------------------------------------------------------------------

def makefile_quad(path=MAKEFILE):
    """The example quad: the options of the Makefile's `prim quad` command."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    for line in text.splitlines():
        if "prim quad" not in " ".join(line.split()):
            continue
        try:
            words = shlex.split(line.strip())
        except ValueError as error:
            raise StudyError(f"{path}: cannot read '{line.strip()}': {error}") from None
        for index in range(len(words) - 1):
            if words[index] == "prim" and words[index + 1] == "quad":
                return quad_options(words[index + 2:], path)
    raise StudyError(f"{path}: no `prim quad` command")


def quad_options(words, source):
    options = dict(dev="nfet_01v8", w=1.0, l=0.15, fingers=1, half_dummies=False)
    values = {"--dev": ("dev", str), "--w": ("w", float), "--l": ("l", float), "--fingers": ("fingers", int)}
    index = 0
    while index < len(words):
        word = words[index]
        if word == "--half-dummies":
            options["half_dummies"] = True
        elif word in values:
            key, kind = values[word]
            if index + 1 >= len(words):
                raise StudyError(f"{source}: {word} has no value")
            try:
                options[key] = kind(words[index + 1])
            except ValueError:
                raise StudyError(f"{source}: {word} {words[index + 1]} is not a {kind.__name__}") from None
            index += 1
        index += 1
    return options


def block_quads(schematic=SCHEMATIC, sizes=SIZES):
    """Quads of the chopamp block: (section, users, options) for each chopper subcircuit.

    The schematic gives each chopper instance's subcircuit, and the subcircuit's switch lines give
    the device and the sizes.toml section; a section's w is one finger, so a switch is w x fingers.
    """
    try:
        text = Path(schematic).read_text()
        table = tomllib.loads(Path(sizes).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read the block's schematic or sizes: {error}") from None
    users, body, current = {}, {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            body[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif words[0].lower().startswith("xch") and words[-1].startswith("chquad"):
            users.setdefault(words[-1], []).append("CH_" + words[0][3:])
        elif current is not None:
            body[current].append(line)
    if not users:
        raise StudyError(f"{schematic}: no chopper quad instance")
    quads = []
    for name, who in users.items():
        lines = body.get(name)
        if not lines:
            raise StudyError(f"{schematic}: chopper subcircuit {name} is not defined")
        match = re.search(r"sky130_fd_pr__(\S+)\s+W=\{(\w+)\.w\}\s+L=\{\2\.l\}\s+\$ repeat \{\2\.fingers\}", lines[0])
        if not match:
            raise StudyError(f"{schematic}: cannot read the switch of {name}: {lines[0].strip()}")
        device, section = match.groups()
        entry = table.get(section)
        if entry is None or not all(key in entry for key in ("w", "l", "fingers")):
            raise StudyError(f"{sizes}: no w, l and fingers in [{section}]")
        fingers = int(entry["fingers"])
        options = dict(dev=device, w=round(float(entry["w"]) * fingers, 6), l=float(entry["l"]), fingers=fingers)
        quads.append((section, ", ".join(who), options))
    return quads


def project_quads():
    """(cell, role, options) of every quad to draw, project quads first and then the probes."""
    quads = [("example", "example, Makefile", makefile_quad())]
    for section, who, options in block_quads():
        # the block layout is not drawn yet, so each block quad is drawn with and without half dummies
        quads.append((section, who, dict(options, half_dummies=False)))
        quads.append((section + "_hd", who, dict(options, half_dummies=True)))
    for cell, role, options in STRESS:
        same = [name for name, _, drawn in quads if drawn == options]
        quads.append((cell, role + (f"; the drawing of {same[0]}" if same else ""), options))
    return quads


# ------------------------------------------------------------------------------
# reading an extracted netlist
# ------------------------------------------------------------------------------

def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1)) * SCALE[match.group(2).lower() if match.group(2) else None]
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def read_netlist(path, cell):
    """Ports and capacitors of the cell's subcircuit in an extracted netlist.

    Returns (ports, caps) with caps keyed by the frozenset of the two nets, F. Raises StudyError
    for a missing or unreadable file, a file without the cell's subcircuit or its end, and a
    capacitor line that does not read as two nodes and one finite, positive value.
    """
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"cannot read the extracted netlist {path}: {error}") from None
    ports, caps, inside, ended = None, {}, False, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise StudyError(f"{path}:{number}: .subckt without a name")
            if words[1] == cell:
                if ports is not None:
                    raise StudyError(f"{path}:{number}: a second subcircuit {cell}")
                ports, inside = words[2:], True
            continue
        if head == ".ends":
            if inside:
                inside, ended = False, True
            continue
        if not inside or head[0] != "c":
            continue
        if len(words) < 4:
            raise StudyError(f"{path}:{number}: garbled capacitor line '{line.strip()}'")
        try:
            value = spice_number(words[3])
        except ValueError:
            raise StudyError(f"{path}:{number}: garbled capacitor value '{words[3]}'") from None
        if value <= 0:
            raise StudyError(f"{path}:{number}: capacitor {words[0]} of {value:g} F")
        if words[1] == words[2]:
            continue
        key = frozenset((words[1], words[2]))
        caps[key] = caps.get(key, 0.0) + value
    if ports is None:
        raise StudyError(f"{path}: no subcircuit {cell}")
    if not ended:
        raise StudyError(f"{path}: subcircuit {cell} has no .ends; the file is cut short")
    if not caps:
        raise StudyError(f"{path}: subcircuit {cell} holds no capacitor")
    return ports, caps


def nets_of(caps):
    return {net for key in caps for net in key}


def capacitance(caps, net, others, path="netlist"):
    """Total capacitance between net and any of others; a net or pair that is not there raises."""
    present = nets_of(caps)
    if net not in present:
        raise StudyError(f"{path}: net {net} is not in the netlist")
    found = [caps[key] for key in caps if net in key and (set(key) - {net}) & set(others)]
    if not found:
        raise StudyError(f"{path}: no capacitance between {net} and {' or '.join(sorted(others))}")
    return sum(found)


def quad_figures(caps, path="netlist"):
    """{net: {"ground": F, "ph1": F, "ph2": F}} for out_p and out_n."""
    present = nets_of(caps)
    if BODY not in present:
        raise StudyError(f"{path}: net {BODY} is not in the netlist")
    ground = {BODY} | {n for n in present if n.lower() in SUBSTRATE}
    figures = {}
    for net in NETS:
        row = {"ground": capacitance(caps, net, ground, path)}
        for clock in CLOCKS:
            row[clock] = capacitance(caps, net, {clock}, path)
        figures[net] = row
    return figures


# ------------------------------------------------------------------------------
# judging
# ------------------------------------------------------------------------------

def mismatch(a, b):
    """Relative difference of two capacitances, against the smaller one."""
    if not (a > 0 and b > 0) or not (math.isfinite(a) and math.isfinite(b)):
        raise StudyError(f"cannot compare capacitances {a!r} and {b!r}")
    return abs(a - b) / min(a, b)


def within(a, b, limit):
    # a mismatch equal to the limit is within it; EPSILON only absorbs the rounding of the division
    return mismatch(a, b) <= limit + EPSILON


def judge(figures):
    """[(quantity, out_p, out_n, mismatch, limit, ok)] for ground and each clock."""
    rows = []
    for quantity, limit in (("ground", GROUND_LIMIT), *((clock, CLOCK_LIMIT) for clock in CLOCKS)):
        p, n = figures["out_p"][quantity], figures["out_n"][quantity]
        rows.append((quantity, p, n, mismatch(p, n), limit, within(p, n, limit)))
    return rows


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

def commit():
    run = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if run.returncode != 0:
        return "unknown"
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return run.stdout.strip() + (" with local changes" if dirty else "")


def draw(folder, quads):
    sys.path.insert(0, str(ROOT))
    from jalon.prim import ChopperQuad
    cells = folder / "cells"
    cells.mkdir(parents=True)
    for cell, _, options in quads:
        quad = ChopperQuad(name=cell, **options)
        quad.gds(cells / f"{cell}.gds")
        quad.spice(cells / f"{cell}.spice")
        findings = quad.check()
        if findings:
            raise StudyError(f"quad {cell} fails the check: {findings[0]}")
    return cells


def configuration(folder, cells, names):
    # signoff extract takes only cells of a configuration (or of the kit), so the run writes one
    path = folder / "quads.toml"
    listed = ", ".join(f'"{name}"' for name in names)
    path.write_text("\n".join([
        "# written by design/chopamp/study/quad_capacitance.py for its own run",
        f'include = "{LIMITS}"',
        'name = "quad_capacitance"',
        "",
        "[library]",
        f"cells     = [{listed}]",
        f'layout    = "{cells}/{{cell}}.gds"',
        f'schematic = "{cells}/{{cell}}.spice"',
        ""]))
    return path


def extract(folder, config, names):
    command = ["signoff", "extract", str(config), *names, "--out", str(folder / "extract"),
               "--to", str(folder / "extracted")]
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise StudyError(f"cannot run signoff: {error}") from None
    (folder / "extract.log").write_text(" ".join(command) + "\n" + run.stdout + run.stderr)
    if run.returncode != 0 or "FAIL" in run.stdout:
        raise StudyError(f"signoff extract failed (exit {run.returncode}), see {folder / 'extract.log'}")
    return {name: folder / "extracted" / f"{name}.spice" for name in names}


def size_text(options):
    return (f"{options['dev']} {options['w']:g}/{options['l']:g} um, {options['fingers']} finger"
            f"{'s' if options['fingers'] != 1 else ''}{', half dummies' if options['half_dummies'] else ''}")


def report(folder, argv, quads, results):
    lines = [
        "quad_capacitance: out_p against out_n, extracted by signoff extract",
        f"command: {' '.join(['python', 'design/chopamp/study/quad_capacitance.py', *argv])}",
        f"commit:  {commit()}",
        f"folder:  {folder}",
        f"limits:  {GROUND_LIMIT * 100:g} % to ground, {CLOCK_LIMIT * 100:g} % to each clock line, "
        "against the smaller of the two",
        "",
        f"{'quad':<11} {'':<5} {'out_p fF':>9} {'out_n fF':>9} {'diff %':>7}  verdict   drawing",
    ]
    csv = ["quad,role,dev,w_um,l_um,fingers,half_dummies,quantity,out_p_fF,out_n_fF,mismatch,limit,ok"]
    good = True
    for (cell, role, options), rows in zip(quads, results):
        for index, (quantity, p, n, diff, limit, ok) in enumerate(rows):
            good &= ok
            name = cell if index == 0 else ""
            drawing = f"{size_text(options)} ({role})" if index == 0 else ""
            lines.append(f"{name:<11} {quantity:<5} {p * 1e15:9.4f} {n * 1e15:9.4f} {diff * 100:7.3f}  "
                         f"{'within' if ok else 'OUTSIDE':<8}  {drawing}")
            csv.append(",".join(str(v) for v in (cell, f'"{role}"', options["dev"], options["w"], options["l"],
                                                 options["fingers"], options["half_dummies"], quantity,
                                                 f"{p * 1e15:.5f}", f"{n * 1e15:.5f}", f"{diff:.6f}", limit, ok)))
    lines += ["", "verdict: " + ("every quad within its limits" if good else "a quad misses a limit")]
    (folder / "report.txt").write_text("\n".join(lines) + "\n")
    (folder / "figures.csv").write_text("\n".join(csv) + "\n")
    print("\n".join(lines))
    return good


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="extracted crossing capacitance of every quad")
    parser.add_argument("--only", nargs="+", metavar="QUAD", help="draw and judge these quads only")
    args = parser.parse_args(argv)
    quads = project_quads()
    if args.only:
        unknown = sorted(set(args.only) - {cell for cell, _, _ in quads})
        if unknown:
            raise StudyError(f"no quad {', '.join(unknown)}; the quads are {', '.join(c for c, _, _ in quads)}")
        quads = [q for q in quads if q[0] in args.only]
    folder = BUILD / time.strftime("%Y%m%d-%H%M%S")
    folder.mkdir(parents=True)
    print(f"quad_capacitance: run folder {folder}")
    names = [cell for cell, _, _ in quads]
    cells = draw(folder, quads)
    netlists = extract(folder, configuration(folder, cells, names), names)
    results = []
    for name in names:
        _, caps = read_netlist(netlists[name], name)
        results.append(judge(quad_figures(caps, netlists[name])))
    return 0 if report(folder, argv, quads, results) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"quad_capacitance: error: {error}", file=sys.stderr)
        sys.exit(2)
