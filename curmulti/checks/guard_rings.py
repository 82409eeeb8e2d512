"""Guard-ring and dummy check."""

import math
import os
import sys
import tomllib
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as kdb

from curmulti import tech

# Reach of the search for the pieces of a ring that is not closed, um
SEARCH_MARGIN_UM = 10.0

# Largest coordinate a GDS holds, in database units
COORDINATE_LIMIT = 2 ** 31 - 1

# KLayout's boolean operations fail or never return on coordinates past 2^30, so a cell must
# lie within this reach, and every box is clipped to its cell before it is judged
BOOLEAN_LIMIT = 2 ** 30 - 1

KEYS = ("cell", "name", "box", "kind", "supply", "spacing", "dummies")

# Ring kinds: name, own implant, other implant, and whether the ring sits in the n-well
KINDS = {
    "p": ("P+", "psdm", "nsdm", False),
    "n": ("N+", "nsdm", "psdm", True),
}

METALS = ("met1", "met2", "met3", "met4")

# Layer pairs that connect. "sd" is diff outside poly, so that a gate never joins its
# source and drain.
CONNECTIONS = (
    ("tap", "licon1"), ("sd", "licon1"), ("poly", "licon1"), ("licon1", "li1"),
    ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
    ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"),
)

USAGE = "usage: python -m curmulti.checks.guard_rings GDS REGIONS"


class CheckError(Exception):
    """The check cannot run on its input."""


@dataclass
class Spec:
    cell: str
    name: str
    box_um: tuple
    kind: str
    supply: str
    spacing_um: float
    dummies: bool
    box: kdb.Box = None
    spacing: int = 0

    @property
    def where(self):
        return f"{self.cell}/{self.name}"


@dataclass
class Item:
    where: str
    topic: str
    status: str
    text: str

    def line(self):
        return f"{self.where}: {self.text}: {self.status}"


@dataclass
class Row:
    index: int
    bottom_um: float
    top_um: float
    islands: int
    left: str
    right: str

    @property
    def passed(self):
        return not self.left and not self.right


@dataclass
class RegionResult:
    cell: str
    name: str
    kind: str
    supply: str
    spacing_um: float
    items: list = field(default_factory=list)
    ring: str = ""
    clearance_um: float = None
    labels: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    distance2: Fraction = field(default=None, repr=False)

    @property
    def where(self):
        return f"{self.cell}/{self.name}"

    @property
    def passed(self):
        return all(item.status != "miss" for item in self.items)


@dataclass
class Result:
    regions: list
    cells: list
    least_region: str = None
    least_um: float = None

    @property
    def items(self):
        return [item for region in self.regions for item in region.items] + self.cells

    @property
    def misses(self):
        return [item for item in self.items if item.status == "miss"]

    @property
    def passed(self):
        return not self.misses


