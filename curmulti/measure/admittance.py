"""C_eq and Q from the admittance at X."""

import math

from curmulti.measure.readings import MeasureError

# Frequency of the capacitance and Q figures, Hz
FREQUENCY_HZ = 10e3

# Largest relative distance of a grid point from that frequency
GRID_TOLERANCE = 1e-3


def at_frequency(points, frequency=FREQUENCY_HZ):
    """The admittance at the grid point of the frequency; points are (Hz, complex Y) pairs."""
    for hz, admittance in points:
        if abs(hz / frequency - 1) <= GRID_TOLERANCE:
            return hz, admittance
    raise MeasureError(f"{frequency:g} Hz is not on the grid")


def ceq_farad(hz, admittance):
    """C_eq = Im(Y) / w; negative when the current's sense is reversed."""
    return admittance.imag / (2 * math.pi * hz)


def quality(admittance):
    """Q = Im(Y) / Re(Y)."""
    if admittance.real == 0:
        raise MeasureError("Re(Y) is zero, so Q is not finite")
    return admittance.imag / admittance.real


def measure(hz, admittance):
    """C_eq in pF and Q at one point; refuses a C_eq that is not positive."""
    ceq = ceq_farad(hz, admittance) * 1e12
    if ceq <= 0:
        raise MeasureError(f"C_eq = {ceq:.4g} pF is not positive (current sense reversed?)")
    return ceq, quality(admittance)
