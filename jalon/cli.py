# ==============================================================================
# cli.py    the jalon command
# ==============================================================================

import argparse
import sys
from pathlib import Path

from .check import CheckError, check_gds
from .gds import LayoutError
from .sensor import SensorError, signals
from .tech import TechError


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


# ------------------------------------------------------------------------------
# jalon prim
# ------------------------------------------------------------------------------

def prim_pair(args):
    from .prim import DiffPair
    cell = DiffPair(args.dev, args.w, args.l, args.fingers, args.pattern, args.dummies, name=args.name,
                    ratio=args.ratio)
    return write_cell(cell, args.name, args.output)


def prim_quad(args):
    from .prim import ChopperQuad
    cell = ChopperQuad(args.dev, args.w, args.l, args.fingers, args.half_dummies, name=args.name)
    return write_cell(cell, args.name, args.output)


def prim_resarray(args):
    from .prim import ResArray
    cell = ResArray(args.dev, args.units, args.ratio, args.w, args.l, args.dummies, args.connect, name=args.name)
    return write_cell(cell, args.name, args.output)


def prim_caparray(args):
    from .prim import CapArray
    cell = CapArray(args.dev, args.unit, args.count, args.centroid, args.dummies, args.ratio, name=args.name)
    return write_cell(cell, args.name, args.output)


def prim_ring(args):
    from .prim import GuardRing
    cell = GuardRing(args.kind, args.around, args.width, args.spacing, args.net, name=args.name)
    return write_cell(cell, cell.name, args.output)


def prim_logic(args):
    from .prim import LogicCell
    cell = LogicCell.from_netlist(args.netlist, args.cell, order=args.order)
    return write_cell(cell, args.cell, args.output)


def write_cell(cell, name, output):
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    gds = output / f"{name}.gds"
    spice = output / f"{name}.spice"
    cell.gds(gds)
    cell.spice(spice)
    print(f"{name}: layout {gds}")
    print(f"{name}: subcircuit {spice}")
    findings = check_gds(gds, cell=name)
    for finding in findings:
        print(f"{name}: {finding}")
    if not findings:
        print(f"{name}: check clean")
    return 1 if findings else 0


# ------------------------------------------------------------------------------
# jalon check
# ------------------------------------------------------------------------------

def check(args):
    findings = check_gds(args.gds, cell=args.cell, ring=args.ring or ())
    for finding in findings:
        print(f"{args.gds}: {finding}")
    if not findings:
        print(f"{args.gds}: check clean")
    return 1 if findings else 0


# ------------------------------------------------------------------------------
# jalon sensor
# ------------------------------------------------------------------------------

def sensor(args):
    for label, value in signals(args.table):
        print(f"sensor: signal {label} = {value:.1f} uV per percent of water")
    return 0


# ------------------------------------------------------------------------------
# jalon size
# ------------------------------------------------------------------------------

def size(args):
    import shutil
    from .size.space import SizingError, read_toml
    from .size import study
    from .size.chopamp import Design
    if args.block != "chopamp":
        raise UsageError(f"unknown block '{args.block}' (known: chopamp)")
    if args.trials < 1:
        raise UsageError(f"--trials must be at least 1, got {args.trials}")
    if args.workers is not None and args.workers < 1:
        raise UsageError(f"--workers must be at least 1, got {args.workers}")
    if shutil.which("ngspice") is None:
        raise UsageError("ngspice is not on PATH")
    try:
        design = Design(args.root)
        if args.sizes:
            design.sizes = read_toml(args.sizes, "sizes file")
        design.space.apply(design.sizes, design.space.start(design.sizes))
    except SizingError as error:
        raise UsageError(str(error)) from None
    output = Path(args.output)
    command = f"jalon size chopamp --seed {args.seed} --trials {args.trials}"
    trials, best = study.run_study(design, args.seed, args.trials, output, args.workers)
    feasible = sum(trial.feasible for trial in trials)
    print(f"size: {len(trials)} trials, {feasible} feasible, records in {output}")
    if best is None:
        print("size: no trial is feasible, so no sizes are written", file=sys.stderr)
        return 1
    study.write_sizes(output / "best_sizes.toml", best, args.seed, args.trials, command)
    print(f"size: best trial {best.number}, worst noise {best.objective:.2f} nV/rtHz, NEF {best.nef:.2f}, "
          f"area {best.area_um2:.0f} um2, sizes {output / 'best_sizes.toml'}")
    if args.pareto:
        _, front = study.run_pareto(design, args.seed, args.trials, output, args.workers)
        print(f"size: Pareto front of {len(front)} feasible points in {output / 'pareto.csv'}")
        if not front:
            print("size: no NSGA-II point is feasible", file=sys.stderr)
            return 1
    return 0


# ------------------------------------------------------------------------------
# parser
# ------------------------------------------------------------------------------

