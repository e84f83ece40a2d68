# ==============================================================================
# check    layout check read from the GDS alone
# ==============================================================================

import os

from .extraction import CheckError, Extraction, read_layout
from .markers import parse_markers
from .grid import grid_findings
from .nets import body_findings, port_findings
from .passives import capacitor_findings, resistor_findings
from .quad import find_quads, quad_findings, switch_fingers
from .ring import ring_findings
from .rows import dummy_findings, matched_findings

__all__ = ["CheckError", "check_gds"]


def check_gds(path, cell=None, ring=()):
    layout, top = read_layout(path, cell)
    extraction = Extraction(layout, top)
    markers = parse_markers(extraction.markers())
    gates = extraction.gates()
    resistors = extraction.resistors()
    capacitors = extraction.capacitors()
    asked = markers.guard is not None or top.name in ring

    # A closed tap alone is not judged: without a marker or a name no ring rule runs on it.
    if not (gates or resistors or capacitors or asked or markers.quad):
        raise CheckError(f"{os.fspath(path)}: nothing to judge in cell '{top.name}' (no gate, resistor, "
                         f"capacitor, asked ring or quad marker)")

    findings = grid_findings(extraction) + port_findings(extraction) + body_findings(extraction)
    if gates or markers.quad:
        quads = find_quads(gates)
        findings += dummy_findings(gates, switch_fingers(gates, quads, markers.quad))
        findings += matched_findings(gates, markers.ratio)
        findings += quad_findings(extraction, gates, quads, markers.quad)
    if resistors:
        findings += resistor_findings(resistors, markers)
    if capacitors:
        findings += capacitor_findings(capacitors, markers)
    if asked:
        findings += ring_findings(extraction, markers.guard)
    return findings
