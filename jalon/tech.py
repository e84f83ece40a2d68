# ==============================================================================
# tech.py    sky130 layers and drawing rules
# ==============================================================================

import math
from dataclasses import dataclass

# ------------------------------------------------------------------------------
# layers, from the kit's KLayout layer map (sky130A.lyp)
# ------------------------------------------------------------------------------

# Markers are texts on the kit's text layer, with a box there for each logic chain, which Magic
# reads as a comment layer. The kit's DRC deck reads a shape on 81/4 as a standard-cell area with
# relaxed rules, and Magic moves a text on 81/4 onto the net beneath it, which renames that net in
# extraction. Nothing is ever drawn on 81/4.

LAYERS = {
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "licon":      (66, 44),
    "li":         (67, 20),
    "li_label":   (67, 5),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1_label": (68, 5),
    "met1_pin":   (68, 16),
    "via1":       (68, 44),
    "met2":       (69, 20),
    "met2_label": (69, 5),
    "met2_pin":   (69, 16),
    "via2":       (69, 44),
    "met3":       (70, 20),
    "met3_label": (70, 5),
    "met3_pin":   (70, 16),
    "via3":       (70, 44),
    "met4":       (71, 20),
    "met4_label": (71, 5),
    "met4_pin":   (71, 16),
    "via4":       (71, 44),
    "met5":       (72, 20),
    "met5_label": (72, 5),
    "met5_pin":   (72, 16),
    "capm":       (89, 44),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "npc":        (95, 20),
    "lvtn":       (125, 44),
    "rpm":        (86, 20),
    "poly_res":   (66, 13),
    "boundary":   (235, 4),
    "stdcell":    (81, 4),
    "marker":     (83, 44),
}

# ------------------------------------------------------------------------------
# drawing rules, um, with the SkyWater rule name
# ------------------------------------------------------------------------------

RULES = {
    "grid":                  0.005,   # x.2     manufacturing grid
    "poly_width":            0.15,    # poly.1a
    "poly_space":            0.21,    # poly.2
    "poly_diff_space":       0.075,   # poly.4  poly on field to diff
    "poly_tap_space":        0.055,   # poly.5
    "diff_past_gate":        0.25,    # poly.7  diff extension beyond gate
    "poly_endcap":           0.13,    # poly.8  poly extension beyond diff
    "diff_width":            0.15,    # difftap.1
    "difftap_space":         0.27,    # difftap.3
    "nwell_pdiff_enclosure": 0.18,    # difftap.8
    "nwell_ndiff_space":     0.34,    # difftap.9
    "nwell_ntap_enclosure":  0.18,    # difftap.10
    "nwell_ptap_space":      0.13,    # difftap.11
    "nwell_width":           0.84,    # nwell.1
    "licon_size":            0.17,    # licon.1
    "licon_space":           0.17,    # licon.2
    "diff_licon_enclosure":  0.06,    # licon.5c (0.04 licon.5a on the other pair)
    "tap_licon_enclosure":   0.12,    # licon.7
    "poly_licon_enclosure":  0.08,    # licon.8a (0.05 licon.8 on the other pair)
    "licon_gate_space":      0.055,   # licon.11
    "poly_licon_diff_space": 0.19,    # licon.14
    "npc_licon_enclosure":   0.1,     # licon.15
    "npc_gate_space":        0.09,    # npc.5
    "npc_width":             0.27,    # npc.1
    "li_width":              0.17,    # li.1
    "li_space":              0.17,    # li.3
    "li_licon_enclosure":    0.08,    # li.5
    "li_area":               0.0561,  # li.6
    "mcon_size":             0.17,    # ct.1
    "mcon_space":            0.19,    # ct.2
    "li_mcon_enclosure":     0.0,     # ct.4
    "met1_width":            0.14,    # m1.1
    "met1_space":            0.14,    # m1.2
    "met1_mcon_enclosure":   0.06,    # m1.5 (0.03 m1.4 on the other pair)
    "met1_area":             0.083,   # m1.6
    "via1_size":             0.15,    # via.1a
    "via1_space":            0.17,    # via.2
    "met1_via1_enclosure":   0.085,   # via.5a (0.055 via.4a on the other pair)
    "met2_width":            0.14,    # m2.1
    "met2_space":            0.14,    # m2.2
    "met2_via1_enclosure":   0.085,   # m2.5 (0.055 m2.4 on the other pair)
    "met2_area":             0.0676,  # m2.6
    "via2_size":             0.2,     # via2.1a
    "via2_space":            0.2,     # via2.2
    "met2_via2_enclosure":   0.085,   # via2.5 (0.04 via2.4 on the other pair)
    "met3_width":            0.3,     # m3.1
    "met3_space":            0.3,     # m3.2
    "met3_via2_enclosure":   0.065,   # m3.4
    "met3_wide_space":       0.4,     # m3.3d   to met3 wider than 3 um
    "via3_size":             0.2,     # via3.1
    "via3_space":            0.2,     # via3.2
    "met3_via3_enclosure":   0.06,    # via3.4 (0.09 via3.5 on two adjacent sides)
    "met4_via3_enclosure":   0.065,   # m4.3
    "met4_width":            0.3,     # m4.1
    "met4_space":            0.3,     # m4.2
    "met4_wide_space":       0.4,     # m4.5b   to met4 wider than 3 um
    "met4_area":             0.24,    # m4.4a
    "via4_size":             0.8,     # via4.1
    "via4_space":            0.8,     # via4.2
    "met4_via4_enclosure":   0.19,    # via4.4
    "met5_via4_enclosure":   0.31,    # m5.3
    "met5_width":            1.6,     # m5.1
    "met5_space":            1.6,     # m5.2
    "met5_area":             4.0,     # m5.4
    "capm_width":            1.0,     # capm.1
    "capm_space":            0.84,    # capm.2a
    "bottom_plate_space":    1.2,     # capm.2b  between met3 bottom plates
    "met3_capm_enclosure":   0.14,    # capm.3
    "capm_via3_enclosure":   0.14,    # capm.4
    "capm_via3_space":       0.14,    # capm.5
    "capm_via2_space":       0.14,    # capm.8
    "capm_met3_space":       1.34,    # capm.11 to met3 not under the capm (Magic; 0.5 in the KLayout deck)
    "res_contact_width":     0.19,    # licon.1b  slot on a poly resistor head
    "res_contact_length":    2.0,     # licon.1c
    "res_contact_space":     0.51,    # licon.2c  between the long edges of two slots
    "res_space":             0.48,    # poly.9    poly resistor to poly, diff or tap
    "rpm_res_enclosure":     0.2,     # rpm.3
    "psdm_res_enclosure":    0.11,    # rpm.4
    "npc_res_enclosure":     0.095,   # rpm.5
    "implant_enclosure":     0.125,   # nsd.5a, psd.5a  implant around diff or tap
    "implant_width":         0.38,    # nsd.1, psd.1
    "implant_space":         0.38,    # nsd.2, psd.2
    "lvtn_gate_enclosure":   0.18,    # lvtn.4b
    "lvtn_width":            0.38,    # lvtn.1a
}


