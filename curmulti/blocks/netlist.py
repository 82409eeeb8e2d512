"""Netlist the schematics with xschem."""

import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), "..", ".."))
XSCHEM = os.path.join(ROOT, "xschem")
RCFILE = os.path.join(XSCHEM, "xschemrc")

# Blocks in the order that the top needs them, and the benches
BLOCKS = ("cap_array", "gm_cell", "mirror_bank", "bias", "curmulti")
BENCHES = ("dc", "ac")


class NetlistError(Exception):
    pass


def xschem(schematic, outdir, subcircuit):
    """Netlist one schematic into outdir; return the netlist's path."""
    if shutil.which("xschem") is None:
        raise NetlistError("xschem not found")
    name = os.path.splitext(os.path.basename(schematic))[0]
    settings = "set lvs_netlist 1; set top_is_subckt 1" if subcircuit else ""
    os.makedirs(outdir, exist_ok=True)

    # Give xschem a home of its own, because it writes its settings there
    with tempfile.TemporaryDirectory() as home:
        result = subprocess.run(
            ["xschem", "-n", "-s", "-q", "-x", "--rcfile", RCFILE, "--tcl", settings,
             "-o", os.path.abspath(outdir), os.path.abspath(schematic)],
            capture_output=True, text=True, env={**os.environ, "HOME": home}, timeout=300)
    path = os.path.join(outdir, f"{name}.spice")
    if result.returncode != 0 or not os.path.isfile(path):
        raise NetlistError(f"{schematic}: xschem failed\n{result.stdout}{result.stderr}")
    return path


def blocks(outdir):
    """Netlist every block into outdir/netlist; return the cell names."""
    for name in BLOCKS:
        xschem(os.path.join(XSCHEM, f"{name}.sch"), os.path.join(outdir, "netlist"), True)
    return list(BLOCKS)


def benches(outdir):
    """Netlist every bench into outdir/bench; return the bench names."""
    for name in BENCHES:
        xschem(os.path.join(XSCHEM, "tb", f"{name}.sch"), os.path.join(outdir, "bench"), False)
    return list(BENCHES)


def main(argv):
    outdir = argv[1] if len(argv) > 1 else "build"
    for name in blocks(outdir):
        print(f"wrote {outdir}/netlist/{name}.spice from xschem/{name}.sch")
    for name in benches(outdir):
        print(f"wrote {outdir}/bench/{name}.spice from xschem/tb/{name}.sch")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except NetlistError as error:
        print(f"netlist: {error}")
        sys.exit(1)
