"""pfet_01v8 primitive."""

from curmulti.primitives import mos

DEVICE = "pfet_01v8"


def write(w=None, l=None, fingers=None, multiplier=None, outdir="build"):
    """Write one pfet_01v8 cell and return its name."""
    return mos.write(DEVICE, w, l, fingers, multiplier, outdir)
