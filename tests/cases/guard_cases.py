"""Guard-ring check cases."""

import json
import pathlib
import sys

import klayout.db as kdb

from curmulti import tech

# Device island in nm: diff along x and y, gate edges, island and row pitch
LENGTH, WIDTH = 1100, 1000
GATE = (475, 625)
PITCH = 1800
ROW_PITCH = 3500

# Contacted pads of an island
HEAD_METAL = (405, 1320, 695, 1610)
SOURCE_PAD = (120, 355, 350, 645)
DRAIN_PAD = (750, 355, 980, 645)

# Ring with one row of 0.17 um cuts and 0.12 um of tap either side
BAND = 410
CUT, CUT_PITCH, CUT_MARGIN = 170, 340, 120
IMPLANT = 125
WELL = 180

# The left side sets the clearance, the other sides stand FAR from the diff
CLEARANCE = 765
FAR = 1500
SPACING = 0.63
ROWS = (4, 3)
SUPPLIES = {"p": "B", "n": "VDD"}
SUPPLY_IMPLANTS = {"p": "psdm", "n": "nsdm"}

# Tap stub from the ring's bottom side between the first two islands of row 1: left and
# right edge and top, nm
STUB = (1400, 1500, -600)

# Gap from a stray diff island to the ring's inner edge, nm
STRAY_GAP = 100

# Gap from the ring to a second ring around it, nm. Its left side stands 2.0 um from the diff.
OUTER_GAP = 825

# Largest GDS coordinate, nm
REACH = 2 ** 31 - 1

# Last gate of row 1, nm
LAST_GATE = ((ROWS[0] - 1) * PITCH + GATE[0], (ROWS[0] - 1) * PITCH + GATE[1])

# Planted faults, each a change to the clean block
CASES = {
    "clean_p": [dict()],
    "clean_n": [dict(kind="n", hierarchy=True, stripe=True)],
    "no_ring": [dict(ring="none")],
    "open_ring": [dict(ring="gap")],
    "wrong_implant_p": [dict(implant="nsdm")],
    "wrong_implant_n": [dict(kind="n", implant="psdm", hierarchy=True, stripe=True)],
    "too_close": [dict(clearance=500)],
    "no_ring_stripe": [dict(ring="none", stripe=True)],
    "no_dummy": [dict(ends={(0, "right"): "active"})],
    "dummy_gate_off": [dict(ends={(1, "right"): "gate off"})],
    "dummy_drain_off": [dict(ends={(0, "left"): "drain off"})],
    "n_ring_no_well": [dict(kind="n", well=False)],
    "p_ring_in_well": [dict(well=True)],
    "short": [dict(short=True)],
    "at_spacing": [dict(clearance=630)],
    "under_spacing": [dict(clearance=629)],
    "stub": [dict(stub=True)],
    "stray_diff": [dict(stray=True)],
    "two_rings": [dict(name="near", clearance=700),
                  dict(name="far", clearance=765, origin=(20000, 0))],
    "untied_ring": [dict(label="none")],
    "label_apart": [dict(label="apart")],
    "p_in_n_as_p": [dict(outer="n")],
    "p_in_n_as_n": [dict(outer="n", listed=dict(kind="n", supply="VDD", dummies=False))],
    "p_in_p": [dict(outer="p")],
    "no_gate": [dict(gates=False)],
    "box_at_low_reach": [dict(box=(-REACH, -REACH, 6600, 5150))],
    "box_at_high_reach": [dict(box=(-100, -450, REACH, REACH))],
    "no_ring_at_reach": [dict(ring="none", box=(-REACH, -450, 6600, 5150))],
    "open_ring_in_reach": [dict(ring="gap", clearance=10099)],
    "open_ring_out_of_reach": [dict(ring="gap", clearance=10100)],
    "gate_on_edge": [dict(box=(-100, -450, LAST_GATE[1], 5150))],
    "gate_across_edge": [dict(box=(-100, -450, LAST_GATE[1] - 1, 5150))],
}


