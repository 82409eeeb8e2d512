"""Build every layout and netlist."""

import os
import shutil
import sys

from curmulti.blocks import netlist
from curmulti.primitives import matrix

# Folders that the generators write, emptied first so that no stale file outlives its generator
OUTPUTS = ("gds", "netlist", "regions", "bench")


def build(outdir):
    """Write every matrix cell under outdir from empty output folders; return the names."""
    for folder in OUTPUTS:
        path = os.path.join(outdir, folder)
        if os.path.lexists(path):
            shutil.rmtree(path)
    return matrix.build(outdir)


def main(argv):
    outdir = argv[1] if len(argv) > 1 else "build"
    for name in build(outdir):
        print(f"wrote {outdir}/gds/{name}.gds and {outdir}/netlist/{name}.spice")
    return netlist.main([argv[0], outdir])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
