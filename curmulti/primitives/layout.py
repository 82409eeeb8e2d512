"""Drawing helpers for the primitives."""

import os

import klayout.db as kdb

from curmulti import tech
from curmulti.primitives import params
from curmulti.primitives.params import ParameterError

# Contacts and first metal, nm
CONTACT = tech.nm("licon.1")
CONTACT_SPACE = tech.nm("licon.2")
MCON = tech.nm("ct.1")
MCON_SPACE = tech.nm("ct.2")
LI_ENCLOSURE = tech.nm("li.5")
TAP_ENCLOSURE = tech.nm("licon.7")
M1_SIDE = tech.nm("m1.4")
M1_END = tech.nm("m1.5")
M1_SPACE = tech.nm("m1.2")
IMPLANT = tech.nm("psd.5a")
BUS_WIDTH = 300

# Via stacks from met1 up: each via's size, and each metal's enclosure of the via below and
# above it (all round, and on one pair of opposite sides), nm
METALS = ("met1", "met2", "met3", "met4")
VIAS = {"met1": ("via", tech.nm("via.1a")),
        "met2": ("via2", tech.nm("via2.1a")),
        "met3": ("via3", tech.nm("via3.1"))}
ENCLOSURES = {
    ("met1", "via"): (tech.nm("via.4a"), tech.nm("via.5a")),
    ("met2", "via"): (tech.nm("m2.4"), tech.nm("m2.5")),
    ("met2", "via2"): (tech.nm("via2.4"), tech.nm("via2.5")),
    ("met3", "via2"): (tech.nm("m3.4"), tech.nm("m3.4")),
    ("met3", "via3"): (tech.nm("via3.4"), tech.nm("via3.5")),
    ("met4", "via3"): (tech.nm("m4.3"), tech.nm("m4.3")),
}
PAD_AREA = {"met1": tech.nm2("m1.6"), "met2": tech.nm2("m2.6"),
            "met3": tech.nm2("m3.6"), "met4": tech.nm2("m4.4a")}

# Largest coordinate of a cell, nm, and the most shapes that one cell may hold. A GDS file
# holds coordinates up to 2^31 - 1, but KLayout's boolean operations, which the layout check
# runs, fail past 2^30.
COORDINATE_LIMIT = 2 ** 30 - 1
SHAPE_LIMIT = 200_000