def parser():
    top = Parser(prog="jalon", description="SKY130 layout primitives and the chopamp front end")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    prim = commands.add_parser("prim", help="draw one primitive")
    kinds = prim.add_subparsers(dest="kind", required=True, parser_class=Parser)
    pair = kinds.add_parser("pair", help="differential pair")
    pair.add_argument("--dev", default="nfet_01v8")
    pair.add_argument("--w", type=float, default=4.0, help="finger width, um")
    pair.add_argument("--l", type=float, default=1.0, help="gate length, um")
    pair.add_argument("--fingers", type=int, default=8, help="fingers of each device, or of each ratio part")
    pair.add_argument("--ratio", help="groups of unit fingers in this ratio, such as 2:1 or 2:2:1")
    pair.add_argument("--pattern", default="ABBA")
    pair.add_argument("--dummies", type=int, default=2, help="dummy gates at each row end")
    pair.add_argument("--name", default="pair")
    pair.add_argument("-o", "--output", default="build")
    pair.set_defaults(run=prim_pair)

    quad = kinds.add_parser("quad", help="chopper quad")
    quad.add_argument("--dev", default="nfet_01v8")
    quad.add_argument("--w", type=float, default=1.0, help="width of each switch, um")
    quad.add_argument("--l", type=float, default=0.15, help="gate length, um")
    quad.add_argument("--fingers", type=int, default=1, help="fingers of each switch")
    quad.add_argument("--half-dummies", action="store_true", help="half-size dummy switches at the row ends")
    quad.add_argument("--name", default="quad")
    quad.add_argument("-o", "--output", default="build")
    quad.set_defaults(run=prim_quad)

    resarray = kinds.add_parser("resarray", help="ratioed res_high_po array")
    resarray.add_argument("--dev", default="res_high_po")
    resarray.add_argument("--units", type=int, default=11, help="active units in all groups")
    resarray.add_argument("--ratio", default="1:10", help="units of each group, such as 1:10 or 1:49")
    resarray.add_argument("--w", type=float, default=2.0, help="unit width, um")
    resarray.add_argument("--l", type=float, default=32.0, help="unit body length, um")
    resarray.add_argument("--dummies", type=int, default=1, help="dummy units at each row end")
    resarray.add_argument("--connect", default="series", help="series or parallel, for all groups or one per group")
    resarray.add_argument("--name", default="resarray")
    resarray.add_argument("-o", "--output", default="build")
    resarray.set_defaults(run=prim_resarray)

    caparray = kinds.add_parser("caparray", help="common-centroid MIM capacitor array")
    caparray.add_argument("--dev", default="cap_mim_m3_1")
    caparray.add_argument("--unit", default="10x10", help="unit size W x L, um, such as 10x10")
    caparray.add_argument("--count", type=int, default=8, help="active units in all groups")
    caparray.add_argument("--ratio", default="1:1", help="units of each group")
    caparray.add_argument("--centroid", action="store_true", help="common-centroid placement of the groups")
    caparray.add_argument("--dummies", action="store_true", help="a ring of tied dummy units")
    caparray.add_argument("--name", default="caparray")
    caparray.add_argument("-o", "--output", default="build")
    caparray.set_defaults(run=prim_caparray)

    ring = kinds.add_parser("ring", help="guard ring around a cell's GDS")
    ring.add_argument("--kind", default="ptap", help="ptap or ntap")
    ring.add_argument("--around", required=True, help="GDS of the enclosed cell, with its .spice beside it")
    ring.add_argument("--width", type=float, help="tap width, um (default: one licon and its enclosures)")
    ring.add_argument("--spacing", type=float, help="enclosed cell's box to the ring, um (default: the least legal)")
    ring.add_argument("--net", help="the ring's port (default: b for ptap, vdd for ntap)")
    ring.add_argument("--name", help="top cell (default: the enclosed cell's name with _ring)")
    ring.add_argument("-o", "--output", default="build")
    ring.set_defaults(run=prim_ring)

    logic = kinds.add_parser("logic", help="logic gates of a transistor netlist in N and P rows")
    logic.add_argument("--netlist", required=True, help="SPICE file holding the subcircuit")
    logic.add_argument("--cell", required=True, help="subcircuit to draw, and the top cell's name")
    logic.add_argument("--order", help="placement order of the devices, with matched nets")
    logic.add_argument("-o", "--output", default="build")
    logic.set_defaults(run=prim_logic)

    checker = commands.add_parser("check", help="layout check of a GDS")
    checker.add_argument("gds")
    checker.add_argument("--cell")
    checker.add_argument("--ring", action="append", metavar="CELL", help="a cell that must have a guard ring")
    checker.set_defaults(run=check)

    sizing = commands.add_parser("size", help="corner-constrained sizing of a block")
    sizing.add_argument("block", help="the block to size: chopamp")
    sizing.add_argument("--seed", type=int, default=7, help="seed of the TPE and NSGA-II samplers")
    sizing.add_argument("--trials", type=int, default=200, help="trials of the study, and of the front")
    sizing.add_argument("--pareto", action="store_true", help="also run NSGA-II on noise, current and area")
    sizing.add_argument("--sizes", help="sizes to start from (default: design/chopamp/sizes.toml)")
    sizing.add_argument("--workers", type=int, help="ngspice runs side by side (default: the usable cores)")
    sizing.add_argument("--root", default=".", help="project root holding design/, benches/ and signoff/")
    sizing.add_argument("-o", "--output", default="build/size/chopamp")
    sizing.set_defaults(run=size)

    moisture = commands.add_parser("sensor", help="junction signal per percent of soil water")
    moisture.add_argument("--table", help="table of theta_g, dTm_degC, q_J_per_m, theta_v in place of Table I")
    moisture.set_defaults(run=sensor)
    return top


def main(argv=None):
    try:
        args = parser().parse_args(argv)
        return args.run(args)
    except (UsageError, TechError, CheckError, LayoutError, SensorError) as error:
        print(f"jalon: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