class Shapes:
    """Flat, merged shapes of one cell by layer name."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.cache = {}

    def index(self, key):
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) == tech.LAYERS[key]:
                return index
        return None

    def __getitem__(self, key):
        if key not in self.cache:
            if key == "sd":
                value = self["diff"] - self["poly"]
            elif key == "gate":
                value = self["diff"] & self["poly"]
            else:
                index = self.index(key)
                value = kdb.Region()
                if index is not None:
                    value = kdb.Region(self.cell.begin_shapes_rec(index)).merged()
            self.cache[key] = value
        return self.cache[key]

    def texts(self, metal):
        index = self.index(f"{metal}.label")
        if index is None:
            return kdb.Texts()
        return kdb.Texts(self.cell.begin_shapes_rec(index))


# Input

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def parse_region(path, number, entry):
    where = f"{path}: region {number}"
    if not isinstance(entry, dict):
        raise CheckError(f"{where}: not a table")
    unknown = sorted(set(entry) - set(KEYS))
    if unknown:
        raise CheckError(f"{where}: unknown key {unknown[0]!r}")
    missing = [key for key in KEYS if key not in entry]
    if missing:
        raise CheckError(f"{where}: missing key {missing[0]!r}")
    for key in ("cell", "name", "supply"):
        if not isinstance(entry[key], str) or not entry[key].strip():
            raise CheckError(f"{where}: {key} must be a non-empty string")

    where = f"{path}: region {entry['cell']}/{entry['name']}"
    box = entry["box"]
    if not isinstance(box, list) or len(box) != 4 or not all(is_number(value) for value in box):
        raise CheckError(f"{where}: box must be four numbers [x0, y0, x1, y1] in um")
    if not (box[0] < box[2] and box[1] < box[3]):
        raise CheckError(f"{where}: box must have x0 < x1 and y0 < y1")
    if not isinstance(entry["kind"], str) or entry["kind"] not in KINDS:
        raise CheckError(f"{where}: kind {entry['kind']!r} is not p or n")
    spacing = entry["spacing"]
    if not is_number(spacing) or spacing <= 0:
        raise CheckError(f"{where}: spacing must be a positive number in um")
    if not isinstance(entry["dummies"], bool):
        raise CheckError(f"{where}: dummies must be true or false")
    return Spec(entry["cell"], entry["name"], tuple(box), entry["kind"], entry["supply"],
                spacing, entry["dummies"])


def read_regions(path):
    """Read and check the region file, and return its Specs."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such region file")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, ValueError) as error:
        raise CheckError(f"{path}: unreadable region file ({error})") from None

    unknown = sorted(set(data) - {"region"})
    if unknown:
        raise CheckError(f"{path}: unknown key {unknown[0]!r} at the top level")
    entries = data.get("region")
    if not entries:
        raise CheckError(f"{path}: no region listed")
    if not isinstance(entries, list):
        raise CheckError(f"{path}: region must be an array of tables ([[region]])")
    specs = [parse_region(path, number, entry) for number, entry in enumerate(entries, 1)]

    seen = set()
    for spec in specs:
        if (spec.cell, spec.name) in seen:
            raise CheckError(f"{path}: region {spec.where} is listed twice")
        seen.add((spec.cell, spec.name))
    return specs


def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except (RuntimeError, OSError) as error:
        raise CheckError(f"{path}: unreadable GDS ({error})") from None
    return layout


def whole_units(value, dbu, what):
    """Convert um to database units, refusing a value off the database grid."""
    units = value / dbu
    whole = round(units)
    if abs(units - whole) > 1e-6:
        raise CheckError(f"{what} {value} um is off the {dbu:g} um database grid")
    if abs(whole) > COORDINATE_LIMIT:
        raise CheckError(f"{what} {value} um is beyond the reach of a GDS coordinate")
    return whole


# Geometry

def cross(origin, first, second):
    return ((first[0] - origin[0]) * (second[1] - origin[1])
            - (first[1] - origin[1]) * (second[0] - origin[0]))


def on_segment(point, start, end):
    return (min(start[0], end[0]) <= point[0] <= max(start[0], end[0])
            and min(start[1], end[1]) <= point[1] <= max(start[1], end[1]))


def segments_meet(a, b, c, d):
    d1, d2 = cross(c, d, a), cross(c, d, b)
    d3, d4 = cross(a, b, c), cross(a, b, d)
    if d1 * d2 < 0 and d3 * d4 < 0:
        return True
    return ((d1 == 0 and on_segment(a, c, d)) or (d2 == 0 and on_segment(b, c, d))
            or (d3 == 0 and on_segment(c, a, b)) or (d4 == 0 and on_segment(d, a, b)))


def point_segment2(point, start, end):
    """Return the squared distance from a point to a segment, exactly."""
    dx, dy = end[0] - start[0], end[1] - start[1]
    wx, wy = point[0] - start[0], point[1] - start[1]
    length2 = dx * dx + dy * dy
    dot = wx * dx + wy * dy
    if length2 == 0 or dot <= 0:
        return Fraction(wx * wx + wy * wy)
    if dot >= length2:
        ex, ey = point[0] - end[0], point[1] - end[1]
        return Fraction(ex * ex + ey * ey)
    area = wx * dy - wy * dx
    return Fraction(area * area, length2)


def segment_distance2(a, b, c, d):
    if segments_meet(a, b, c, d):
        return Fraction(0)
    return min(point_segment2(a, c, d), point_segment2(b, c, d),
               point_segment2(c, a, b), point_segment2(d, a, b))


def edges(polygon):
    return [((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)) for edge in polygon.each_edge()]


