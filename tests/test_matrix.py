"""Size matrix tests."""

import glob
import os
import re

import klayout.db as kdb

from curmulti.primitives import matrix

CONFIG = os.path.join(os.path.dirname(__file__), "..", "signoff", "curmulti.toml")


def test_matrix_listed_in_signoff_config(tmp_path):
    with open(CONFIG) as handle:
        text = handle.read()
    block = re.search(r"^cells = \[(.*?)^\]", text, re.S | re.M)
    assert block, "no cells list in the sign-off configuration"
    listed = re.findall(r'"(\w+)"', block.group(1))
    assert listed == matrix.build(str(tmp_path))


def test_matrix_names_unique(tmp_path):
    names = matrix.build(str(tmp_path))
    assert len(names) == len(set(names))
    print(f"matrix: {len(names)} cells")


def kit_names():
    """Return every cell name of the kit's sky130_fd_pr library: GDS cells and subcircuits."""
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_pr")
    layout = kdb.Layout()
    layout.read(os.path.join(library, "gds", "sky130_fd_pr.gds"))
    names = {cell.name for cell in layout.each_cell()}
    for path in glob.glob(os.path.join(library, "spice", "*.spice")):
        with open(path, errors="replace") as handle:
            names |= set(re.findall(r"^\s*\.subckt\s+(\S+)", handle.read(), re.M | re.I))
    return names


def test_no_cell_named_as_the_kit(tmp_path):
    names = kit_names()
    print(f"kit: {len(names)} cell and subcircuit names")

    # Find the kit's own devices, so that the lookup can miss
    assert {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__cap_mim_m3_1"} <= names
    clashes = sorted(set(matrix.build(str(tmp_path))) & names)
    assert clashes == []
