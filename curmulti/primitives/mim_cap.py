"""cap_mim_m3_1 primitive."""

import math

from curmulti import tech
from curmulti.primitives import params
from curmulti.primitives.layout import Drawing, row, save, subckt
from curmulti.primitives.params import ParameterError

DEVICE = "cap_mim_m3_1"
PORTS = ("TOP", "BOT")
SIZES = "w, l, multiplier"

# Plates and vias, nm
VIA = tech.nm("via3.1")
VIA_SPACE = tech.nm("via3.2")
VIA_ENCLOSURE = tech.nm("capm.4")
UNIT_SPACE = tech.nm("capm.2a")
PLATE_MARGIN = tech.nm("capm.3")
TOP_INSET = VIA_ENCLOSURE - tech.nm("m4.3")

# Typical values of the kit's sky130_fd_pr__cap_mim_m3_1 model: area and perimeter
# capacitance, and the width offset of each side
CAREA_FF_UM2 = 2.0
CPERIM_FF_UM = 0.19
OFFSET_UM = -0.025

# Widen the bottom plate on the left, so that its pin sits on met3 clear of the capm
PIN_STRIP = tech.nm("m3.1")


def check(w, l, multiplier):
    """Check the parameters and return them in nm and a count."""
    w_nm = params.length_nm("w", w, tech.RULES["capm.1"], "capm.1")
    l_nm = params.length_nm("l", l, tech.RULES["capm.1"], "capm.1")
    multiplier = params.count("multiplier", multiplier)
    ratio = tech.RULES["capm.6"]
    if max(w_nm, l_nm) > ratio * min(w_nm, l_nm):
        longer = "w" if w_nm > l_nm else "l"
        raise ParameterError(f"{longer}: {w} um by {l} um is longer than {ratio:g} times "
                             f"its width (capm.6)")
    return w_nm, l_nm, multiplier


def grid(multiplier):
    """Return the columns and rows of the unit array, as near a square as the count allows."""
    columns = math.ceil(math.sqrt(multiplier))
    return columns, math.ceil(multiplier / columns)


def capacitance(w_nm, l_nm, multiplier):
    """Return the typical capacitance of the array in fF, as the kit's model takes it."""
    w_um, l_um = w_nm / 1000 + OFFSET_UM, l_nm / 1000 + OFFSET_UM
    return multiplier * (CAREA_FF_UM2 * w_um * l_um + CPERIM_FF_UM * 2 * (w_um + l_um))


def cell_name(w_nm, l_nm, multiplier):
    return f"mim_w{params.name_part(w_nm)}_l{params.name_part(l_nm)}_m{multiplier}"


def netlist(name, w_nm, l_nm, multiplier):
    """Write the reference netlist from the parameters alone."""
    return subckt(name, "curmulti.primitives.mim_cap", PORTS,
                  [f"XC0 TOP BOT {tech.DEVICES[DEVICE]} w={params.um(w_nm)} l={params.um(l_nm)} "
                   f"m={multiplier}"])


def draw(name, w_nm, l_nm, multiplier):
    """Draw the unit array and return its Drawing."""
    drawing = Drawing(name, SIZES)
    columns, rows = grid(multiplier)

    # Place each unit's capm and its via3 array
    for index in range(multiplier):
        x0 = (index % columns) * (w_nm + UNIT_SPACE)
        y0 = (index // columns) * (l_nm + UNIT_SPACE)
        drawing.box("capm", x0, y0, x0 + w_nm, y0 + l_nm)
        for x in row(x0, x0 + w_nm, VIA, VIA_SPACE, VIA_ENCLOSURE):
            for y in row(y0, y0 + l_nm, VIA, VIA_SPACE, VIA_ENCLOSURE):
                drawing.box("via3", x, y, x + VIA, y + VIA)
    right = columns * w_nm + (columns - 1) * UNIT_SPACE
    top = rows * l_nm + (rows - 1) * UNIT_SPACE

    # Share one met3 bottom plate under the array
    pin_left = -PLATE_MARGIN - PIN_STRIP
    drawing.box("met3", pin_left, -PLATE_MARGIN, right + PLATE_MARGIN, top + PLATE_MARGIN)

    # Cover each row of units with met4, joined across the gaps, and none where a unit is missing
    plates = []
    for line in range(rows):
        units = min(columns, multiplier - line * columns)
        x1 = units * w_nm + (units - 1) * UNIT_SPACE - TOP_INSET
        y0 = line * (l_nm + UNIT_SPACE)
        plates.append(drawing.box("met4", TOP_INSET, y0 + TOP_INSET, x1, y0 + l_nm - TOP_INSET))
        if line:
            drawing.box("met4", TOP_INSET, plates[-2][3], x1, plates[-1][1])
    top_plate = plates[0]

    drawing.port("TOP", top_plate, "met4")
    drawing.port("BOT", (pin_left, -PLATE_MARGIN, -PLATE_MARGIN, top + PLATE_MARGIN), "met3")
    return drawing


def write(w=None, l=None, multiplier=None, outdir="build"):
    """Write CELL.gds and CELL.spice under outdir and return the cell name.

    w and l are one unit's capm, in um. Nothing is written when a parameter breaks a rule.
    """
    w_nm, l_nm, multiplier = check(w, l, multiplier)
    name = cell_name(w_nm, l_nm, multiplier)
    drawing = draw(name, w_nm, l_nm, multiplier)
    text = netlist(name, w_nm, l_nm, multiplier)
    save(drawing, text, outdir)
    return name
