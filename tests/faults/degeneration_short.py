"""Write the degeneration_short fault patches."""

import argparse
import difflib
import os
import re
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), "..", ".."))
SCHEMATIC = "xschem/gm_cell.sch"
FOLDER = os.path.dirname(__file__)

# One patch for each row that the short is aimed at
FAULTS = {
    "degeneration_short": "gm_thd, since the followers alone take far less than the 0.1 V peak input",
    "degeneration_short_xdrive": "xdrive_g64, since Gm rises several times without R",
}

HEADER = """Deliberate test bug: the gm_cell degeneration resistor RDEG shorted in the schematic, by joining
the follower source SB to SA, so that both followers share one source and R carries no current.
Aimed at {row}.
Written by python3 tests/faults/degeneration_short.py from the committed schematic.
"""


def short(line):
    """The line with the net SB renamed SA, on a label only."""
    if not line.startswith("C {devices/lab_pin.sym}"):
        return line
    return re.sub(r"(lab=(?:[^}]*,)?)SB\}", r"\1SA}", line)


def patch(lines):
    """The patch text for the committed schematic's lines."""
    changed = [short(line) for line in lines]
    count = sum(old != new for old, new in zip(lines, changed))
    diff = difflib.unified_diff(lines, changed, f"a/{SCHEMATIC}", f"b/{SCHEMATIC}")
    return count, "".join(diff)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the degeneration_short fault patches from the committed schematic.")
    parser.add_argument("--folder", default=FOLDER)
    args = parser.parse_args(argv)
    with open(os.path.join(ROOT, SCHEMATIC)) as handle:
        lines = handle.readlines()
    count, diff = patch(lines)

    # Expect the resistor's end and the two SB labels of side B
    if count != 3:
        print(f"degeneration_short: {count} labels changed, not 3")
        return 1
    for name, row in FAULTS.items():
        path = os.path.join(args.folder, f"{name}.patch")
        with open(path, "w") as handle:
            handle.write(HEADER.format(row=row) + diff)
        print(f"wrote {path}: {count} labels of SB moved to SA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
