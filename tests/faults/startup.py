"""Write the start-up fault patches."""

import argparse
import difflib
import os
import re
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)

from curmulti.blocks import sheets  # noqa: E402

SCHEMATIC = "xschem/bias.sch"
FOLDER = os.path.dirname(__file__)

# Each fault moves the start-up device's gate from SU to a rail, and the row that must catch it
FAULTS = {
    "startup_disabled": ("VSS", "off", "startup, since the reference then leaves its zero-current state only "
                                       "through leakage, which after a fast ramp at 27 C and below takes longer "
                                       "than the 1 ms that the bench allows"),
    "startup_stuck_on": ("VDDS", "on", "startup_release, since MST then keeps feeding N1 from the start-up "
                                      "supply pin"),
}

HEADER = """Deliberate test bug: the gate of the start-up device MST in the bias cell tied {state}, to {net}
instead of SU, in the schematic.
Aimed at {row}.
Written by python3 tests/faults/startup.py from the committed schematic.
"""


def gate_label():
    """The place of the label on MST's gate, from the sheet's table of the bias cell."""
    for name, (x, y), nets, *_ in sheets.CELLS["bias"]["devices"]:
        if name == "MST":
            if nets[1] != "SU":
                raise ValueError(f"MST's gate is on {nets[1]}, not SU")
            dx, dy = sheets.OFFSETS["nfet_01v8"]["G"]
            return x + dx, y + dy
    raise ValueError("no MST in the bias cell")


def patch(lines, net):
    """The patch text that moves the gate label to net, and the number of lines changed."""
    x, y = gate_label()
    label = re.compile(rf"^(C \{{devices/lab_pin.sym\}} {x} {y} .*lab=)SU\}}$")
    changed = [label.sub(rf"\g<1>{net}}}", line.rstrip("\n")) + "\n" for line in lines]
    count = sum(old != new for old, new in zip(lines, changed))
    return count, "".join(difflib.unified_diff(lines, changed, f"a/{SCHEMATIC}", f"b/{SCHEMATIC}"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the start-up fault patches from the committed schematic.")
    parser.add_argument("--folder", default=FOLDER)
    args = parser.parse_args(argv)
    with open(os.path.join(ROOT, SCHEMATIC)) as handle:
        lines = handle.readlines()
    for name, (net, state, row) in FAULTS.items():
        count, diff = patch(lines, net)

        # Expect exactly the one gate label
        if count != 1:
            print(f"{name}: {count} labels changed, not 1")
            return 1
        path = os.path.join(args.folder, f"{name}.patch")
        with open(path, "w") as handle:
            handle.write(HEADER.format(state=state, net=net, row=row) + diff)
        print(f"wrote {path}: MST's gate moved to {net}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
