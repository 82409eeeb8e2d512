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
BENCHES = ("dc", "ac", "xdrive", "loop", "gm", "startup", "sine", "sine_long")


class NetlistError(Exception):
    pass


def xschem(schematic, outdir, subcircuit):
    """Netlist one schematic into outdir; return the netlist's path."""
    if shutil.which("xschem") is None:
        raise NetlistError("xschem not found")
    name = os.path.splitext(os.path.basename(schematic))[0]

    # Keep xschem's normal form, because its LVS form drops ad, as, pd and ps from every MOS line
    settings = "set top_is_subckt 1" if subcircuit else ""
    os.makedirs(outdir, exist_ok=True)

    # Remove the last netlist, so that a run that writes none cannot pass on it
    path = os.path.join(outdir, f"{name}.spice")
    if os.path.exists(path):
        os.remove(path)

    # Give xschem a home of its own, because it writes its settings there
    with tempfile.TemporaryDirectory() as home:
        result = subprocess.run(
            ["xschem", "-n", "-s", "-q", "-x", "--rcfile", RCFILE, "--tcl", settings,
             "-o", os.path.abspath(outdir), os.path.abspath(schematic)],
            capture_output=True, text=True, env={**os.environ, "HOME": home})
    if not os.path.isfile(path):
        raise NetlistError(f"{schematic}: xschem wrote no netlist\n{result.stdout}{result.stderr}")

    # Remove a broken netlist, so that no later step simulates it
    with open(path) as handle:
        found = problems(handle.read())
    if result.returncode != 0:
        found.insert(0, f"xschem exit code {result.returncode}")
    if found:
        os.remove(path)
        raise NetlistError(f"{schematic}: " + ", ".join(found) + f"\n{result.stdout}{result.stderr}")
    return path


def problems(text):
    """What xschem wrote in place of a missing symbol or schematic, and any unclosed subcircuit."""
    found = [" ".join(line.strip("* ").split()) for line in text.splitlines() if "IS MISSING" in line]
    current, elements = None, 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                found.append(f"subcircuit {current} is not closed")
            current, elements = words[1] if len(words) > 1 else "without a name", 0
        elif keyword == ".ends":
            if current is None:
                found.append(".ends without a subcircuit")
            elif elements == 0:
                found.append(f"subcircuit {current} is empty, as xschem writes a symbol without a schematic")
            current = None
        elif current is not None and not keyword.startswith("."):
            elements += 1
    if current is not None:
        found.append(f"subcircuit {current} is not closed")
    return found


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
