"""res_high_po primitive."""

from curmulti import tech
from curmulti.primitives import mos, params
from curmulti.primitives.layout import (BUS_WIDTH, IMPLANT, LI_ENCLOSURE, M1_END, M1_SIDE,
                                        M1_SPACE, MCON, MCON_SPACE, Drawing, contact_stack, row,
                                        save, snap_down, subckt)
from curmulti.primitives.params import ParameterError

DEVICE = "res_high_po"
PORTS = ("R0", "R1", "B")
SIZES = "w, l, segments, multiplier"

# Head contacts, nm: a row of slots across each end, the body measured between their front edges
SLOT_WIDTH = tech.nm("licon.1b")
SLOT_LENGTH = tech.nm("licon.1c")
SLOT_SPACE = tech.nm("licon.2c")
HEAD_END = tech.nm("licon.8a")
HEAD = SLOT_LENGTH + HEAD_END

# Magic reads the body as the poly between the slots less HEAD_END at each end
L_MIN = tech.nm("P+ poly.1a") + 2 * HEAD_END

# Bodies side by side, nm
BODY_SPACE = max(tech.nm("poly.2"), tech.nm("li.3"))
RISER_SPACE = M1_SPACE

# Marker enclosures of the resistor poly, heads included, nm
RPM = tech.nm("rpm.3")
RPM_WIDTH = tech.nm("rpm.1a")
PSDM = tech.nm("rpm.4")
NPC = tech.nm("rpm.5")

# Typical values of the kit's sky130_fd_pr__res_high_po model: body and head sheet
# resistance in ohm, the width offset of the body in um and the model's additions
RSHEET = 317.3885
RHEAD = 345.8312
BODY_DW = -0.001
NARROW_DW = 0.0672
NARROW_BELOW = 0.69
HEAD_DW = 0.1558
LENGTH_ADD = 0.247

# Vertical plan below the bottom slots' front edge at 0, nm
MCONS = row(-SLOT_LENGTH, 0, MCON, MCON_SPACE, 0)
HEAD_METAL = (MCONS[0] - M1_END, MCONS[-1] + MCON + M1_END)
BOTTOM_BUS = (HEAD_METAL[0] - M1_SPACE - BUS_WIDTH, HEAD_METAL[0] - M1_SPACE)
TAP_LOW = min(-HEAD - tech.nm("poly.9") - mos.TAP_HEIGHT,
              BOTTOM_BUS[0] - M1_SPACE - mos.TAP_METAL[1])


def check(w, l, segments, multiplier):
    """Check the parameters and return them in nm and counts."""
    w_nm = params.length_nm("w", w)
    widths = [round(value * 1000) for value in tech.RESISTOR_WIDTHS]
    if w_nm not in widths:
        listed = ", ".join(f"{value:g}" for value in tech.RESISTOR_WIDTHS)
        raise ParameterError(f"w: {w} um is not one of the res_high_po widths {listed} um "
                             f"(rpm.1b to rpm.1f)")
    l_nm = params.length_nm("l", l, L_MIN / 1000, "P+ poly.1a")
    segments = params.count("segments", segments)
    multiplier = params.count("multiplier", multiplier)
    return w_nm, l_nm, segments, multiplier


def resistance(w_nm, l_nm, segments, multiplier):
    """Return the typical resistance from R0 to R1 in ohm, as the kit's model takes it."""
    w_um, l_um = w_nm / 1000, l_nm / 1000
    w_eff = w_um + BODY_DW - NARROW_DW * max(NARROW_BELOW - w_um, 0)
    body = RSHEET * (l_um + LENGTH_ADD) / w_eff + RHEAD / (w_eff + HEAD_DW)
    return body * segments / multiplier


def cell_name(w_nm, l_nm, segments, multiplier):
    return (f"rhpo_w{params.name_part(w_nm)}_l{params.name_part(l_nm)}"
            f"_s{segments}_m{multiplier}")


def netlist(name, w_nm, l_nm, segments, multiplier):
    """Write the reference netlist from the parameters alone, one instance a body."""
    model = tech.DEVICES[DEVICE]
    lines = []
    for copy in range(multiplier):
        nodes = ["R0"] + [f"c{copy}_{index}" for index in range(1, segments)] + ["R1"]
        for index in range(segments):
            number = copy * segments + index
            lines.append(f"XR{number} {nodes[index]} {nodes[index + 1]} B {model} "
                         f"w={params.um(w_nm)} l={params.um(l_nm)}")
    return subckt(name, "curmulti.primitives.res_high_po", PORTS, lines)


