"""Size matrix of the primitives."""

from curmulti.primitives import nfet, pfet

# Module, W (um), L (um), fingers, multiplier
MOS = [
    (nfet, 0.42, 0.15, 1, 1),
    (nfet, 4, 2, 1, 1),
    (nfet, 4, 0.5, 2, 2),
    (nfet, 3, 0.15, 3, 2),
    (nfet, 28.61, 0.15, 2, 1),
    (nfet, 28.175, 0.15, 1, 1),
    (nfet, 56.35, 0.5, 2, 2),
    (pfet, 0.42, 0.15, 1, 1),
    (pfet, 4, 2, 1, 1),
    (pfet, 4, 0.5, 2, 2),
    (pfet, 3, 0.15, 3, 2),
    (pfet, 28.61, 0.15, 2, 1),
    (pfet, 28.175, 0.15, 1, 1),
    (pfet, 56.35, 0.5, 2, 2),
]


def build(outdir="build"):
    """Write every matrix cell and return the names in order."""
    names = []
    for module, w, l, fingers, multiplier in MOS:
        names.append(module.write(w, l, fingers, multiplier, outdir))
    return names
