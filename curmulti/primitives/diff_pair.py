"""Common-centroid differential pair."""

from curmulti.primitives import params, unit_array
from curmulti.primitives.params import ParameterError

SIZES = "w, l, fingers, multiplier"

NETS = {"A": ("DA", "GA"), "B": ("DB", "GB")}
FORMS = ("row", "cross")


def pattern(multiplier, form):
    """Return the rows for multiplier units of each device: ABBA in a row, or AB over BA."""
    half = multiplier // 2
    if form == "row":
        return ["ABBA" * half]
    return ["AB" * half, "BA" * half]


def check(device, w, l, fingers, multiplier, form):
    """Check the parameters and return them in nm, counts and the form."""
    w_nm, l_nm, fingers = unit_array.check_unit(device, w, l, fingers)
    multiplier = params.count("multiplier", multiplier)
    if form not in FORMS:
        raise ParameterError(f"form: {form!r} is not row or cross")
    if multiplier % 2:
        raise ParameterError(f"multiplier: {multiplier} is odd, and neither form puts an odd "
                             f"count of units on a common centroid")
    unit_array.check_centroids(pattern(multiplier, form))
    return w_nm, l_nm, fingers, multiplier


def cell_name(device, w_nm, l_nm, fingers, multiplier, form):
    return f"{unit_array.unit_name(device, 'dp', w_nm, l_nm, fingers)}_m{multiplier}_{form}"


def write(device, w=None, l=None, fingers=None, multiplier=None, form=None, outdir="build"):
    """Write CELL.gds, CELL.spice and the cell's guarded region under outdir; return the name.

    Each device is multiplier units of w, l and fingers. Nothing is written when a parameter
    breaks a rule.
    """
    w_nm, l_nm, fingers, multiplier = check(device, w, l, fingers, multiplier, form)
    name = cell_name(device, w_nm, l_nm, fingers, multiplier, form)
    return unit_array.write_array(device, name, w_nm, l_nm, fingers, pattern(multiplier, form),
                                  NETS, "curmulti.primitives.diff_pair", SIZES, outdir)
