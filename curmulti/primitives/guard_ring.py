"""P+ and N+ guard rings."""

from curmulti import tech
from curmulti.primitives import mos, params
from curmulti.primitives.layout import (CONTACT, CONTACT_SPACE, IMPLANT, LI_ENCLOSURE, M1_END,
                                        MCON, MCON_SPACE, TAP_ENCLOSURE, Drawing, cut_row, save,
                                        snap_down, subckt, write_regions)
from curmulti.primitives.params import ParameterError

# Ring types: implant, well, port, and the MOS device that sits inside
KINDS = {
    "p": ("psdm", None, "VSS", "nfet_01v8"),
    "n": ("nsdm", "nwell", "VDD", "pfet_01v8"),
}

# Smallest MOS primitive, W, L, fingers and multiplier in nm and counts
SMALLEST = (tech.nm("difftap.2"), tech.nm("poly.1a"), 1, 1)

SIZES = "width, length, rows"
WELL = tech.nm("difftap.10")

# Rows of licon and mcon share one pitch, so that each mcon sits on its licon
ROW_PITCH = max(CONTACT + CONTACT_SPACE, MCON + MCON_SPACE)

# Keep the side contacts clear of the corner contacts, which the bars hold
CONTACT_MARGIN = max(CONTACT_SPACE - TAP_ENCLOSURE, 0)
MCON_MARGIN = max(MCON_SPACE - TAP_ENCLOSURE, 0)

# The implant's opening must be at least psd.2 wide
INNER_MIN = 2 * IMPLANT + tech.nm("psd.2")

# Keep a device inside psd.2 away from the implant's opening, so that implants of one type
# never stand closer than their spacing
DEVICE_CLEARANCE = IMPLANT + tech.nm("psd.2")

# Least clearance from the ring's tap to a diffusion inside, which the device's implant
# enclosure adds to the above
DIFF_CLEARANCE = IMPLANT + DEVICE_CLEARANCE


def check(kind, width, length, rows):
    """Check the parameters and return them in nm and counts."""
    if kind not in KINDS:
        raise ParameterError(f"kind: {kind!r} is not p or n")
    least = INNER_MIN / 1000
    width_nm = params.length_nm("width", width, least, "psd.2")
    length_nm = params.length_nm("length", length, least, "psd.2")
    rows = params.count("rows", rows)
    return width_nm, length_nm, rows


def band(rows):
    """Return the tap ring's width for a number of contact rows, in nm."""
    return (rows - 1) * ROW_PITCH + CONTACT + 2 * TAP_ENCLOSURE


def cell_name(kind, width_nm, length_nm, rows):
    return f"ring{kind}_w{params.name_part(width_nm)}_l{params.name_part(length_nm)}_r{rows}"


def frame(drawing, key, outer, inset, thickness):
    """Draw a rectangular frame of the given thickness, inset from an outer rectangle."""
    x0, y0, x1, y1 = outer[0] + inset, outer[1] + inset, outer[2] - inset, outer[3] - inset
    bottom = drawing.box(key, x0, y0, x1, y0 + thickness)
    drawing.box(key, x0, y1 - thickness, x1, y1)
    drawing.box(key, x0, y0 + thickness, x0 + thickness, y1 - thickness)
    drawing.box(key, x1 - thickness, y0 + thickness, x1, y1 - thickness)
    return bottom


def cuts(drawing, key, outer, inner, size, space, margin, rows):
    """Place rows of square cuts around the ring, the bars holding the corners."""
    for index in range(rows):
        offset = TAP_ENCLOSURE + index * ROW_PITCH
        for low in (outer[1] + offset, outer[3] - offset - size):
            cut_row(drawing, key, outer[0], outer[2], size, space, TAP_ENCLOSURE, low)
        for low in (outer[0] + offset, outer[2] - offset - size):
            cut_row(drawing, key, inner[1], inner[3], size, space, margin, low, vertical=True)


