"""Arrays of equal MOS units."""

import string
from fractions import Fraction

from curmulti import tech
from curmulti.primitives import guard_ring, mos, params
from curmulti.primitives.layout import (CONTACT, IMPLANT, LI_ENCLOSURE, M1_END, M1_SIDE,
                                        M1_SPACE, MCON, Drawing, ceil_div, save, snap_up, subckt,
                                        via_stack, write_regions)
from curmulti.primitives.params import ParameterError

# Contact rows of the ring around every array
RING_ROWS = 2

# Via1 on the columns, nm
VIA = tech.nm("via.1a")
VIA_M1_END = tech.nm("via.5a")
VIA_M2_END = tech.nm("m2.5")

# Met2 tracks above each row, one a net, nm from the diffusion's upper edge
TRACK_WIDTH = 300
TRACK_PITCH = TRACK_WIDTH + tech.nm("m2.2")
TRACK_LOW = mos.DRAIN_BUS_LOW
VIA_IN_TRACK = (TRACK_WIDTH - VIA) // 2

# Via2 and the met3 risers that join the rows, nm
VIA2 = tech.nm("via2.1a")
VIA2_M2_END = tech.nm("via2.5")
VIA2_M3 = tech.nm("m3.4")
RISER_WIDTH = VIA2 + 2 * VIA2_M3
RISER_PITCH = RISER_WIDTH + tech.nm("m3.2")
RISER_LEAST = snap_up(ceil_div(tech.nm2("m3.6"), RISER_WIDTH))
STACK_PAD = VIA2 + 2 * VIA2_M2_END

LETTERS = set(string.ascii_uppercase)


class Plan:
    """Sizes of one unit and of the rows, in nm."""

    def __init__(self, device, w_nm, l_nm, fingers, rows, tracks):
        self.device = device
        self.pmos = device.startswith("pfet")
        self.l_nm = l_nm
        self.fingers = fingers
        self.finger = w_nm // fingers
        self.rows = rows
        self.tracks = tracks
        self.length = mos.copy_length(l_nm, fingers)
        self.unit_pitch = self.length + mos.COPY_SPACE
        self.units = len(rows[0]) + 2
        self.row_end = self.units * self.length + (self.units - 1) * mos.COPY_SPACE

        # Stack the next row's tap stripe clear of the highest via pad
        pad_top = (self.finger + TRACK_LOW + (len(tracks) - 1) * TRACK_PITCH
                   + VIA_IN_TRACK + VIA + VIA_M1_END)
        next_tap = max(self.finger + mos.TOP_TAP_LOW,
                       pad_top + M1_SPACE - mos.TAP_METAL[0])
        self.row_pitch = next_tap - mos.TAP[0]

    def track_low(self, net):
        return self.finger + TRACK_LOW + self.tracks.index(net) * TRACK_PITCH


def parse(pattern):
    """Split a unit pattern such as ABBA/BAAB into rows, the first on top."""
    if not isinstance(pattern, str):
        raise ParameterError(f"pattern: {pattern!r} is not a string")
    rows = pattern.split("/")
    if any(not line or not set(line) <= LETTERS for line in rows):
        raise ParameterError(f"pattern: {pattern!r} is not rows of capital letters joined by /")
    if len({len(line) for line in rows}) != 1:
        raise ParameterError(f"pattern: the rows of {pattern!r} differ in length")
    return rows


def centroid_offsets(rows):
    """Return each group's centroid less the array's, in unit pitches (right, up)."""
    count = len(rows)
    places = {}
    for index, line in enumerate(rows):
        level = count - 1 - index
        for column, letter in enumerate(line):
            places.setdefault(letter, []).append((column, level))
    centre = (Fraction(len(rows[0]) - 1, 2), Fraction(count - 1, 2))
    offsets = {}
    for letter, spots in sorted(places.items()):
        offsets[letter] = tuple(Fraction(sum(spot[axis] for spot in spots), len(spots))
                                - centre[axis] for axis in (0, 1))
    return offsets


def check_centroids(rows):
    """Refuse a pattern whose groups are not common-centroid.

    A group of two or more units must have its centroid exactly on the array's, and the
    pattern must hold at least one such group. A group of one unit can't always be on it,
    because only one unit can sit at the centre, so it may lie up to one unit pitch away in
    each direction.
    """
    counts = {letter: "".join(rows).count(letter) for letter in set("".join(rows))}
    if max(counts.values()) == 1:
        raise ParameterError(f"pattern: {'/'.join(rows)!r} holds no group of two or more "
                             f"units, so no group lies on the array's centroid (common centroid)")
    for letter, (right, up) in centroid_offsets(rows).items():
        units = counts[letter]
        allowed = 0 if units > 1 else 1
        if abs(right) > allowed or abs(up) > allowed:
            raise ParameterError(f"pattern: group {letter} of {units} units has its centroid "
                                 f"{float(right):g} pitches right and {float(up):g} up of the "
                                 f"array's (common centroid)")


