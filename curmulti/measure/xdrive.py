"""Xdrive bench post: least damping of the modes at X under current drive."""

import sys
from dataclasses import dataclass

import numpy as np

from curmulti.measure import vectfit
from curmulti.measure.ac import sweep
from curmulti.measure.guard import Guard
from curmulti.measure.readings import OCTAVE_GAINS, MeasureError, post, read_text, split_points

# Sweep ends of the impedance table, and the band whose poles are judged, Hz
SWEEP_HZ = (10e3, 1e9)
BAND_HZ = (10e3, 300e6)

# Top of the table for the confirming fit, Hz
CONFIRM_TOP_HZ = 600e6

# Largest relative distance in frequency, and difference in damping, of a confirmed pole
CONFIRM_FREQUENCY = 0.02
CONFIRM_DAMPING = 0.02

# Largest relative error of an accepted fit at any point of the table
FIT_BOUND = 1e-6

# Pole counts tried, fewest first; the first fit within the bound is kept, because a fit with
# more poles than the table needs can place a pole and a zero together anywhere
ORDERS = tuple(range(1, 27))

# Largest distance of X from vdd/2 at a judged operating point, V. The margin check judges the
# devices with X at vdd/2, and the bench's trim of its DC source brings X within a millivolt.
X_WINDOW_V = 0.010


def judged_poles(model, frequency, values, ends=BAND_HZ, bound=FIT_BOUND):
    """The fitted poles in the band whose term reaches the fit bound somewhere in the table.

    The sweep runs past the band only to fix the poles near its top. A pole whose term stays under
    the bound everywhere is a spare pole on the table's rounding, which a fit may put anywhere.
    Both kinds are listed in the log and not judged.
    """
    natural = np.abs(model.poles) / vectfit.TWO_PI
    inside = (natural >= ends[0] * (1 - 1e-9)) & (natural <= ends[1] * (1 + 1e-9))
    judged = inside & (model.weights(frequency, values) >= bound)
    return model.poles[judged], model.poles[~judged]


def confirmed(pole, others):
    """Whether others hold a pole within the confirmation limits of this one, its frequency the reference."""
    return any(abs(abs(other) / abs(pole) - 1) <= CONFIRM_FREQUENCY
               and abs(vectfit.damping(other) - vectfit.damping(pole)) <= CONFIRM_DAMPING for other in others)


@dataclass
class Modes:
    """The fit of a whole table, its confirming fit, and its poles sorted by how they are judged."""
    model: vectfit.Fit
    second: vectfit.Fit
    judged: np.ndarray
    lone: np.ndarray
    left: np.ndarray


def modes(frequency, values, bound=None):
    """Fit a table, then judge only the band's poles that a fit of the table cut at CONFIRM_TOP_HZ finds too.

    A fit over a wide table can add a spare pair of arbitrary damping, and a spare pair moves when
    the table's end moves. On the cluttered test tables a fit with one more pole kept such pairs in
    place, so the second fit takes the shorter table instead.
    """
    bound = FIT_BOUND if bound is None else bound
    frequency, values = np.asarray(frequency, float), np.asarray(values, complex)
    model = vectfit.lowest_fit(frequency, values, bound, ORDERS)
    inside, left = judged_poles(model, frequency, values, bound=bound)
    cut = frequency <= CONFIRM_TOP_HZ * (1 + 1e-9)
    second = vectfit.lowest_fit(frequency[cut], values[cut], bound, ORDERS)
    found = [confirmed(pole, second.poles) for pole in inside]
    return Modes(model, second, inside[np.array(found, bool)], inside[~np.array(found, bool)], left)


def describe(pole):
    return f"{abs(pole) / vectfit.TWO_PI / 1e6:.4g} MHz ({vectfit.damping(pole):.3f})"


def upper_half(poles):
    return ", ".join(describe(pole) for pole in sorted(poles, key=abs) if pole.imag >= 0)


def least_damping(rows, gain):
    """Fit one code's impedance table; return the least damping ratio of its confirmed poles in the band."""
    frequency = np.array([hz for hz, _ in rows])
    values = np.array([value for _, value in rows])
    found = modes(frequency, values)
    if len(found.judged) == 0:
        raise MeasureError(f"G = {gain}: no fitted pole in the band is found by both fits")
    zeta, pole = vectfit.least_damping(found.judged)
    print(f"xdrive post: G = {gain}: {len(found.model.poles)} poles, largest error {found.model.error:.2g}, "
          f"{len(found.second.poles)} poles to {CONFIRM_TOP_HZ / 1e6:g} MHz, largest error {found.second.error:.2g}, "
          f"least damping {zeta:.4f} at {abs(pole) / vectfit.TWO_PI / 1e6:.4g} MHz")
    print(f"xdrive post: G = {gain}: judged {upper_half(found.judged)}")
    for other in found.lone:
        if other.imag >= 0:
            print(f"xdrive post: G = {gain}: {describe(other)} is found by one fit only, not judged")
    for other in found.left:
        if other.imag >= 0:
            print(f"xdrive post: G = {gain}: {describe(other)} lies outside the band or under the bound, not judged")
    return zeta


def held_at(guard, gain):
    """Refuse a point whose X lies more than X_WINDOW_V from vdd/2."""
    nodes = guard.points[gain]
    if "x" not in nodes:
        raise MeasureError(f"no node x at G = {gain}")
    offset = nodes["x"] - nodes["vdd"] / 2
    if abs(offset) > X_WINDOW_V:
        raise MeasureError(f"X sits {offset:+.3f} V from vdd/2 at G = {gain}, over {X_WINDOW_V} V")


def read_run(run_folder):
    """A run's guard and its impedance tables by gain."""
    path = f"{run_folder}/xdrive_points.txt"
    return Guard(run_folder, "xdrive"), split_points(read_text(path), "xdrive", path)


def table(guard, blocks, gain):
    """One code's impedance rows, after its guard line and X's level pass."""
    guard.require(gain)
    held_at(guard, gain)
    if gain not in blocks:
        raise MeasureError(f"no impedance table for G = {gain}")
    return sweep(blocks[gain], gain, SWEEP_HZ)


def figures(run_folder):
    """Every figure of one run, as name to a number or a failure's reason."""
    guard, blocks = read_run(run_folder)
    results = {}
    for gain in OCTAVE_GAINS:
        try:
            results[f"zeta_g{gain}"] = least_damping(table(guard, blocks, gain), gain)
        except MeasureError as error:
            results[f"zeta_g{gain}"] = str(error)
    return results


if __name__ == "__main__":
    sys.exit(post("xdrive", figures, sys.argv))
