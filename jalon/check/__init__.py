# ==============================================================================
# check    layout check read from the GDS alone
# ==============================================================================

import os

from .extraction import CheckError, Extraction, read_layout
from .markers import parse_markers
from .grid import grid_findings
from .logic import logic_findings, split_logic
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

    # Gates on a marked logic chain answer to the port and gate-contact rules alone, and join
    # no row, matched set or quad.
    logic, others = split_logic(extraction, gates, markers.logic)

    findings = grid_findings(extraction) + port_findings(extraction) + body_findings(extraction)
    findings += logic_findings(logic)
    if gates or markers.quad:
        quads = find_quads(others)
        findings += dummy_findings(others, switch_fingers(others, quads, markers.quad))
        findings += matched_findings(others, markers.ratio)
        findings += quad_findings(extraction, others, quads, markers.quad)
    if resistors:
        findings += resistor_findings(resistors, markers)
    if capacitors:
        findings += capacitor_findings(capacitors, markers)
    if asked:
        findings += ring_findings(extraction, markers.guard)
    return findings
