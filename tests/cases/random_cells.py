"""Random cells of every generator."""

import math
import os
import random
import string
import sys
import time
import traceback

from curmulti import tech
from curmulti.primitives import (diff_pair, guard_ring, mim_cap, mirror_array, mos, nfet, pfet,
                                 res_high_po)
from curmulti.primitives.params import ParameterError

USAGE = "usage: python3 -m tests.cases.random_cells SEED COUNT OUTDIR"

# Size caps that keep signoff pex quick, um and counts. MOS L stays at 20 um, because the kit's
# models have no bin past 20.2 um.
MOS_L_MOST = 20
FINGERS_MOST = 6
MULTIPLIER_MOST = 4
MIM_SIDE_MOST = 20
MIM_UNITS_MOST = 6
RES_L_MOST = 20
SEGMENTS_MOST = 4
COPIES_MOST = 3
RING_MOST = 20
RING_ROWS_MOST = 3
ARRAY_ROWS_MOST = 3
ARRAY_COLUMNS_MOST = 7
GROUPS_MOST = 4

# Share of draws that take a range's least or greatest value
EDGE = 0.15

# Give up on a generator that refuses this many draws in a row
TRIES = 50

DEVICES = ("nfet_01v8", "pfet_01v8")


def length(rng, least_nm, most_nm):
    """Draw a length in um on the grid, log-uniform between the limits or at one of them."""
    grid = tech.GRID_NM
    low, high = -(-least_nm // grid), most_nm // grid
    roll = rng.random()
    if roll < EDGE:
        steps = low
    elif roll < 2 * EDGE:
        steps = high
    else:
        steps = round(math.exp(rng.uniform(math.log(low), math.log(high))))
        steps = min(max(steps, low), high)
    return steps * grid / 1000


def unit_width(rng, fingers, widest_nm):
    """Draw a finger width up to widest_nm and return the total width over the fingers."""
    finger = length(rng, tech.nm("difftap.2"), widest_nm)
    return round(finger * 1000) * fingers / 1000


def mos_length(rng):
    return length(rng, tech.nm("poly.1a"), MOS_L_MOST * 1000)


def centroid_pattern(rng, rows, columns):
    """Fill half the grid at random and point-reflect it, so every group sits on the centre."""
    orbits = []
    for row in range(rows):
        for column in range(columns):
            mirror = (rows - 1 - row, columns - 1 - column)
            if (row, column) <= mirror:
                orbits.append(sorted({(row, column), mirror}))
    rng.shuffle(orbits)

    # Give every group one orbit at least, and the rest at random
    groups = rng.randint(2, min(GROUPS_MOST, len(orbits)))
    letters = rng.sample(string.ascii_uppercase, groups)
    owners = letters + [rng.choice(letters) for _ in orbits[groups:]]

    # Split one pair next to the centre into two lone units now and then, as the design's R and
    # N are, while a pair of one group stays elsewhere
    near = [index for index, orbit in enumerate(orbits) if len(orbit) == 2
            and all(abs(2 * row - rows + 1) <= 2 and abs(2 * column - columns + 1) <= 2
                    for row, column in orbit)]
    grid = [[None] * columns for _ in range(rows)]
    if near and rng.random() < 0.25:
        split = rng.choice(near)
        if any(len(orbit) == 2 for index, orbit in enumerate(orbits) if index != split):
            spare = [letter for letter in string.ascii_uppercase if letter not in letters]
            for (row, column), letter in zip(orbits[split], rng.sample(spare, 2)):
                grid[row][column] = letter
            orbits.pop(split)
            owners.pop(split)

    # Fill the rest of the grid
    for orbit, letter in zip(orbits, owners):
        for row, column in orbit:
            grid[row][column] = letter
    return "/".join("".join(line) for line in grid)


def array_shape(rng):
    rows = rng.randint(1, ARRAY_ROWS_MOST)
    columns = rng.randint(3 if rows == 1 else 2, ARRAY_COLUMNS_MOST)
    return rows, columns


def draw_mos(rng, module):
    device = module.DEVICE
    fingers = rng.randint(1, FINGERS_MOST)
    values = dict(w=unit_width(rng, fingers, mos.finger_limits(device)[1]), l=mos_length(rng),
                  fingers=fingers, multiplier=rng.randint(1, MULTIPLIER_MOST))
    return f"{module.__name__.rsplit('.', 1)[1]}.write", module.write, values


def draw_mim(rng):
    least, most = tech.nm("capm.1"), MIM_SIDE_MOST * 1000
    values = dict(w=length(rng, least, most), l=length(rng, least, most),
                  multiplier=rng.randint(1, MIM_UNITS_MOST))
    return "mim_cap.write", mim_cap.write, values


def draw_res(rng):
    values = dict(w=rng.choice(tech.RESISTOR_WIDTHS),
                  l=length(rng, res_high_po.L_MIN, RES_L_MOST * 1000),
                  segments=rng.randint(1, SEGMENTS_MOST),
                  multiplier=rng.randint(1, COPIES_MOST))
    return "res_high_po.write", res_high_po.write, values


def draw_ring(rng, kind):
    least_width, least_length = guard_ring.least_opening(kind)
    values = dict(kind=kind, width=length(rng, least_width, RING_MOST * 1000),
                  length=length(rng, least_length, RING_MOST * 1000),
                  rows=rng.randint(1, RING_ROWS_MOST))
    return "guard_ring.write_around", guard_ring.write_around, values


def draw_mirror(rng, device):
    fingers = rng.randint(1, FINGERS_MOST)
    values = dict(device=device, w=unit_width(rng, fingers, mos.finger_limits(device)[0]),
                  l=mos_length(rng), fingers=fingers,
                  pattern=centroid_pattern(rng, *array_shape(rng)))
    return "mirror_array.write", mirror_array.write, values


def draw_pair(rng, form):
    device = rng.choice(DEVICES)
    fingers = rng.randint(1, FINGERS_MOST)

    # Keep a row of ABBA within about seven columns, and a cross within six
    multipliers = (2, 4) if form == "row" else (2, 4, 6)
    values = dict(device=device, w=unit_width(rng, fingers, mos.finger_limits(device)[0]),
                  l=mos_length(rng), fingers=fingers, multiplier=rng.choice(multipliers),
                  form=form)
    return "diff_pair.write", diff_pair.write, values


DRAWS = {
    "nfet": lambda rng: draw_mos(rng, nfet),
    "pfet": lambda rng: draw_mos(rng, pfet),
    "mim_cap": draw_mim,
    "res_high_po": draw_res,
    "ring_p": lambda rng: draw_ring(rng, "p"),
    "ring_n": lambda rng: draw_ring(rng, "n"),
    "mirror_n": lambda rng: draw_mirror(rng, "nfet_01v8"),
    "mirror_p": lambda rng: draw_mirror(rng, "pfet_01v8"),
    "pair_row": lambda rng: draw_pair(rng, "row"),
    "pair_cross": lambda rng: draw_pair(rng, "cross"),
}
KINDS = tuple(DRAWS)


def call_text(label, values):
    return f"{label}({', '.join(f'{key}={value!r}' for key, value in values.items())})"


def schedule(rng, count):
    """Return count generator kinds, every kind once in each shuffled round."""
    kinds = []
    while len(kinds) < count:
        turn = list(KINDS)
        rng.shuffle(turn)
        kinds += turn
    return kinds[:count]


def write_config(outdir, seed, count, names):
    lines = [f"# Random cells, seed {seed}, count {count}, from tests/cases/random_cells.py",
             "# Run from this folder: signoff run probe.toml --only drc,lvs,pex",
             "",
             'kind = "analog"',
             'kit = "sky130"',
             "",
             "[library]",
             'layout = "gds/{cell}.gds"',
             'schematic = "netlist/{cell}.spice"',
             "cells = ["]
    lines += [f'    "{name}",' for name in names]
    lines.append("]")
    path = os.path.join(outdir, "probe.toml")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def main(argv):
    if len(argv) != 3:
        print(USAGE)
        return 2
    try:
        seed, count = int(argv[0]), int(argv[1])
    except ValueError:
        print(USAGE)
        return 2
    outdir = argv[2]

    # Refuse a folder with cells of an earlier run, which the checks would pick up
    for folder in ("gds", "netlist", "regions"):
        path = os.path.join(outdir, folder)
        if os.path.isdir(path) and os.listdir(path):
            print(f"random_cells: {path} is not empty; give a new OUTDIR")
            return 2
    os.makedirs(outdir, exist_ok=True)

    rng = random.Random(seed)
    kinds = schedule(rng, count)
    names, refusals, repeats, crashes = [], 0, 0, []
    start = time.monotonic()
    print(f"random_cells: seed {seed}, {count} cells into {outdir}", flush=True)

    for number, kind in enumerate(kinds, 1):
        for _ in range(TRIES):
            label, write, values = DRAWS[kind](rng)
            call = call_text(label, values)
            try:
                name = write(outdir=outdir, **values)
            except ParameterError as error:
                refusals += 1
                print(f"  refused {call}: {error}; drawing again", flush=True)
                continue
            except Exception:
                crashes.append(call)
                print(f"[{number}/{count}] {kind}: {call} crashed", flush=True)
                traceback.print_exc()
                break

            # Draw again on a repeat, which would list the same cell twice
            if name in names:
                repeats += 1
                print(f"  repeat {name}; drawing again", flush=True)
                continue
            names.append(name)
            print(f"[{number}/{count}] {kind}: {name}  {call}", flush=True)
            break
        else:
            print(f"random_cells: {kind} refused {TRIES} draws in a row; stopping")
            return 1

    # Write the sign-off configuration of the drawn cells
    config = write_config(outdir, seed, count, names)
    elapsed = time.monotonic() - start
    print(f"random_cells: drew {len(names)} cells, {refusals} refused, {repeats} repeats, "
          f"{len(crashes)} crashed, in {elapsed:.1f} s")
    for call in crashes:
        print(f"  crashed: {call}")
    print(f"random_cells: wrote {config}")
    print(f"  sign-off:     cd {outdir} && signoff run probe.toml --only drc,lvs,pex")
    print(f"  layout check: python3 -m curmulti.checks.built_cells {outdir}")
    return 1 if crashes else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
