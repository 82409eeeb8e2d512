"""Xdrive bench post: least damping of the modes at X under current drive."""

import sys

import numpy as np

from curmulti.measure import vectfit
from curmulti.measure.ac import sweep
from curmulti.measure.guard import Guard
from curmulti.measure.readings import OCTAVE_GAINS, MeasureError, post, read_text, split_points

# Sweep ends of the impedance table, Hz
SWEEP_HZ = (10e3, 300e6)

# Largest relative error of an accepted fit at any point of the table
FIT_BOUND = 1e-6

# Pole counts tried, fewest first; the first fit within the bound is kept, because a fit with
# more poles than the table needs can place a pole and a zero together anywhere
ORDERS = tuple(range(1, 27))


def judged_poles(model, frequency, values, ends=SWEEP_HZ, bound=FIT_BOUND):
    """The fitted poles in the swept band whose term reaches the fit bound somewhere in the table.

    A pole outside the band is fixed by no point of the table, and a pole whose term stays under
    the bound everywhere is a spare pole on the table's rounding, so a fit may put either anywhere.
    Both are listed in the log and not judged.
    """
    natural = np.abs(model.poles) / vectfit.TWO_PI
    inside = (natural >= ends[0] * (1 - 1e-9)) & (natural <= ends[1] * (1 + 1e-9))
    judged = inside & (model.weights(frequency, values) >= bound)
    return model.poles[judged], model.poles[~judged]


def describe(pole):
    return f"{abs(pole) / vectfit.TWO_PI / 1e6:.4g} MHz ({vectfit.damping(pole):.3f})"


def least_damping(rows, gain, ends=SWEEP_HZ):
    """Fit one code's impedance table; return the least damping ratio of its poles in the band."""
    frequency = np.array([hz for hz, _ in rows])
    values = np.array([value for _, value in rows])
    model = vectfit.lowest_fit(frequency, values, FIT_BOUND, ORDERS)
    judged, left = judged_poles(model, frequency, values, ends)
    if len(judged) == 0:
        raise MeasureError(f"G = {gain}: no fitted pole lies in the band")
    zeta, pole = vectfit.least_damping(judged)
    print(f"xdrive post: G = {gain}: {len(model.poles)} poles, largest error {model.error:.2g}, "
          f"least damping {zeta:.4f} at {abs(pole) / vectfit.TWO_PI / 1e6:.4g} MHz")
    shown = ", ".join(describe(other) for other in sorted(judged, key=abs) if other.imag >= 0)
    print(f"xdrive post: G = {gain}: judged {shown}")
    for other in left:
        if other.imag >= 0:
            print(f"xdrive post: G = {gain}: {describe(other)} lies outside the band or under the bound, not judged")
    return zeta


def figures(run_folder):
    """Every figure of one run, as name to a number or a failure's reason."""
    guard = Guard(run_folder, "xdrive")
    path = f"{run_folder}/xdrive_points.txt"
    blocks = split_points(read_text(path), "xdrive", path)
    results = {}
    for gain in OCTAVE_GAINS:
        try:
            guard.require(gain)
            if gain not in blocks:
                raise MeasureError(f"no impedance table for G = {gain}")
            results[f"zeta_g{gain}"] = least_damping(sweep(blocks[gain], gain, SWEEP_HZ), gain)
        except MeasureError as error:
            results[f"zeta_g{gain}"] = str(error)
    return results


if __name__ == "__main__":
    sys.exit(post("xdrive", figures, sys.argv))
