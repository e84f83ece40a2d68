# ==============================================================================
# spice.py    subcircuit writer and reader for the primitives
# ==============================================================================

from pathlib import Path

from .tech import TechError


def number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = list(ports)
        self.lines = []

    def mos(self, name, drain, gate, source, body, model, w, l):
        self.lines.append(f"{name} {drain} {gate} {source} {body} {model} L={number(l)} W={number(w)}")

    def resistor(self, name, plus, minus, body, model, w, l):
        self.lines.append(f"{name} {plus} {minus} {body} {model} W={number(w)} L={number(l)}")

    def capacitor(self, name, top, bottom, model, w, l):
        self.lines.append(f"{name} {top} {bottom} {model} W={number(w)} L={number(l)}")

    def text(self):
        head = f".subckt {self.name} {' '.join(self.ports)}"
        return "\n".join([f"* {self.name}: written by jalon from its generator", head, *self.lines, ".ends", ""])

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(self.text())


def read_subcircuit(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TechError(f"cannot read the subcircuit {path}: {getattr(error, 'strerror', None) or error}") from None

    # join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())

    sub = None
    for line in lines:
        fields = line.split()
        if sub is None:
            if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
                sub = Subcircuit(name, [field for field in fields[2:] if "=" not in field])
            continue
        if fields and fields[0].lower() == ".ends":
            return sub
        if fields:
            sub.lines.append(line)
    if sub is None:
        raise TechError(f"{path} holds no .subckt {name}")
    raise TechError(f"{path}: .subckt {name} has no .ends")
