"""Interdigitated mirror array."""

from curmulti.primitives import unit_array
from curmulti.primitives.params import ParameterError

SIZES = "w, l, fingers, pattern"


def check(device, w, l, fingers, pattern):
    """Check the parameters and return them in nm, counts and pattern rows."""
    w_nm, l_nm, fingers = unit_array.check_unit(device, w, l, fingers)
    rows = unit_array.parse(pattern)
    if len(set("".join(rows))) < 2:
        raise ParameterError(f"pattern: {pattern!r} holds one group, and a mirror needs two")
    unit_array.check_centroids(rows)
    return w_nm, l_nm, fingers, rows


def nets(rows):
    """Give each group a drain of its own, D and the letter, on the shared gate G."""
    return {letter: (f"D{letter}", "G") for letter in sorted(set("".join(rows)))}


def cell_name(device, w_nm, l_nm, fingers, rows):
    return f"{unit_array.unit_name(device, 'mir', w_nm, l_nm, fingers)}_{'_'.join(rows)}"


def write(device, w=None, l=None, fingers=None, pattern=None, outdir="build"):
    """Write CELL.gds, CELL.spice and the cell's guarded region under outdir; return the name.

    pattern gives each unit's group by a capital letter, rows joined by / with the first on
    top, such as ABBA/BAAB. Nothing is written when a parameter breaks a rule.
    """
    w_nm, l_nm, fingers, rows = check(device, w, l, fingers, pattern)
    name = cell_name(device, w_nm, l_nm, fingers, rows)
    return unit_array.write_array(device, name, w_nm, l_nm, fingers, rows, nets(rows),
                                  "curmulti.primitives.mirror_array", SIZES, outdir)