def body_places(w_nm, segments, multiplier):
    """Return the left edge of every body, copy by copy, and the risers' left edges."""
    riser = segments % 2 == 0
    pitch = w_nm + BODY_SPACE
    copy_gap = 2 * RISER_SPACE + BUS_WIDTH if riser else BODY_SPACE
    places, risers, x = [], [], 0
    for _ in range(multiplier):
        places.append([x + index * pitch for index in range(segments)])
        last_right = places[-1][-1] + w_nm
        if riser:
            risers.append(last_right + RISER_SPACE)
        x = last_right + copy_gap
    return places, risers


def head(drawing, x0, w_nm, low):
    """Draw the slots, li, mcons and met1 of one head whose slots start at low; return the met1."""
    return contact_stack(drawing, x0, x0 + w_nm, low, HEAD_END,
                         cut=(SLOT_WIDTH, SLOT_LENGTH, SLOT_SPACE),
                         li=(LI_ENCLOSURE, LI_ENCLOSURE), each=True, metal=(M1_SIDE, M1_END))


def draw(name, w_nm, l_nm, segments, multiplier):
    """Draw the bodies, joined in series by met1 and the copies in parallel; return the Drawing."""
    drawing = Drawing(name, SIZES)
    places, risers = body_places(w_nm, segments, multiplier)

    # Draw each body with its heads
    ends_low, ends_high = [], []
    for copy, lefts in enumerate(places):
        bottoms, tops = [], []
        for x0 in lefts:
            drawing.box("poly", x0, -HEAD, x0 + w_nm, l_nm + HEAD)
            drawing.box("polyres", x0, 0, x0 + w_nm, l_nm)
            bottoms.append(head(drawing, x0, w_nm, -SLOT_LENGTH))
            tops.append(head(drawing, x0, w_nm, l_nm))

        # Join the bodies in series, alternately at the top and the bottom
        for index in range(segments - 1):
            heads = tops if index % 2 == 0 else bottoms
            left, right = heads[index], heads[index + 1]
            drawing.box("met1", left[0], left[1], right[2], right[3])

        # Take R0 down from the first body, and R1 up from the last one or its riser
        first = bottoms[0]
        ends_low.append(drawing.box("met1", first[0], BOTTOM_BUS[0], first[2], first[1]))
        if risers:
            last = bottoms[-1]
            riser = risers[copy]
            drawing.box("met1", last[0], last[1], riser + BUS_WIDTH, last[3])
            ends_high.append((riser, riser + BUS_WIDTH))
        else:
            last = tops[-1]
            ends_high.append((last[0], last[2]))
    top_bus_low = l_nm + SLOT_LENGTH + HEAD_METAL[1] + M1_SPACE
    top_bus = (top_bus_low, top_bus_low + BUS_WIDTH)
    rise_from = HEAD_METAL[0] if risers else l_nm + SLOT_LENGTH + HEAD_METAL[0]
    for x0, x1 in ends_high:
        drawing.box("met1", x0, rise_from, x1, top_bus[1])

    # Join the copies' ends with a bus below and one above
    bus_low = drawing.box("met1", ends_low[0][0], BOTTOM_BUS[0], ends_low[-1][2], BOTTOM_BUS[1])
    bus_high = drawing.box("met1", ends_high[0][0], top_bus[0], ends_high[-1][1], top_bus[1])

    # Cover the resistor poly with its markers
    poly_left, poly_right = places[0][0], places[-1][-1] + w_nm
    poly_low, poly_high = -HEAD, l_nm + HEAD
    rpm_left = min(poly_left - RPM,
                   snap_down((poly_left + poly_right - RPM_WIDTH) // 2))
    rpm_right = max(poly_right + RPM, rpm_left + RPM_WIDTH)
    drawing.box("rpm", rpm_left, poly_low - RPM, rpm_right, poly_high + RPM)
    drawing.box("npc", poly_left - NPC, poly_low - NPC, poly_right + NPC, poly_high + NPC)

    # Tie the body with a tap stripe under the bus, one P+ implant over both
    body = mos.tap_stripe(drawing, rpm_left, rpm_right, TAP_LOW, "psdm")
    drawing.box("psdm", min(rpm_left - IMPLANT, poly_left - PSDM), TAP_LOW - IMPLANT,
                max(rpm_right + IMPLANT, poly_right + PSDM), poly_high + PSDM)

    drawing.port("R0", bus_low)
    drawing.port("R1", bus_high)
    drawing.port("B", body)
    return drawing


def write(w=None, l=None, segments=None, multiplier=None, outdir="build"):
    """Write CELL.gds and CELL.spice under outdir and return the cell name.

    l is one body's length between the front edges of its head slots, as the kit's model
    takes it. Nothing is written when a parameter breaks a rule.
    """
    w_nm, l_nm, segments, multiplier = check(w, l, segments, multiplier)
    name = cell_name(w_nm, l_nm, segments, multiplier)
    drawing = draw(name, w_nm, l_nm, segments, multiplier)
    text = netlist(name, w_nm, l_nm, segments, multiplier)
    save(drawing, text, outdir)
    return name
