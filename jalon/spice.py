# ==============================================================================
# spice.py    subcircuit writer for the primitives
# ==============================================================================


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