def draw(kind, name, width_nm, length_nm, rows, port=None, sizes=SIZES):
    """Draw the ring around an opening at the origin and return its Drawing.

    The ring is labelled with its supply, or with port where one is given. sizes names the
    parameters that set the cell's size.
    """
    implant, well, supply, _ = KINDS[kind]
    drawing = Drawing(name, sizes)
    thickness = band(rows)
    inner = (0, 0, width_nm, length_nm)
    outer = (-thickness, -thickness, width_nm + thickness, length_nm + thickness)

    # Draw the tap and its contacts
    frame(drawing, "tap", outer, 0, thickness)
    cuts(drawing, "licon1", outer, inner, CONTACT, CONTACT_SPACE, CONTACT_MARGIN, rows)

    # Cover the contacts with li, then bring them up to met1
    li_inset = TAP_ENCLOSURE - LI_ENCLOSURE
    frame(drawing, "li1", outer, li_inset, thickness - 2 * li_inset)
    cuts(drawing, "mcon", outer, inner, MCON, MCON_SPACE, MCON_MARGIN, rows)
    m1_inset = TAP_ENCLOSURE - M1_END
    metal = frame(drawing, "met1", outer, m1_inset, thickness - 2 * m1_inset)

    # Add the implant, open over the inside, and the well of an N+ ring
    frame(drawing, implant, outer, -IMPLANT, thickness + 2 * IMPLANT)
    if well:
        drawing.box(well, outer[0] - WELL, outer[1] - WELL, outer[2] + WELL, outer[3] + WELL)

    drawing.port(port or supply, metal)
    return drawing


def bare(kind, width=None, length=None, rows=None):
    """Check the parameters and return the name and Drawing of a ring with nothing inside.

    width and length are the opening inside the tap, in um. Sign-off cannot match a cell that
    holds no device, so a bare ring is never written as a cell of its own.
    """
    width_nm, length_nm, rows = check(kind, width, length, rows)
    name = cell_name(kind, width_nm, length_nm, rows)
    return name, draw(kind, name, width_nm, length_nm, rows)


def smallest(kind):
    """Return the name and Drawing of the smallest MOS primitive that the ring holds."""
    device = KINDS[kind][3]
    name = mos.cell_name(device, *SMALLEST)
    return name, mos.draw(device, name, *SMALLEST)


def opening(box):
    """Return the smallest opening, width and length in nm, that holds a device's bounding box."""
    return box.width() + 2 * DEVICE_CLEARANCE, box.height() + 2 * DEVICE_CLEARANCE


def least_opening(kind):
    """Return the smallest opening that holds the ring's MOS primitive."""
    core = smallest(kind)[1]
    return opening(core.cell.bbox())


def enclose(kind, name, core, width_nm, length_nm, rows, port=None, keep=(), sizes=SIZES):
    """Draw a ring of the given opening with a core Drawing centred in it, on the grid.

    Return the Drawing, the core's shift and the core's bounding box where it now lies.
    """
    box = core.cell.bbox()
    dx = snap_down((width_nm - box.width()) // 2) - box.left
    dy = snap_down((length_nm - box.height()) // 2) - box.bottom
    drawing = draw(kind, name, width_nm, length_nm, rows, port, sizes)
    drawing.merge(core, dx, dy, keep=keep)
    return drawing, (dx, dy), (box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)


def write_around(kind, width=None, length=None, rows=None, outdir="build"):
    """Write the ring around the smallest MOS primitive of its type and return the cell name.

    Sign-off cannot match a cell that holds no device, so the ring is signed off this way.
    The MOS body is tied to the ring through the substrate or the shared n-well.
    """
    width_nm, length_nm, rows = check(kind, width, length, rows)
    inside, core = smallest(kind)
    box = core.cell.bbox()
    for label, room, least in zip(("width", "length"), (width_nm, length_nm), opening(box)):
        if room < least:
            raise ParameterError(f"{label}: {params.um(room)} um is under the "
                                 f"{params.um(least)} um that {inside} needs inside the ring "
                                 f"(psd.2)")

    # Centre the device in the opening
    name = f"{cell_name(kind, width_nm, length_nm, rows)}_{inside}"
    drawing, _, guarded = enclose(kind, name, core, width_nm, length_nm, rows,
                                  keep=("D", "G", "S"))

    # Write the device with its body on the ring's supply
    port, device = KINDS[kind][2:]
    text = subckt(name, "curmulti.primitives.guard_ring", ("D", "G", "S", port),
                  [mos.device_line(device, *SMALLEST, body=port)])
    save(drawing, text, outdir)

    # List the device as guarded; a lone test device has no dummies
    write_regions(outdir, name, "curmulti.primitives.guard_ring", [dict(
        name="device", box=guarded, kind=kind, supply=port,
        spacing=DIFF_CLEARANCE, dummies=False)])
    return name