# ------------------------------------------------------------------------------
# devices
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:     str
    polarity: str
    lvt:      bool
    min_w:    float
    min_l:    float

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


DEVICES = {
    "nfet_01v8":     Device("nfet_01v8",     "n", False, 0.42, 0.15),
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n", True,  0.42, 0.15),
    "pfet_01v8":     Device("pfet_01v8",     "p", False, 0.42, 0.15),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "p", True,  0.42, 0.35),
}


class TechError(ValueError):
    pass


def device(name):
    if name not in DEVICES:
        raise TechError(f"unknown device '{name}' (known: {', '.join(DEVICES)})")
    return DEVICES[name]


# ------------------------------------------------------------------------------
# poly resistors
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Resistor:
    name:  str
    min_w: float
    min_l: float

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


# Magic holds its xhrpoly body, 0.16 um shorter than the 66/13 marker, to the 0.35 um width
# of P+ poly.1a in both directions, so the shortest L is 0.51 um.
RESISTORS = {
    "res_high_po": Resistor("res_high_po", 0.35, 0.51),
}


def resistor(name):
    if name not in RESISTORS:
        raise TechError(f"unknown device '{name}' (known resistors: {', '.join(RESISTORS)})")
    return RESISTORS[name]


def snap(value):
    grid = RULES["grid"]
    return round(round(value / grid) * grid, 3)


def snap_down(value):
    grid = RULES["grid"]
    return round(math.floor(value / grid + 1e-6) * grid, 3)


def snap_up(value):
    grid = RULES["grid"]
    return round(math.ceil(value / grid - 1e-6) * grid, 3)


def even_steps(label, value):
    # A finger is drawn about its centre on the grid, so a length of an odd number of grid
    # steps would put both gate edges half a step off it.
    grid = RULES["grid"]
    if round(value / grid) % 2:
        raise TechError(f"{label} must be a whole number of {2 * grid:g} um steps, so that both gate edges lie on "
                        f"the {grid:g} um grid, got {label}={value:g}")
