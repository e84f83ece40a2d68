# ==============================================================================
# nets.py    port nets: shorts and opens
# ==============================================================================

from collections import defaultdict


def port_findings(extraction):
    findings = [f"short: ports {', '.join(names)} are one net" for names in extraction.shorted_ports()]

    # A label found on two nets marks one port net cut in two. Pieces that each tap the
    # substrate are joined through it, as a ptap ring and a cell's own body are.
    pieces = defaultdict(list)
    for names, net in extraction.labelled_nets():
        for name in names:
            if not name.startswith("$"):
                pieces[name].append(net)
    for name, nets in sorted(pieces.items()):
        if len(nets) > 1 and not all(extraction.taps_substrate(net) for net in nets):
            findings.append(f"open: port net {name} falls into {len(nets)} pieces that each carry its label")
    return findings


def body_findings(extraction):
    # every tap ties its body to a port
    findings = []
    for names, net in extraction.labelled_nets():
        if not all(name.startswith("$") for name in names):
            continue
        taps = extraction.l2n.shapes_of_net(net, extraction.regions["tap"], True)
        if taps.is_empty():
            continue
        centre = taps.bbox().center()
        findings.append(f"open: the tap at ({extraction.um(centre.x):.3f}, {extraction.um(centre.y):.3f}) is on "
                        f"the unlabelled net {names[0]}, so its body reaches no port")
    return findings
