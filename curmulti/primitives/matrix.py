"""Size matrix of the primitives."""

from curmulti.primitives import (diff_pair, guard_ring, mim_cap, mirror_array, nfet, pfet,
                                 res_high_po)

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

# Unit W (um), unit L (um), multiplier
MIM = [
    (1, 1, 1),
    (1, 20, 2),
    (8, 8, 4),
    (16, 16, 1),
]

# W (um), L of one body (um), segments, multiplier
RES = [
    (0.35, 0.51, 1, 1),
    (0.69, 5, 2, 1),
    (1.41, 10, 3, 2),
    (2.85, 4, 4, 2),
    (5.73, 2, 1, 3),
    (0.35, 20, 2, 3),
]

# Kind, inner width (um), inner length (um), contact rows; each ring holds the smallest MOS
RINGS = [
    ("p", 2.505, 3.33, 1),
    ("p", 5, 4, 2),
    ("p", 20, 15, 3),
    ("n", 2.615, 3.385, 1),
    ("n", 5, 4, 2),
    ("n", 20, 15, 3),
]

# The design's mirror arrays: the reference unit R and the unit copy N beside the centre,
# and the groups of 7, 8, 16 and 32 copies (A, B, C, D) on the centre, in units of
# W = 4 um and L = 2 um
DESIGN_PATTERN = ("ADBDCDCADBDCD/CDDCDBDDCDBDC/DADCDRANDCDAD/"
                  "CDBDCDDBDCDDC/DCDBDACDCDBDA")

# Device, unit W (um), unit L (um), fingers, pattern
MIRRORS = [
    ("nfet_01v8", 0.42, 0.15, 1, "ABBA"),
    ("pfet_01v8", 0.42, 0.15, 1, "ABBA"),
    ("nfet_01v8", 14.305, 0.15, 1, "ABBA"),
    ("pfet_01v8", 4, 0.5, 2, "CDDDC/DBABD/CDDDC"),
    ("nfet_01v8", 4, 2, 1, DESIGN_PATTERN),
    ("pfet_01v8", 4, 2, 1, DESIGN_PATTERN),
]

# Device, unit W (um), unit L (um), fingers, multiplier, form
PAIRS = [
    ("nfet_01v8", 0.42, 0.15, 1, 2, "row"),
    ("nfet_01v8", 10, 1, 2, 2, "cross"),
    ("pfet_01v8", 4, 0.5, 1, 4, "row"),
    ("pfet_01v8", 14.305, 0.15, 1, 2, "cross"),
]


def build(outdir="build"):
    """Write every matrix cell and return the names in order."""
    names = []
    for module, w, l, fingers, multiplier in MOS:
        names.append(module.write(w, l, fingers, multiplier, outdir))
    for w, l, multiplier in MIM:
        names.append(mim_cap.write(w, l, multiplier, outdir))
    for w, l, segments, multiplier in RES:
        names.append(res_high_po.write(w, l, segments, multiplier, outdir))
    for kind, width, length, rows in RINGS:
        names.append(guard_ring.write_around(kind, width, length, rows, outdir))
    for device, w, l, fingers, pattern in MIRRORS:
        names.append(mirror_array.write(device, w, l, fingers, pattern, outdir))
    for device, w, l, fingers, multiplier, form in PAIRS:
        names.append(diff_pair.write(device, w, l, fingers, multiplier, form, outdir))
    return names