class Pen:
    """Draws rectangles and labels into one cell, moved by an offset in nm."""

    def __init__(self, layout, cell, dx=0, dy=0):
        self.layout, self.cell, self.dx, self.dy = layout, cell, dx, dy

    def moved(self, dx, dy):
        return Pen(self.layout, self.cell, self.dx + dx, self.dy + dy)

    def box(self, key, x0, y0, x1, y1):
        layer = self.layout.layer(*tech.LAYERS[key])
        self.cell.shapes(layer).insert(kdb.Box(x0 + self.dx, y0 + self.dy,
                                               x1 + self.dx, y1 + self.dy))

    def label(self, metal, text, x, y):
        layer = self.layout.layer(*tech.LAYERS[f"{metal}.label"])
        self.cell.shapes(layer).insert(kdb.Text(text, kdb.Trans(x + self.dx, y + self.dy)))


def contact(pen, x0, y0):
    """Stack licon, li1, mcon and met1 on a 0.17 um cut."""
    pen.box("licon1", x0, y0, x0 + CUT, y0 + CUT)
    pen.box("li1", x0 - 40, y0 - 80, x0 + CUT + 40, y0 + CUT + 80)
    pen.box("mcon", x0, y0, x0 + CUT, y0 + CUT)
    pen.box("met1", x0 - 30, y0 - 60, x0 + CUT + 30, y0 + CUT + 60)


def island(pen, implant, gate=True):
    """Draw one gate on its diff island, the gate contacted on a poly head above."""
    pen.box("diff", 0, 0, LENGTH, WIDTH)
    pen.box(implant, -IMPLANT, -IMPLANT, LENGTH + IMPLANT, WIDTH + IMPLANT)
    contact(pen, 150, 415)
    contact(pen, 780, 415)
    if not gate:
        return
    pen.box("poly", GATE[0], -130, GATE[1], 1300)
    pen.box("poly", 385, 1300, 715, 1630)
    pen.box("licon1", 465, 1380, 635, 1550)
    pen.box("li1", 385, 1300, 715, 1630)
    pen.box("mcon", 465, 1380, 635, 1550)
    pen.box("met1", *HEAD_METAL)


