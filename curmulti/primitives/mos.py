"""MOS transistor primitive."""

from curmulti import tech
from curmulti.primitives import params
from curmulti.primitives.layout import (BUS_WIDTH, CONTACT, CONTACT_SPACE, IMPLANT,
                                        LI_ENCLOSURE, M1_END, M1_SIDE, M1_SPACE, MCON,
                                        TAP_ENCLOSURE, Drawing, ceil_div, contact_stack,
                                        cut_row, save, snap_up, subckt)
from curmulti.primitives.params import ParameterError

PORTS = ("D", "G", "S", "B")
SIZES = "w, l, fingers, multiplier"

# Gate contacts, nm
BAR_ENCLOSURE = tech.nm("licon.8a")
NPC_ENCLOSURE = tech.nm("licon.15")

# Extend li one grid step past the li.6 area, so that a one-contact strip is strictly over it
LI_EXTENSION = snap_up(max(LI_ENCLOSURE,
                           ceil_div(ceil_div(tech.nm2("li.6"), CONTACT) - CONTACT, 2))) + tech.GRID_NM

# Horizontal plan, nm
GATE_TO_CONTACT = tech.nm("licon.11")
DIFF_ENCLOSURE = tech.nm("licon.5c")
INNER = 2 * GATE_TO_CONTACT + CONTACT
OUTER = max(GATE_TO_CONTACT + CONTACT + DIFF_ENCLOSURE, tech.nm("poly.7"))
COPY_SPACE = tech.nm("difftap.3")
PAD_HEIGHT = CONTACT + 2 * M1_SIDE
PAD_LENGTH = max(MCON + 2 * M1_END, snap_up(ceil_div(tech.nm2("m1.6"), PAD_HEIGHT)))
GATE_PAD = BAR_ENCLOSURE - M1_END + PAD_LENGTH + M1_SPACE

# Vertical plan, nm, above the diffusion's upper edge and below its lower edge
ENDCAP = tech.nm("poly.8")
GATE_CONTACT_LOW = max(tech.nm("licon.14"),
                       IMPLANT + tech.nm("licon.9"),
                       LI_EXTENSION - DIFF_ENCLOSURE + tech.nm("li.3"),
                       tech.nm("npc.4") + NPC_ENCLOSURE,
                       tech.nm("licon.13") + NPC_ENCLOSURE - DIFF_ENCLOSURE)
BAR = (GATE_CONTACT_LOW - BAR_ENCLOSURE, GATE_CONTACT_LOW + CONTACT + BAR_ENCLOSURE)
DRAIN_BUS_LOW = GATE_CONTACT_LOW + CONTACT + M1_SIDE + M1_SPACE
SOURCE_BUS = (-M1_SPACE - BUS_WIDTH, -M1_SPACE)
TAP_HIGH = min(-tech.nm("difftap.3"), -2 * IMPLANT,
               SOURCE_BUS[0] - M1_SPACE - M1_SIDE + TAP_ENCLOSURE)
TAP_HEIGHT = CONTACT + 2 * TAP_ENCLOSURE
TAP = (TAP_HIGH - TAP_HEIGHT, TAP_HIGH)
TAP_CONTACT_HIGH = TAP_HIGH - TAP_ENCLOSURE

# A tap stripe's met1, from the stripe's lower edge
TAP_METAL = (TAP_ENCLOSURE - M1_SIDE, TAP_ENCLOSURE + CONTACT + M1_SIDE)

# Second tap stripe above the drain bus, for fingers that the lower stripe cannot reach
TOP_TAP_LOW = max(tech.nm("difftap.3"), 2 * IMPLANT,
                  BAR[1] + tech.nm("poly.5"),
                  GATE_CONTACT_LOW + CONTACT + NPC_ENCLOSURE + tech.nm("licon.13")
                  - TAP_ENCLOSURE,
                  DRAIN_BUS_LOW + BUS_WIDTH + M1_SPACE + M1_SIDE - TAP_ENCLOSURE)
TOP_TAP_CONTACT_LOW = TOP_TAP_LOW + TAP_ENCLOSURE


def latchup_rule(device):
    """Return the latch-up rule that the device's body taps serve."""
    return "LU.3" if device.startswith("pfet") else "LU.2"


def finger_limits(device):
    """Return the widest finger that one tap stripe reaches and that two reach, in nm."""
    reach = tech.nm(latchup_rule(device))
    one = TAP_CONTACT_HIGH + reach
    two = 2 * reach + TAP_CONTACT_HIGH - TOP_TAP_CONTACT_LOW
    return one, two