def check_unit(device, w, l, fingers):
    """Check a unit's parameters and return them in nm and counts.

    Every row has one tap stripe, below it, so a finger must lie within that stripe's reach.
    """
    w_nm, l_nm, fingers, _ = mos.check(device, w, l, fingers, 1, stripes=1)
    return w_nm, l_nm, fingers


def unit_name(device, prefix, w_nm, l_nm, fingers):
    return (f"{prefix}{device[0]}_w{params.name_part(w_nm)}_l{params.name_part(l_nm)}"
            f"_f{fingers}")


def drains_and_gates(nets):
    """Return the drain nets and the gate nets, each sorted."""
    return (sorted({drain for drain, _ in nets.values()}),
            sorted({gate for _, gate in nets.values()}))


def ports(nets):
    """Return the ports: drains, gates, the source and the body."""
    drains, gates = drains_and_gates(nets)
    return drains + gates + ["S", "B"]


def netlist(device, name, w_nm, l_nm, fingers, rows, nets, generator):
    """Write the reference netlist, one instance a unit, dummies tied to the body."""
    model = tech.DEVICES[device]
    size = f"w={params.um(w_nm)} l={params.um(l_nm)} nf={fingers} m=1"
    lines = []
    active = dummy = 0
    for line in rows:
        lines.append(f"XD{dummy} B B B B {model} {size}")
        dummy += 1
        for letter in line:
            drain, gate = nets[letter]
            lines.append(f"XM{active} {drain} {gate} S B {model} {size}")
            active += 1
        lines.append(f"XD{dummy} B B B B {model} {size}")
        dummy += 1
    return subckt(name, generator, ports(nets), lines)


def via_pad(drawing, centre, track):
    """Drop a via1 from a column's met1 to a met2 track; return the via's left edge."""
    via_stack(drawing, centre, track + VIA_IN_TRACK + VIA // 2, "met1", "met2", pads=("met1",),
              vertical=True)
    return centre - VIA // 2


def draw_unit(drawing, plan, x0, y0, nets):
    """Draw one unit at x0, y0; nets is (drain, gate), or None for a dummy.

    Return the left edges of its vias, the centres of its source columns and the span of
    its gate contacts.
    """
    finger = plan.finger
    columns = mos.column_centres(x0, plan.l_nm, plan.fingers)
    strip_side = CONTACT // 2 + M1_SIDE

    # Draw the diffusion, gates and the unit's own gate bar
    drawing.box("diff", x0, y0, x0 + plan.length, y0 + finger)
    bar_contacts, gate_low = mos.gate_bar(drawing, mos.gate_lefts(x0, plan.l_nm, plan.fingers),
                                          plan.l_nm, y0, finger, x0, x0 + plan.length)
    gate_high = gate_low + CONTACT
    bar_span = (bar_contacts[0], bar_contacts[-1] + CONTACT)
    first_column = columns[0] - CONTACT // 2
    drawing.box("li1", min(first_column, bar_contacts[0] - LI_ENCLOSURE), gate_low,
                bar_contacts[-1] + CONTACT + LI_ENCLOSURE, gate_high)

    # Bring the gate up to met1 above the first column, a source column
    drawing.box("mcon", first_column, gate_low, first_column + MCON, gate_high)

    # Contact the sources and drains
    strip_low, strip_high = mos.contact_columns(drawing, columns, y0, finger)

    # Tie a dummy's columns down to the tap stripe and its gate to the first column
    if nets is None:
        tap_metal = y0 + mos.TAP[0] + mos.TAP_METAL[0]
        for index, centre in enumerate(columns):
            top = gate_high + M1_END if index == 0 else strip_high
            drawing.box("met1", centre - strip_side, tap_metal, centre + strip_side, top)
        return [], [], bar_span

    # Take the sources down to the bus, the drains and the gate up to their tracks
    drain, gate = nets
    vias, sources = [], []
    for index, centre in enumerate(columns):
        if index % 2 == 0:
            drawing.box("met1", centre - strip_side, y0 + mos.SOURCE_BUS[0],
                        centre + strip_side, strip_high)
            sources.append(centre)
        else:
            track = y0 + plan.track_low(drain)
            drawing.box("met1", centre - strip_side, strip_low, centre + strip_side,
                        track + VIA_IN_TRACK + VIA)
            vias.append(via_pad(drawing, centre, track))
    track = y0 + plan.track_low(gate)
    drawing.box("met1", columns[0] - strip_side, gate_low - M1_END,
                columns[0] + strip_side, track + VIA_IN_TRACK + VIA)
    vias.append(via_pad(drawing, columns[0], track))
    return vias, sources, bar_span