def least_distance2(ring, diffs):
    """Return the least squared distance from the ring to the diffs, in database units."""
    ring_edges = edges(ring)
    best = None
    for polygon in diffs.each():
        for c, d in edges(polygon):
            for a, b in ring_edges:
                value = segment_distance2(a, b, c, d)
                if best is None or value < best:
                    best = value
    return best


def verdict(passed):
    return "pass" if passed else "miss"


def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


# Judgement

def rings_around(shapes, diffs):
    """Return every tap polygon with a hole that holds all the diffs, with that hole's area
    and the hole itself."""
    extent = diffs.bbox()
    found = []
    for polygon in shapes["tap"].each():
        for index in range(polygon.holes()):
            hole = kdb.Polygon(list(polygon.each_point_hole(index)))
            if extent.inside(hole.bbox()) and (diffs - kdb.Region(hole)).is_empty():
                found.append((polygon, hole.area(), hole))
    return found


def implant_misses(shapes, ring, kind):
    _, implant, other, in_well = KINDS[kind]
    area = kdb.Region(ring)
    misses = []
    uncovered = area - shapes[implant]
    if not uncovered.is_empty():
        dbu = shapes.layout.dbu
        misses.append(f"{uncovered.area() * dbu * dbu:.4g} um2 not under {implant}")
    if not area.interacting(shapes[other]).is_empty():
        misses.append(f"touches {other}")
    if in_well and not (area - shapes["nwell"]).is_empty():
        misses.append("not wholly inside nwell")
    if not in_well and not (area & shapes["nwell"]).is_empty():
        misses.append("overlaps nwell")
    return misses


def within_reach(layout, cell, path):
    """Refuse a cell that reaches past what KLayout's boolean operations take."""
    extent = cell.bbox()
    if not extent.empty() and max(abs(extent.left), abs(extent.bottom), abs(extent.right),
                                  abs(extent.top)) > BOOLEAN_LIMIT:
        raise CheckError(f"{path}: cell {cell.name!r} reaches past "
                         f"{um(BOOLEAN_LIMIT * layout.dbu)} um from the origin, beyond what "
                         f"the check's boolean operations take")


def sides_with_tap(shapes, box, margin):
    """Return the sides of a box with tap outside it that reaches within margin of it."""
    outside = shapes["tap"] - kdb.Region(box)
    extent = shapes.cell.bbox()
    windows = {
        "left": kdb.Box(box.left - margin, box.bottom, box.left, box.top),
        "bottom": kdb.Box(box.left, box.bottom - margin, box.right, box.bottom),
        "right": kdb.Box(box.right, box.bottom, box.right + margin, box.top),
        "top": kdb.Box(box.left, box.top, box.right, box.top + margin),
    }
    return [side for side, window in windows.items()
            if not (window & extent).empty()
            and not (outside & kdb.Region(window & extent)).is_empty()]


def net_of(shapes, ring):
    """Return the shapes on the ring's net by layer name, grown from the ring over CONNECTIONS."""
    reached = {key: kdb.Region() for pair in CONNECTIONS for key in pair}
    reached["tap"] = kdb.Region(ring)
    frontier = {"tap": reached["tap"]}
    while frontier:
        grown = {}
        for first, second in CONNECTIONS:
            for source, target in ((first, second), (second, first)):
                if source not in frontier:
                    continue
                found = shapes[target].interacting(frontier[source]) - reached[target]
                if target in grown:
                    found -= grown[target]
                if not found.is_empty():
                    grown[target] = grown.get(target, kdb.Region()) + found
        for key, found in grown.items():
            reached[key] = reached[key] + found
        frontier = grown
    return reached


def labels_on(shapes, reached):
    names = set()
    for metal in METALS:
        for text in shapes.texts(metal).interacting(reached[metal]).each():
            names.add(text.string)
    return sorted(names)


def dummy_misses(shapes, island, reached):
    """Return what keeps a diff island from being a dummy on the ring's net."""
    area = kdb.Region(island)
    misses = []
    if not (shapes["poly"].overlapping(area) - reached["poly"]).is_empty():
        misses.append("gate off the ring's net")
    if not ((area - shapes["poly"]) - reached["sd"]).is_empty():
        misses.append("source or drain off the ring's net")
    return misses