class Drawing:
    """One top cell of rectangles and port labels, in nm.

    sizes names the parameters that set the cell's size. A shape past COORDINATE_LIMIT, or
    one more than SHAPE_LIMIT, stops the drawing with a ParameterError that names them.
    """

    def __init__(self, name, sizes="size"):
        self.layout = kdb.Layout()
        self.layout.dbu = tech.DBU_UM
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.sizes = sizes
        self.count = 0
        self._index = {}

    def admit(self, *values):
        """Count one more shape at the given coordinates, refusing it past either limit."""
        for value in values:
            if abs(value) > COORDINATE_LIMIT:
                raise ParameterError(f"{self.sizes}: the cell reaches {params.um(value)} um, "
                                     f"past the {params.um(COORDINATE_LIMIT)} um coordinate "
                                     f"limit")
        self.count += 1
        if self.count > SHAPE_LIMIT:
            raise ParameterError(f"{self.sizes}: the cell needs more than {SHAPE_LIMIT} "
                                 f"shapes, the most that one cell may hold")

    def layer(self, key):
        if key not in self._index:
            number, datatype = tech.LAYERS[key]
            self._index[key] = self.layout.layer(number, datatype)
        return self._index[key]

    def box(self, key, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if value % tech.GRID_NM:
                raise ValueError(f"{self.name}: {key} edge {value} nm is off the grid")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {key} box")
        self.admit(x0, y0, x1, y1)
        self.cell.shapes(self.layer(key)).insert(kdb.Box(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def port(self, name, rect, metal="met1"):
        """Mark a metal rectangle as a pin and label it at its centre."""
        x0, y0, x1, y1 = rect
        self.box(f"{metal}.pin", *rect)
        centre = kdb.Trans((x0 + x1) // 2, (y0 + y1) // 2)
        self.admit()
        self.cell.shapes(self.layer(f"{metal}.label")).insert(kdb.Text(name, centre))

    def ports(self):
        """Return each labelled port's pin rectangle and metal, by name."""
        found = {}
        for key in self._index:
            if not key.endswith(".label"):
                continue
            metal = key[:-len(".label")]
            pins = self.cell.shapes(self.layer(f"{metal}.pin"))
            for text in self.cell.shapes(self.layer(key)).each():
                spot = text.text.trans.disp
                for pin in pins.each():
                    if pin.box.contains(spot):
                        found[text.text.string] = ((pin.box.left, pin.box.bottom,
                                                    pin.box.right, pin.box.top), metal)
        return found

    def merge(self, other, dx, dy, keep=()):
        """Copy another drawing's shapes flat into this cell, moved by dx and dy.

        Only the ports named in keep are labelled again; the other pins and labels are left out.
        """
        for key, index in other._index.items():
            if key.endswith(".pin") or key.endswith(".label"):
                continue
            target = self.cell.shapes(self.layer(key))
            for shape in other.cell.shapes(index).each():
                box = shape.box
                self.admit(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)
                target.insert(box.moved(dx, dy))
        for name, (rect, metal) in other.ports().items():
            if name in keep:
                x0, y0, x1, y1 = rect
                self.port(name, (x0 + dx, y0 + dy, x1 + dx, y1 + dy), metal)

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)


def subckt(name, generator, ports, lines):
    """Write a cell's reference netlist: its title, .subckt line, instance lines and .ends."""
    return "\n".join([f"* {name}: reference netlist, generated by {generator}",
                      f".subckt {name} {' '.join(ports)}", *lines, ".ends"]) + "\n"


def save(drawing, text, outdir):
    """Write a cell's GDS under outdir/gds and its netlist under outdir/netlist."""
    drawing.write(os.path.join(outdir, "gds", f"{drawing.name}.gds"))
    spice = os.path.join(outdir, "netlist", f"{drawing.name}.spice")
    os.makedirs(os.path.dirname(spice), exist_ok=True)
    with open(spice, "w") as handle:
        handle.write(text)


def write_regions(outdir, name, generator, regions):
    """Write outdir/regions/CELL.toml, the regions that the guard-ring check must find guarded.

    Each region gives its name, box (nm), ring kind, supply, spacing (nm) and whether its
    rows must end in dummies.
    """
    lines = [f"# {name}: guarded regions, generated by {generator}"]
    for region in regions:
        box = ", ".join(params.um(value) for value in region["box"])
        lines += ["", "[[region]]",
                  f'cell = "{name}"',
                  f'name = "{region["name"]}"',
                  f"box = [{box}]",
                  f'kind = "{region["kind"]}"',
                  f'supply = "{region["supply"]}"',
                  f"spacing = {params.um(region['spacing'])}",
                  f"dummies = {'true' if region['dummies'] else 'false'}"]
    path = os.path.join(outdir, "regions", f"{name}.toml")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def row(start, end, size, space, margin):
    """Place as many cuts as fit between start and end, centred, on the grid.

    Return the lower edges. margin is kept at both ends.
    """
    room = end - start - 2 * margin
    number = (room + space) // (size + space)
    if number < 1:
        return []
    span = number * size + (number - 1) * space
    first = start + margin + snap_down((room - span) // 2)
    return [first + index * (size + space) for index in range(number)]


def cut_row(drawing, key, start, end, size, space, margin, low, across=None, vertical=False):
    """Draw the cuts that row() places between start and end along x, or along y if vertical.

    Each cut is size long and across wide (size unless given), from low across the row.
    Return the cuts' lower edges along the row.
    """
    across = size if across is None else across
    places = row(start, end, size, space, margin)
    for place in places:
        if vertical:
            drawing.box(key, low, place, low + across, place + size)
        else:
            drawing.box(key, place, low, place + size, low + across)
    return places


def contact_stack(drawing, start, end, low, margin, vertical=False,
                  cut=(CONTACT, CONTACT, CONTACT_SPACE), li=(LI_ENCLOSURE, 0), each=False,
                  metal=(M1_END, M1_SIDE), draw_metal=True):
    """Draw a row of licon cuts, li over them, mcons over the cuts and met1 over the mcons.

    The cuts run along x from start to end, or along y if vertical, keeping margin at both
    ends, and cut gives their length along the row, width across it from low, and spacing.
    li and metal give the enclosures along and across the row. The mcons fill the span of
    all the cuts, or of each cut where each is set. Return the met1 box, which is left to
    the caller where draw_metal is false.
    """
    def box(along0, across0, along1, across1):
        if vertical:
            return across0, along0, across1, along1
        return along0, across0, along1, across1

    length, width, space = cut
    cuts = cut_row(drawing, "licon1", start, end, length, space, margin, low, width, vertical)
    drawing.box("li1", *box(cuts[0] - li[0], low - li[1],
                             cuts[-1] + length + li[0], low + width + li[1]))

    # Fill the cuts with mcons, one span for the row or one for each cut
    spans = [(place, place + length) for place in cuts] if each else [(cuts[0], cuts[-1] + length)]
    levels = row(low, low + width, MCON, MCON_SPACE, 0)
    places = []
    for first, last in spans:
        for place in row(first, last, MCON, MCON_SPACE, 0):
            places.append(place)
            for level in levels:
                drawing.box("mcon", *box(place, level, place + MCON, level + MCON))

    rect = box(places[0] - metal[0], levels[0] - metal[1],
               places[-1] + MCON + metal[0], levels[-1] + MCON + metal[1])
    if draw_metal:
        drawing.box("met1", *rect)
    return rect


def via_stack(drawing, x, y, low, high, pads=None, vertical=False):
    """Draw the vias from metal low up to metal high, centred on x, y, and a pad of each metal.

    pads names the metals that get a pad (every one by default). Each pad encloses its vias
    by the rules and meets its metal's least area, and its longer side runs along x, or
    along y if vertical. Return the pads by metal.
    """
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    if len(levels) < 2:
        raise ValueError(f"via stack from {low} up to {high}: {high} is not above {low}")
    pads = levels if pads is None else pads
    drawn = {}
    for number, metal in enumerate(levels):
        cuts = []
        if number:
            cuts.append(VIAS[levels[number - 1]])
        if metal != high:
            cut, size = VIAS[metal]
            drawing.box(cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
            cuts.append((cut, size))
        if metal not in pads:
            continue

        # Size the pad on its vias, then stretch it to the metal's least area
        side = max(size + 2 * ENCLOSURES[metal, cut][0] for cut, size in cuts)
        end = max(size + 2 * ENCLOSURES[metal, cut][1] for cut, size in cuts)
        end = max(end, 2 * snap_up(ceil_div(ceil_div(PAD_AREA[metal], side), 2)))
        half_x, half_y = (side // 2, end // 2) if vertical else (end // 2, side // 2)
        drawn[metal] = drawing.box(metal, x - half_x, y - half_y, x + half_x, y + half_y)
    return drawn


def snap_down(value):
    return value - value % tech.GRID_NM


def snap_up(value):
    return value + (-value) % tech.GRID_NM


def ceil_div(numerator, denominator):
    return -(-numerator // denominator)