def check(device, w, l, fingers, multiplier, stripes=2):
    """Check the parameters and return them in nm and counts.

    stripes is the number of tap stripes that may serve a finger, 1 or 2.
    """
    if device not in tech.DEVICES or not device.endswith("fet_01v8"):
        raise ParameterError(f"device: {device!r} is not nfet_01v8 or pfet_01v8")
    w_nm = params.length_nm("w", w, tech.RULES["difftap.2"], "difftap.2")
    l_nm = params.length_nm("l", l, tech.RULES["poly.1a"], "poly.1a",
                            tech.MODEL_LIMITS["model.lmax"], "model.lmax")
    fingers = params.count("fingers", fingers)
    multiplier = params.count("multiplier", multiplier)
    if w_nm % fingers or (w_nm // fingers) % tech.GRID_NM:
        raise ParameterError(f"w: {w} um does not split into {fingers} fingers on the "
                             f"{tech.GRID_NM} nm grid")
    finger_nm = w_nm // fingers
    if finger_nm < tech.nm("difftap.2"):
        raise ParameterError(f"w: {w} um over {fingers} fingers gives "
                             f"{params.um(finger_nm)} um fingers, under the "
                             f"{tech.RULES['difftap.2']} um of difftap.2")
    if finger_nm > round(tech.MODEL_LIMITS["model.wmax"] * 1000):
        raise ParameterError(f"w: {params.um(finger_nm)} um fingers are over the "
                             f"{tech.MODEL_LIMITS['model.wmax']} um of model.wmax")
    widest = finger_limits(device)[stripes - 1]
    if finger_nm > widest:
        where = ("with one tap stripe a row" if stripes == 1
                 else "between tap stripes below and above the row")
        raise ParameterError(f"w: {params.um(finger_nm)} um fingers are over the "
                             f"{params.um(widest)} um that {latchup_rule(device)} allows "
                             f"{where}")
    return w_nm, l_nm, fingers, multiplier


def cell_name(device, w_nm, l_nm, fingers, multiplier):
    return (f"{device[:4]}_w{params.name_part(w_nm)}_l{params.name_part(l_nm)}"
            f"_f{fingers}_m{multiplier}")


def device_line(device, w_nm, l_nm, fingers, multiplier, body="B"):
    """Write the one instance line of a MOS primitive, its body on the given net."""
    return (f"XM0 D G S {body} {tech.DEVICES[device]} w={params.um(w_nm)} l={params.um(l_nm)} "
            f"nf={fingers} m={multiplier}")


def netlist(device, name, w_nm, l_nm, fingers, multiplier):
    """Write the reference netlist from the parameters alone."""
    return subckt(name, "curmulti.primitives.mos", PORTS,
                  [device_line(device, w_nm, l_nm, fingers, multiplier)])


def copy_length(l_nm, fingers):
    """Return the diffusion length of one copy of fingers gates, in nm."""
    return 2 * OUTER + fingers * l_nm + (fingers - 1) * INNER


def gate_lefts(x0, l_nm, fingers):
    """Return the left edges of a copy's gates, the copy's diffusion starting at x0."""
    return [x0 + OUTER + index * (l_nm + INNER) for index in range(fingers)]


def column_centres(x0, l_nm, fingers):
    """Return the centres of a copy's contact columns, sources at even places."""
    first = x0 + OUTER - GATE_TO_CONTACT - CONTACT // 2
    return [first + index * (l_nm + INNER) for index in range(fingers + 1)]


def contact_columns(drawing, centres, low, finger):
    """Contact a diffusion from low up in licon, li and mcon at each column centre.

    Return the lowest and highest edge that a met1 strip needs to cover the mcons.
    """
    for centre in centres:
        strip = contact_stack(drawing, low, low + finger, centre - CONTACT // 2,
                              DIFF_ENCLOSURE, vertical=True, li=(LI_EXTENSION, 0),
                              draw_metal=False)
    return strip[1], strip[3]


def gate_bar(drawing, lefts, l_nm, low, finger, left, right):
    """Draw the gates of a diffusion from low, a poly bar from left to right above them, and
    the bar's contacts. Return the contacts' left edges and the contacts' lower edge."""
    for gate in lefts:
        drawing.box("poly", gate, low - ENDCAP, gate + l_nm, low + finger + BAR[0])
    drawing.box("poly", left, low + finger + BAR[0], right, low + finger + BAR[1])
    contact_low = low + finger + GATE_CONTACT_LOW
    contacts = cut_row(drawing, "licon1", left, right, CONTACT, CONTACT_SPACE, BAR_ENCLOSURE,
                       contact_low)
    return contacts, contact_low


def draw(device, name, w_nm, l_nm, fingers, multiplier):
    """Draw the cell and return its Drawing."""
    pmos = device.startswith("pfet")
    finger = w_nm // fingers
    drawing = Drawing(name, SIZES)
    length = copy_length(l_nm, fingers)
    row_end = multiplier * length + (multiplier - 1) * COPY_SPACE

    # Place the gates and contact columns of each copy
    columns, gates = [], []
    for copy in range(multiplier):
        x0 = copy * (length + COPY_SPACE)
        drawing.box("diff", x0, 0, x0 + length, finger)
        gates += gate_lefts(x0, l_nm, fingers)
        columns += [(centre, index % 2 == 0)
                    for index, centre in enumerate(column_centres(x0, l_nm, fingers))]
    sources = [centre for centre, source in columns if source]
    drains = [centre for centre, source in columns if not source]

    # Contact the sources and drains
    low, high = contact_columns(drawing, [centre for centre, _ in columns], 0, finger)
    for centre, source in columns:
        left = centre - CONTACT // 2
        bottom, top = (SOURCE_BUS[0], high) if source else (low, finger + DRAIN_BUS_LOW + BUS_WIDTH)
        drawing.box("met1", left - M1_SIDE, bottom, left + CONTACT + M1_SIDE, top)

    # Join the sources below the row and the drains above it
    source_bus = drawing.box("met1", min(sources) - CONTACT // 2 - M1_SIDE, SOURCE_BUS[0],
                             max(sources) + CONTACT // 2 + M1_SIDE, SOURCE_BUS[1])
    drain_bus = drawing.box("met1", min(drains) - CONTACT // 2 - M1_SIDE, finger + DRAIN_BUS_LOW,
                            max(drains) + CONTACT // 2 + M1_SIDE,
                            finger + DRAIN_BUS_LOW + BUS_WIDTH)

    # Join the gates with a poly bar strapped in li
    bar_left, bar_right = -GATE_PAD, gates[-1] + l_nm
    bar_contacts, gate_low = gate_bar(drawing, gates, l_nm, 0, finger, bar_left, bar_right)
    gate_high = gate_low + CONTACT
    drawing.box("npc", bar_contacts[0] - NPC_ENCLOSURE, gate_low - NPC_ENCLOSURE,
                bar_contacts[-1] + CONTACT + NPC_ENCLOSURE, gate_high + NPC_ENCLOSURE)
    drawing.box("li1", bar_left, gate_low, bar_right, gate_high)

    # Bring the gate up to a met1 pad left of the row
    pad_mcon = bar_left + BAR_ENCLOSURE
    drawing.box("mcon", pad_mcon, gate_low, pad_mcon + MCON, gate_high)
    gate_pad = drawing.box("met1", pad_mcon - M1_END, gate_low - M1_SIDE,
                           pad_mcon - M1_END + PAD_LENGTH, gate_high + M1_SIDE)

    # Tie the body with a tap stripe under the row, and one above it where a finger is too tall
    channel_implant, tap_implant = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")
    tap_left, tap_right = bar_left, row_end
    body = tap_stripe(drawing, tap_left, tap_right, TAP[0], tap_implant)
    tap_high = TAP[1]
    if finger > finger_limits(device)[0]:
        tap_high = finger + TOP_TAP_LOW + TAP_HEIGHT
        upper = tap_stripe(drawing, tap_left, tap_right, finger + TOP_TAP_LOW, tap_implant)

        # Strap both stripes in met1 right of the row
        strap_left = max(centre for centre, _ in columns) + CONTACT // 2 + M1_SIDE + M1_SPACE
        strap_right = strap_left + BUS_WIDTH
        body = drawing.box("met1", body[0], body[1], strap_right, body[3])
        drawing.box("met1", upper[0], upper[1], strap_right, upper[3])
        drawing.box("met1", strap_left, body[1], strap_right, upper[3])

    # Add the channel implant and the well
    drawing.box(channel_implant, -IMPLANT, -IMPLANT, row_end + IMPLANT, finger + IMPLANT)
    if pmos:
        tap_well, diff_well = tech.nm("difftap.10"), tech.nm("difftap.8")
        drawing.box("nwell", tap_left - tap_well, TAP[0] - tap_well,
                    row_end + max(tap_well, diff_well), max(finger + diff_well, tap_high + tap_well))

    # Label the ports
    drawing.port("D", drain_bus)
    drawing.port("G", gate_pad)
    drawing.port("S", source_bus)
    drawing.port("B", body)
    return drawing


def tap_stripe(drawing, left, right, low, implant):
    """Draw a contacted tap stripe from its lower edge and return its met1 strip."""
    drawing.box("tap", left, low, right, low + TAP_HEIGHT)
    metal = contact_stack(drawing, left, right, low + TAP_ENCLOSURE, TAP_ENCLOSURE)
    drawing.box(implant, left - IMPLANT, low - IMPLANT, right + IMPLANT, low + TAP_HEIGHT + IMPLANT)
    return metal


def write(device, w=None, l=None, fingers=None, multiplier=None, outdir="build"):
    """Write CELL.gds and CELL.spice under outdir and return the cell name.

    Nothing is written when a parameter breaks a rule.
    """
    w_nm, l_nm, fingers, multiplier = check(device, w, l, fingers, multiplier)
    name = cell_name(device, w_nm, l_nm, fingers, multiplier)
    drawing = draw(device, name, w_nm, l_nm, fingers, multiplier)
    text = netlist(device, name, w_nm, l_nm, fingers, multiplier)
    save(drawing, text, outdir)
    return name
