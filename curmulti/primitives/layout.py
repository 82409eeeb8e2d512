"""Drawing helpers for the primitives."""

import os

import klayout.db as kdb

from curmulti import tech


class Drawing:
    """One top cell of rectangles and port labels, in nm."""

    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = tech.DBU_UM
        self.cell = self.layout.create_cell(name)
        self.name = name
        self._index = {}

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
        self.cell.shapes(self.layer(key)).insert(kdb.Box(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def port(self, name, rect, metal="met1"):
        """Mark a metal rectangle as a pin and label it at its centre."""
        x0, y0, x1, y1 = rect
        self.box(f"{metal}.pin", *rect)
        centre = kdb.Trans((x0 + x1) // 2, (y0 + y1) // 2)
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
                target.insert(shape.box.moved(dx, dy))
        for name, (rect, metal) in other.ports().items():
            if name in keep:
                x0, y0, x1, y1 = rect
                self.port(name, (x0 + dx, y0 + dy, x1 + dx, y1 + dy), metal)

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)


def save(drawing, text, outdir):
    """Write a cell's GDS under outdir/gds and its netlist under outdir/netlist."""
    drawing.write(os.path.join(outdir, "gds", f"{drawing.name}.gds"))
    spice = os.path.join(outdir, "netlist", f"{drawing.name}.spice")
    os.makedirs(os.path.dirname(spice), exist_ok=True)
    with open(spice, "w") as handle:
        handle.write(text)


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


def snap_down(value):
    return value - value % tech.GRID_NM


def snap_up(value):
    return value + (-value) % tech.GRID_NM


def ceil_div(numerator, denominator):
    return -(-numerator // denominator)
