"""Build every layout and netlist."""

import sys

from curmulti.primitives import matrix


def main(argv):
    outdir = argv[1] if len(argv) > 1 else "build"
    for name in matrix.build(outdir):
        print(f"wrote {outdir}/gds/{name}.gds and {outdir}/netlist/{name}.spice")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