def device_rows(shapes, diffs, reached, dbu):
    """Group the gated islands into rows and judge the islands at both ends."""
    islands = sorted(diffs.overlapping(shapes["gate"]).each(),
                     key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    groups = []
    for island in islands:
        box = island.bbox()
        if groups and box.bottom < groups[-1][0]:
            groups[-1][0] = max(groups[-1][0], box.top)
            groups[-1][1].append(island)
        else:
            groups.append([box.top, [island]])

    rows = []
    for index, (_, members) in enumerate(groups, 1):
        left = min(members, key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        right = max(members, key=lambda polygon: (polygon.bbox().right, -polygon.bbox().bottom))
        bottom = min(polygon.bbox().bottom for polygon in members)
        top = max(polygon.bbox().top for polygon in members)
        rows.append((Row(index, bottom * dbu, top * dbu, len(members),
                         ", ".join(dummy_misses(shapes, left, reached)),
                         ", ".join(dummy_misses(shapes, right, reached))),
                     left.bbox().left * dbu, right.bbox().right * dbu))
    return rows


def judge(shapes, spec, echo):
    """Judge one region and return its RegionResult."""
    result = RegionResult(spec.cell, spec.name, spec.kind, spec.supply, spec.spacing_um)
    dbu = shapes.layout.dbu

    def add(topic, status, text):
        item = Item(spec.where, topic, status, text)
        result.items.append(item)
        if echo:
            echo(item)

    def not_judged(reason):
        for topic in ("implant", "supply", "clearance"):
            add(topic, "miss", f"{topic} not judged, {reason}")
        if spec.dummies:
            add("dummies", "miss", f"dummies not judged, {reason}")
        else:
            add("dummies", "not asked", "dummies")

    # Find the region's devices
    box = kdb.Region(spec.box)
    diffs = shapes["diff"].overlapping(box)
    gates = shapes["gate"] & diffs
    if diffs.is_empty():
        add("devices", "miss", "no diff in the box")
        add("ring", "miss", "ring not judged, no device")
        not_judged("no device")
        return result
    add("devices", verdict(not gates.is_empty()),
        f"{gates.count()} gates on {diffs.count()} diff islands")

    # Find the ring
    candidates = rings_around(shapes, diffs)
    if not candidates:
        margin = whole_units(SEARCH_MARGIN_UM, dbu, "search margin")
        sides = sides_with_tap(shapes, spec.box, margin)
        if len(sides) == 4:
            result.ring = "not closed"
            add("ring", "miss", f"ring not closed, tap on all four sides within "
                               f"{SEARCH_MARGIN_UM:g} um but none around the devices")
        else:
            result.ring = "no ring"
            add("ring", "miss", f"no ring, tap on {len(sides)} of 4 sides within "
                               f"{SEARCH_MARGIN_UM:g} um")
        not_judged(result.ring)
        return result

    # Prefer a ring of the right implant, then the innermost
    judged = [(bool(implant_misses(shapes, polygon, spec.kind)), area, polygon, hole)
              for polygon, area, hole in candidates]
    _, _, ring, hole = min(judged, key=lambda entry: entry[:2])
    result.ring = "closed"
    add("ring", "pass", f"ring closed around {diffs.count()} diff islands")

    # Judge the implant and well
    name, implant, other, in_well = KINDS[spec.kind]
    misses = implant_misses(shapes, ring, spec.kind)
    placement = "inside nwell" if in_well else "outside nwell"
    if misses:
        add("implant", "miss", f"{name} ring {', '.join(misses)}")
    else:
        add("implant", "pass", f"{name} ring under {implant}, clear of {other}, {placement}")

    # Trace the ring's net to its labels
    reached = net_of(shapes, ring)
    result.labels = labels_on(shapes, reached)
    shorts = [label for label in result.labels if label != spec.supply]
    text = f"supply {spec.supply}, ring labels {', '.join(result.labels) or 'none'}"
    if spec.supply not in result.labels:
        text += f" (not tied to {spec.supply})"
    if shorts:
        text += f" (shorted to {', '.join(shorts)})"
    add("supply", verdict(spec.supply in result.labels and not shorts), text)

    # Measure the clearance to every diff in the ring, not only the listed box's. The squares
    # are compared exactly, so that a clearance equal to the spacing passes.
    enclosed = shapes["diff"].overlapping(kdb.Region(hole))
    result.distance2 = least_distance2(ring, enclosed)
    result.clearance_um = math.sqrt(result.distance2) * dbu
    add("clearance", verdict(result.distance2 >= spec.spacing ** 2),
        f"clearance {um(result.clearance_um)} um to {enclosed.count()} diff islands in the "
        f"ring (designed {spec.spacing_um:g})")

    # Look for dummies at the ends of every row
    if not spec.dummies:
        add("dummies", "not asked", "dummies")
        return result
    rows = device_rows(shapes, diffs, reached, dbu)
    if not rows:
        add("dummies", "miss", "dummies asked but no device row")
    for row, left_x, right_x in rows:
        result.rows.append(row)
        head = (f"row {row.index} (y {um(row.bottom_um)} to {um(row.top_um)} um, "
                f"{row.islands} islands)")
        ends = []
        if row.left:
            ends.append(f"left end at x {um(left_x)} um is no dummy ({row.left})")
        if row.right:
            ends.append(f"right end at x {um(right_x)} um is no dummy ({row.right})")
        add("dummies", verdict(row.passed),
            f"{head} " + ("; ".join(ends) if ends else "ends in dummies"))
    return result


def judge_gates(shapes, cell, specs, echo):
    """Return the item that every gate of the cell lies inside one of its regions."""
    gates = shapes["gate"]
    outside = gates
    for spec in specs:
        outside = outside.not_inside(kdb.Region(spec.box))
    dbu = shapes.layout.dbu
    if outside.is_empty():
        item = Item(cell, "gates", "pass", f"{gates.count()} gates, all inside a listed region")
    else:
        spots = [f"({um(polygon.bbox().center().x * dbu)}, {um(polygon.bbox().center().y * dbu)})"
                 for polygon in list(outside.each())[:3]]
        more = ", ..." if outside.count() > 3 else ""
        item = Item(cell, "gates", "miss", f"{outside.count()} of {gates.count()} gates outside "
                                           f"every listed region, at {', '.join(spots)}{more} um")
    if echo:
        echo(item)
    return item


def check(gds_path, regions_path, echo=None):
    """Check the guard rings and dummies of every listed region and return a Result.

    echo, when given, is called with each Item as soon as it is judged. CheckError is raised
    when the input cannot be read.
    """
    layout = read_layout(str(gds_path))
    specs = read_regions(str(regions_path))

    # Resolve cells and convert to database units before judging anything
    shapes = {}
    for spec in specs:
        if spec.cell not in shapes:
            cell = layout.cell(spec.cell)
            if cell is None:
                raise CheckError(f"{gds_path}: no cell {spec.cell!r}")
            within_reach(layout, cell, gds_path)
            shapes[spec.cell] = Shapes(layout, cell)
        corners = [whole_units(value, layout.dbu, f"{spec.where}: box") for value in spec.box_um]
        # Clip the box to its cell, so that no boolean operation runs past the cell's extent
        spec.box = kdb.Box(*corners) & shapes[spec.cell].cell.bbox()
        spec.spacing = whole_units(spec.spacing_um, layout.dbu, f"{spec.where}: spacing")

    regions = [judge(shapes[spec.cell], spec, echo) for spec in specs]
    cells = [judge_gates(cell_shapes, cell, [spec for spec in specs if spec.cell == cell], echo)
             for cell, cell_shapes in shapes.items()]

    # Pick the least clearance by exact value, the name breaking ties
    result = Result(regions, cells)
    measured = [region for region in regions if region.distance2 is not None]
    if measured:
        least = min(measured, key=lambda region: (region.distance2, region.cell, region.name))
        result.least_region = least.where
        result.least_um = least.clearance_um
    return result


def summary(result):
    if result.least_region is None:
        lines = ["least clearance: none measured"]
    else:
        lines = [f"least clearance: {result.least_region} {um(result.least_um)} um"]
    lines.append(f"guard rings: {len(result.regions)} regions, {len(result.misses)} misses")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(argv) != 2:
        print(USAGE)
        print("guard rings: error: expected a GDS file and a region file")
        return 2
    try:
        result = check(argv[0], argv[1], echo=lambda item: print(item.line(), flush=True))
    except CheckError as error:
        print(f"guard rings: error: {error}")
        return 2
    for line in summary(result):
        print(line)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