def device_row(pen, roles, opening, number, implant, gates=True):
    """Draw a row of islands, tie its dummies to the ring and wire the rest to their own nets.

    A role is "active", "left dummy" or "right dummy", and a dummy's role may end in
    "gate off" or "drain off" to leave its gate or its inner source or drain untied.
    """
    for index in range(len(roles)):
        island(pen.moved(index * PITCH, 0), implant, gates)

    # Tie each dummy's source, drain and gate to the ring's met1 at pad and head height
    for index, role in enumerate(roles):
        x = index * PITCH
        if role.startswith("left dummy"):
            inner = SOURCE_PAD[2] if role.endswith("drain off") else DRAIN_PAD[2]
            pen.box("met1", opening[0] - 100, SOURCE_PAD[1], x + inner, SOURCE_PAD[3])
            if not role.endswith("gate off"):
                pen.box("met1", opening[0] - 100, HEAD_METAL[1], x + HEAD_METAL[2],
                        HEAD_METAL[3])
        elif role.startswith("right dummy"):
            inner = DRAIN_PAD[0] if role.endswith("drain off") else SOURCE_PAD[0]
            pen.box("met1", x + inner, SOURCE_PAD[1], opening[2] + 100, SOURCE_PAD[3])
            if not role.endswith("gate off"):
                pen.box("met1", x + HEAD_METAL[0], HEAD_METAL[1], opening[2] + 100,
                        HEAD_METAL[3])

    # Join the active gates in met1, the sources in a met1 bus below and the drains in met2
    active = [index * PITCH for index, role in enumerate(roles) if role == "active"]
    if not active:
        return
    first, last = active[0], active[-1]
    pen.box("met1", first + HEAD_METAL[0], HEAD_METAL[1], last + HEAD_METAL[2], HEAD_METAL[3])
    pen.label("met1", f"G{number}", (first + last) // 2 + 550, 1465)
    for x in active:
        pen.box("met1", x + SOURCE_PAD[0], -400, x + SOURCE_PAD[2], SOURCE_PAD[1])
        pen.box("via", x + 790, 425, x + 940, 575)
    pen.box("met1", first + SOURCE_PAD[0], -400, last + SOURCE_PAD[2], -250)
    pen.label("met1", f"S{number}", (first + last) // 2 + 235, -325)
    pen.box("met2", first + DRAIN_PAD[0], 400, last + DRAIN_PAD[2], 600)
    pen.label("met2", f"D{number}", (first + last) // 2 + 865, 500)


def frame(pen, key, outer, inner, gap=None):
    """Draw a rectangular frame between two boxes, with an optional gap in its bottom side."""
    x0, y0, x1, y1 = outer
    u0, v0, u1, v1 = inner
    if gap:
        pen.box(key, x0, y0, gap[0], v0)
        pen.box(key, gap[1], y0, x1, v0)
    else:
        pen.box(key, x0, y0, x1, v0)
    pen.box(key, x0, v1, x1, y1)
    pen.box(key, x0, v0, u0, v1)
    pen.box(key, u1, v0, x1, v1)


def grown(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


def draw_ring(pen, opening, implant, well, supply, gap=None, label="ring"):
    """Draw a tap ring around an opening, contacted and strapped in li1 and met1 all round.

    The well is False, True for an n-well under the whole ring, or "band" for an n-well
    under the tap alone. The supply label sits on the ring's met1, on a met1 pad below the
    ring when label is "apart", and nowhere when it is "none".
    """
    outer = grown(opening, BAND)
    frame(pen, "tap", outer, opening, gap)
    frame(pen, "li1", grown(outer, -40), grown(opening, 40))
    frame(pen, "met1", grown(outer, -60), grown(opening, 60))
    frame(pen, implant, grown(outer, IMPLANT), grown(opening, -IMPLANT))
    if well == "band":
        frame(pen, "nwell", grown(outer, WELL), grown(opening, -WELL))
    elif well:
        pen.box("nwell", *grown(outer, WELL))

    # Place the cuts, the bottom and top rows holding the corners
    x0, y0, x1, y1 = outer
    spots = []
    for x in range(x0 + CUT_MARGIN, x1 - CUT_MARGIN - CUT + 1, CUT_PITCH):
        spots += [(x, y0 + CUT_MARGIN), (x, y1 - CUT_MARGIN - CUT)]
    for y in range(opening[1] + CUT_MARGIN, opening[3] - CUT_MARGIN - CUT + 1, CUT_PITCH):
        spots += [(x0 + CUT_MARGIN, y), (x1 - CUT_MARGIN - CUT, y)]
    for x, y in spots:
        if gap and y < opening[1] and x + CUT > gap[0] and x < gap[1]:
            continue
        pen.box("licon1", x, y, x + CUT, y + CUT)
        pen.box("mcon", x, y, x + CUT, y + CUT)

    # Label the ring, or a met1 pad clear of it
    middle = (x0 + x1) // 2
    if label == "ring":
        pen.label("met1", supply, middle, (y0 + opening[1]) // 2)
    elif label == "apart":
        pen.box("met1", middle - 200, y0 - 1000, middle + 200, y0 - 600)
        pen.label("met1", supply, middle, y0 - 800)
    return outer


def draw_short(pen, opening, rows):
    """Stack vias from the ring's right side up to met4 and down again onto the D1 bus."""
    ring_x = opening[2] + 130
    first, last = PITCH, (rows[0] - 2) * PITCH
    bus_x = (first + last) // 2 + 760
    for x in (ring_x, bus_x):
        pen.box("via2", x, 400, x + 200, 600)
        pen.box("met3", x - 65, 335, x + 265, 665)
        pen.box("via3", x, 400, x + 200, 600)
    pen.box("via", ring_x + 25, 425, ring_x + 175, 575)
    pen.box("met2", ring_x - 70, 360, ring_x + 220, 640)
    pen.box("met4", bus_x - 65, 335, ring_x + 265, 665)


def block(layout, top, name="array", kind="p", rows=ROWS, clearance=CLEARANCE, ring="closed",
          implant=None, well=None, ends=None, stub=False, stripe=False, short=False,
          hierarchy=False, stray=False, origin=(0, 0), label="ring", outer=None, gates=True,
          box=None, listed=None):
    """Draw one ringed block of device rows into the top cell and return its region entry.

    outer is the kind of a second ring drawn around the first, box the listed box in nm
    from the origin, and listed a dict of entry values that replace the drawn ones.
    """
    ox, oy = origin
    right = (max(rows) - 1) * PITCH + LENGTH
    top_edge = (len(rows) - 1) * ROW_PITCH + WIDTH
    opening = (-clearance, -FAR, right + FAR, top_edge + FAR)
    device_implant = "nsdm" if kind == "p" else "psdm"

    # Draw the rows flat or in a cell of their own
    if hierarchy:
        cell = layout.create_cell(f"{top.name}_{name}_rows")
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(ox, oy)))
        pen = Pen(layout, cell)
    else:
        pen = Pen(layout, top, ox, oy)
    for index, count in enumerate(rows):
        roles = ["left dummy"] + ["active"] * (count - 2) + ["right dummy"]
        for (row, end), fault in (ends or {}).items():
            if row == index:
                position = 0 if end == "left" else -1
                roles[position] = "active" if fault == "active" else f"{roles[position]} {fault}"
        device_row(pen.moved(0, index * ROW_PITCH), roles, opening, index + 1, device_implant,
                   gates)

    # Add a body tap stripe between the rows, inside the region
    if stripe:
        pen.box("tap", 0, 2000, right, 2410)
        pen.box(SUPPLY_IMPLANTS[kind], -IMPLANT, 2000 - IMPLANT, right + IMPLANT, 2410 + IMPLANT)

    # Draw the ring and the planted extras
    ring_pen = Pen(layout, top, ox, oy)
    ring_implant = implant or SUPPLY_IMPLANTS[kind]
    if well is None:
        well = kind == "n"
    supply = SUPPLIES[kind]
    if ring != "none":
        middle = (opening[0] + opening[2]) // 2
        gap = (middle - 200, middle + 200) if ring == "gap" else None
        ring_outer = draw_ring(ring_pen, opening, ring_implant, well, supply, gap, label)
    if outer:
        well = "band" if outer == "n" else False
        draw_ring(ring_pen, grown(ring_outer, OUTER_GAP), SUPPLY_IMPLANTS[outer], well,
                  SUPPLIES[outer])
    if stub:
        ring_pen.box("tap", STUB[0], opening[1], STUB[1], STUB[2])
        ring_pen.box(ring_implant, STUB[0] - IMPLANT, opening[1], STUB[1] + IMPLANT,
                     STUB[2] + IMPLANT)
    if short:
        draw_short(ring_pen, opening, rows)

    # Leave a diff island with no gate inside the ring, outside the listed box
    if stray:
        ring_pen.box("diff", opening[2] - STRAY_GAP - 365, 0, opening[2] - STRAY_GAP, 400)

    # List the box around the rows, or the one asked for
    if box is None:
        box = (-100, -450, right + 100, top_edge + 650)
    box = (ox + box[0], oy + box[1], ox + box[2], oy + box[3])
    entry = dict(cell=top.name, name=name, box=[value / 1000 for value in box], kind=kind,
                 supply=supply, spacing=SPACING, dummies=True)
    return dict(entry, **(listed or {}))


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(part) for part in value) + "]"
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


def region_text(regions):
    lines = []
    for region in regions:
        lines.append("[[region]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in region.items()]
        lines.append("")
    return "\n".join(lines)


def write_regions(path, regions):
    pathlib.Path(path).write_text(region_text(regions))
    return pathlib.Path(path)


def draw(case):
    """Draw a case into a new layout and return it with its region entries."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell(case)
    regions = [block(layout, top, **options) for options in CASES[case]]
    return layout, regions


def write_case(folder, case):
    """Write CASE.gds and CASE.toml under folder and return both paths and the region entries."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout, regions = draw(case)
    gds = folder / f"{case}.gds"
    layout.write(str(gds))
    return gds, write_regions(folder / f"{case}.toml", regions), regions


def main(argv):
    if len(argv) != 1:
        print("usage: python -m tests.cases.guard_cases OUTDIR")
        return 2
    for case in CASES:
        gds, regions, _ = write_case(argv[0], case)
        print(f"{case}: wrote {gds} and {regions}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