def draw_core(name, plan, nets, sizes):
    """Draw the rows, their buses and risers; return the Drawing and the tap stripes' met1."""
    drawing = Drawing(name, sizes)
    channel_implant, tap_implant = ("psdm", "nsdm") if plan.pmos else ("nsdm", "psdm")
    count = len(plan.rows)
    bus_y = (mos.SOURCE_BUS[0] + mos.SOURCE_BUS[1]) // 2
    taps, via_lefts, stacks = [], [], []

    # Draw each row, a dummy at both ends
    for index, line in enumerate(plan.rows):
        y0 = (count - 1 - index) * plan.row_pitch
        row_nets = [None] + [nets[letter] for letter in line] + [None]
        sources, spans = [], []
        for place, unit in enumerate(row_nets):
            vias, centres, span = draw_unit(drawing, plan, place * plan.unit_pitch, y0, unit)
            via_lefts += vias
            sources += centres
            spans.append(span)

        # Cover every gate contact of the row with one npc strip
        gate_low = y0 + plan.finger + mos.GATE_CONTACT_LOW
        drawing.box("npc", spans[0][0] - mos.NPC_ENCLOSURE, gate_low - mos.NPC_ENCLOSURE,
                    spans[-1][1] + mos.NPC_ENCLOSURE, gate_low + CONTACT + mos.NPC_ENCLOSURE)

        # Join the sources in a bus that reaches left almost to the dummy
        dummy_strip = mos.column_centres(0, plan.l_nm, plan.fingers)[-1] + CONTACT // 2 + M1_SIDE
        bus_left = dummy_strip + M1_SPACE
        bus_right = max(sources) + CONTACT // 2 + M1_SIDE
        drawing.box("met1", bus_left, y0 + mos.SOURCE_BUS[0], bus_right, y0 + mos.SOURCE_BUS[1])

        # Stack via1 and a met2 pad on the bus's left end, for the riser's via2
        stack = bus_left + VIA_M1_END + VIA // 2
        drawing.box("via", stack - VIA // 2, y0 + bus_y - VIA // 2,
                    stack + VIA // 2, y0 + bus_y + VIA // 2)
        drawing.box("met2", stack - STACK_PAD // 2, y0 + mos.SOURCE_BUS[0],
                    stack + STACK_PAD // 2, y0 + mos.SOURCE_BUS[1])
        stacks.append((stack, y0 + bus_y))

        # Cover the channels, and tie the body under the row
        drawing.box(channel_implant, -IMPLANT, y0 - IMPLANT,
                    plan.row_end + IMPLANT, y0 + plan.finger + IMPLANT)
        taps.append(mos.tap_stripe(drawing, 0, plan.row_end, y0 + mos.TAP[0], tap_implant))

    # Run each net's track along every row to its riser
    first_riser = plan.row_end + tech.nm("m3.2")
    track_left = min(via_lefts) - VIA_M2_END
    track_right = first_riser + (len(plan.tracks) - 1) * RISER_PITCH + RISER_WIDTH // 2 \
        + VIA2 // 2 + VIA2_M2_END
    risers = {}
    for number, net in enumerate(plan.tracks):
        centre = first_riser + number * RISER_PITCH + RISER_WIDTH // 2
        spots = []
        for index in range(count):
            low = (count - 1 - index) * plan.row_pitch + plan.track_low(net)
            drawing.box("met2", track_left, low, track_right, low + TRACK_WIDTH)
            spots.append((centre, low + TRACK_WIDTH // 2))
        risers[net] = riser(drawing, spots)
    risers["S"] = riser(drawing, stacks)

    for net, rect in risers.items():
        drawing.port(net, rect, "met3")
    return drawing, taps


def riser(drawing, spots):
    """Draw a via2 at each spot and a met3 riser through them all; return the riser."""
    for x, y in spots:
        drawing.box("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
    x = spots[0][0]
    low = min(y for _, y in spots) - VIA2 // 2 - VIA2_M3
    high = max(max(y for _, y in spots) + VIA2 // 2 + VIA2_M3, low + RISER_LEAST)
    return drawing.box("met3", x - RISER_WIDTH // 2, low, x + RISER_WIDTH // 2, high)


def draw(name, plan, nets, sizes):
    """Draw the array inside its guard ring and return the Drawing and the guarded box."""
    core, taps = draw_core(name, plan, nets, sizes)
    width, length = guard_ring.opening(core.cell.bbox())
    kind = "n" if plan.pmos else "p"
    drawing, (dx, dy), guarded = guard_ring.enclose(kind, name, core, width, length, RING_ROWS,
                                                    port="B", keep=ports(nets), sizes=sizes)

    # Join each row's tap stripe to the ring in met1
    band = guard_ring.band(RING_ROWS)
    for x0, y0, x1, y1 in taps:
        drawing.box("met1", -band, y0 + dy, x0 + dx, y1 + dy)
        drawing.box("met1", x1 + dx, y0 + dy, width + band, y1 + dy)
    return drawing, guarded


def write_array(device, name, w_nm, l_nm, fingers, rows, nets, generator, sizes, outdir):
    """Draw and write one array cell, its netlist and its guarded region.

    sizes names the parameters that set the cell's size.
    """
    drains, gates = drains_and_gates(nets)
    plan = Plan(device, w_nm, l_nm, fingers, rows, gates + drains)
    drawing, guarded = draw(name, plan, nets, sizes)
    text = netlist(device, name, w_nm, l_nm, fingers, rows, nets, generator)
    save(drawing, text, outdir)
    write_regions(outdir, name, generator, [dict(
        name="array", box=guarded, kind="n" if plan.pmos else "p", supply="B",
        spacing=guard_ring.DIFF_CLEARANCE, dummies=True)])
    return name
