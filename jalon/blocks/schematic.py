# ==============================================================================
# schematic.py    fills the chopamp schematic from sizes.toml
# ==============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path

FIELD   = re.compile(r"\{([a-z_][a-z0-9_]*(?:\.[a-z0-9_]+)+)\}")
REPEAT  = re.compile(r"\s+\$\s*(repeat|series)\s+(\S+)\s*$")
DESIGN  = Path("design") / "chopamp"


class SchematicError(ValueError):
    pass


def find_design(folder=None):
    # An installed package holds no design files, so the folder comes from the
    # caller or from the working directory, which is the project root under make.
    if folder is not None:
        path = Path(folder)
        if not path.is_dir():
            raise SchematicError(f"design folder {path} not found")
        return path
    path = Path.cwd() / DESIGN
    if not path.is_dir():
        raise SchematicError(f"no {DESIGN} in {Path.cwd()}, run from the project root or give --design FOLDER")
    return path


def load_sizes(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SchematicError(f"{path}: {error}") from None


def lookup(sizes, key, where):
    value = sizes
    for part in key.split("."):
        if not isinstance(value, dict) or part not in value:
            raise SchematicError(f"{where}: no size '{key}' in sizes.toml")
        value = value[part]
    if isinstance(value, dict) or isinstance(value, bool):
        raise SchematicError(f"{where}: size '{key}' is not a number")
    return value


def fill(text, sizes, name="chopamp.spice", merge=False):
    # '$ repeat N' writes a device line N times in parallel, '$ series N' chains N two-terminal
    # units between its first two nodes; names are suffixed _1, _2, ... With merge, the N
    # parallel fingers become one kit device with m=N, which has no mismatch of its own
    # per finger and so serves nominal runs only.
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{name}:{number}"
        directive = REPEAT.search(line)
        if directive:
            line = line[:directive.start()]
            kind, token = directive.groups()
            if token.startswith("{"):
                count = lookup(sizes, token.strip("{}"), where)
            elif token.isdigit():
                count = int(token)
            else:
                raise SchematicError(f"{where}: {kind} count '{token}' is neither a number nor a size")
            if not isinstance(count, int) or count < 1:
                raise SchematicError(f"{where}: {kind} count {count!r} is not a positive whole number")
        line = FIELD.sub(lambda m: format_number(lookup(sizes, m.group(1), where)), line)
        if "{" in line or "}" in line:
            raise SchematicError(f"{where}: a brace is left after filling: {line.strip()}")
        if not directive:
            lines.append(line)
            continue
        head, first, second, *rest = line.split()
        if merge and kind == "repeat":
            lines.append(" ".join([f"{head}_1", first, second, *rest] + ([f"m={count}"] if count > 1 else [])))
            continue
        for index in range(1, count + 1):
            if kind == "repeat":
                nodes = [first, second]
            else:
                nodes = [first if index == 1 else f"{head}_n{index - 1}",
                         second if index == count else f"{head}_n{index}"]
            lines.append(" ".join([f"{head}_{index}", *nodes, *rest]))
    return "\n".join(lines) + "\n"


def format_number(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def write(output, sizes_path=None, template=None, parts=(), design=None):
    # the filled schematic, followed by plain subcircuit files such as the clock path
    if sizes_path is None or template is None:
        design = find_design(design)
    sizes = load_sizes(sizes_path or design / "sizes.toml")
    template = Path(template or design / "chopamp.spice")
    text = fill(template.read_text(), sizes, template.name)
    for part in parts:
        text += "\n" + Path(part).read_text()
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return output


# ------------------------------------------------------------------------------
# entry
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jalon.blocks.schematic",
                                     description="fill the chopamp schematic from sizes.toml")
    parser.add_argument("output", metavar="OUTPUT")
    parser.add_argument("parts", metavar="PART.spice", nargs="*", default=[])
    parser.add_argument("--design", metavar="FOLDER",
                        help=f"folder of chopamp.spice and sizes.toml, default {DESIGN} in the working directory")
    args = parser.parse_args(argv)
    try:
        write(args.output, parts=args.parts, design=args.design)
    except (SchematicError, OSError) as error:
        print(f"schematic: error: {error}", file=sys.stderr)
        return 2
    print(f"chopamp: schematic {args.output}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
