"""SKY130 layers and rules."""

# Database unit and drawing grid, in nm
DBU_UM = 0.001
GRID_NM = 5

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.pin": (69, 16),
    "met2.label": (69, 5),
    "via2": (69, 44),
    "polyres": (66, 13),
    "rpm": (86, 20),
    "met3": (70, 20),
    "met3.pin": (70, 16),
    "met3.label": (70, 5),
    "via3": (70, 44),
    "capm": (89, 44),
    "met4": (71, 20),
    "met4.pin": (71, 16),
    "met4.label": (71, 5),
}

# Rule values in um, named after the kit's periphery rules
RULES = {
    "difftap.2": 0.42,     # transistor channel width
    "difftap.3": 0.27,     # diff or tap spacing
    "difftap.8": 0.18,     # nwell enclosure of p+ diff
    "difftap.10": 0.18,    # nwell enclosure of n+ tap
    "poly.1a": 0.15,       # gate length
    "poly.7": 0.25,        # diff extension beyond gate
    "poly.8": 0.13,        # poly endcap beyond diff
    "poly.5": 0.055,       # poly on field to tap
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5c": 0.06,      # diff enclosure of licon, one direction
    "licon.7": 0.12,       # tap enclosure of licon, one direction
    "licon.8a": 0.08,      # poly enclosure of licon, one direction
    "licon.11": 0.055,     # licon on diff to gate
    "licon.14": 0.19,      # licon on poly to diff
    "licon.9": 0.11,       # licon on poly to psdm
    "licon.13": 0.09,      # npc to licon on diff or tap
    "licon.15": 0.1,       # npc enclosure of licon on poly
    "npc.4": 0.09,         # npc to gate
    "psd.2": 0.38,         # implant spacing
    "psd.5a": 0.125,       # implant enclosure of diff or tap
    "li.3": 0.17,
    "li.5": 0.08,          # li enclosure of licon, one direction
    "li.6": 0.0561,        # li area, um2
    "ct.1": 0.17,
    "ct.2": 0.19,
    "m1.2": 0.14,
    "m1.4": 0.03,
    "m1.5": 0.06,          # m1 enclosure of mcon, one direction
    "m1.6": 0.083,         # m1 area, um2
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,       # m1 enclosure of via
    "via.5a": 0.085,       # m1 enclosure of via, one direction
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,         # m2 enclosure of via
    "m2.5": 0.085,         # m2 enclosure of via, one direction
    "m2.6": 0.0676,        # m2 area, um2
    "via2.1a": 0.2,
    "via2.2": 0.2,
    "via2.4": 0.04,        # m2 enclosure of via2
    "via2.5": 0.085,       # m2 enclosure of via2, one direction
    "m3.1": 0.3,
    "m3.2": 0.3,
    "m3.4": 0.065,         # m3 enclosure of via2
    "m3.6": 0.24,          # m3 area, um2
    "via3.1": 0.2,
    "via3.2": 0.2,
    "via3.4": 0.06,        # m3 enclosure of via3
    "via3.5": 0.09,        # m3 enclosure of via3, one direction
    "m4.3": 0.065,         # m4 enclosure of via3
    "m4.4a": 0.24,         # m4 area, um2
    "capm.1": 1.0,
    "capm.2a": 0.84,
    "capm.3": 0.14,        # m3 enclosure of capm
    "capm.4": 0.14,        # capm enclosure of via3
    "capm.6": 20,          # longest side over shortest, no unit
    "poly.2": 0.21,
    "licon.1b": 0.19,      # slot width on a precision resistor
    "licon.1c": 2.0,       # slot length on a precision resistor
    "licon.2c": 0.51,      # slot spacing, side by side
    "rpm.1a": 1.27,
    "rpm.3": 0.2,          # rpm enclosure of the resistor poly
    "rpm.4": 0.11,         # psdm enclosure of the resistor poly
    "rpm.5": 0.095,        # npc enclosure of the resistor poly
    # Magic names poly.9 for the space from a precision resistor to diffusion or tap, and
    # P+ poly.1a for the least width of its body, which the body's length must meet too
    "poly.9": 0.48,
    "P+ poly.1a": 0.35,
    # Magic's deck grows each tap contact by 14.915 um and flags the diffusion left outside, so
    # these are reaches from a contact, a little under the 15 um that its messages name
    "LU.2": 14.915,        # n-diff to p-tap contact
    "LU.3": 14.915,        # p-diff to n-tap contact
}

# Model bins of nfet_01v8 and pfet_01v8 in the kit's combined library, in um. No bin of
# either device holds a length past 20.2 um, so ngspice finds no model for it.
MODEL_LIMITS = {
    "model.lmax": 20.2,
    "model.wmax": 100.0,
}

# Widths of res_high_po that the kit models (rpm.1b to rpm.1f), in um
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# Kit device names of the primitives
DEVICES = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
    "res_high_po": "sky130_fd_pr__res_high_po",
}


def nm(name):
    """Return a rule value in whole nanometres."""
    return int(round(RULES[name] * 1000))


def nm2(name):
    """Return an area rule in whole square nanometres."""
    return int(round(RULES[name] * 1e6))
