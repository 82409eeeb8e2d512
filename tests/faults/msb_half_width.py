"""Write the msb_half_width fault patch."""

import argparse
import difflib
import os
import re
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), "..", ".."))
SCHEMATIC = "xschem/mirror_bank.sch"
PATCH = os.path.join(os.path.dirname(__file__), "msb_half_width.patch")

HEADER = """Deliberate test bug: the 32 units of the B2 group (MPX_D_*, MNX_D_*) at half W in the
mirror bank schematic, so that G = 64 becomes about 48 and ratio_64_32 about 1.5.
Written by python3 tests/faults/msb_half_width.py from the committed schematic.
"""


def halve(line):
    match = re.search(r"\{name=M[PN]X_D_\d+ W=([0-9.]+) ", line)
    if not match:
        return line
    return line.replace(f"W={match.group(1)} ", f"W={float(match.group(1)) / 2} ", 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the msb_half_width fault patch from the committed schematic.")
    parser.add_argument("--output", default=PATCH)
    args = parser.parse_args(argv)
    with open(os.path.join(ROOT, SCHEMATIC)) as handle:
        lines = handle.readlines()
    changed = [halve(line) for line in lines]
    count = sum(old != new for old, new in zip(lines, changed))
    if count != 64:
        print(f"msb_half_width: {count} units changed, not 64")
        return 1
    diff = difflib.unified_diff(lines, changed, f"a/{SCHEMATIC}", f"b/{SCHEMATIC}")
    with open(args.output, "w") as handle:
        handle.write(HEADER + "".join(diff))
    print(f"wrote {args.output}: {count} units at half W")
    return 0


if __name__ == "__main__":
    sys.exit(main())
