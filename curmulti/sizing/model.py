"""Small-signal model of the core."""

from dataclasses import dataclass, replace

import numpy as np
from numpy.polynomial import polynomial as poly

TWO_PI = 2 * np.pi

# DC path at X in the xdrive bench
DC_RESISTANCE = 1e6


@dataclass(frozen=True)
class Core:
    """Small-signal values in SI units; poles in Hz."""
    gm: float                 # unit copy's transconductance at N
    k: int                    # X-side copies
    c: float = 2e-12          # MIM between X and N
    cn: float = 0.5e-12       # parasitic capacitance at N
    cc: float = 0.0           # compensation capacitor, N to ground
    rn: float = 0.0           # compensation resistor in series with cc
    cp: float = 0.6e-12       # fixed capacitance at X
    gx: float = 0.08e-6       # output conductance at X
    gn: float = 0.0           # N copy's output conductance
    pole_p: float = 1.5e6     # PMOS gate line
    pole_n: float = 1.5e6     # NMOS gate line
    pole_2: float = 40e6      # copy path's second pole
    dc: float = 1 / DC_RESISTANCE
    lead_zero: float = 0.0    # lead-lag on each line: zero (Hz) of Rz in series with Cc
    lead_ratio: float = 0.0   # Cc over the line's own capacitance

    def scaled(self, **factors):
        """A copy with some fields multiplied."""
        return replace(self, **{name: getattr(self, name) * factor for name, factor in factors.items()})


def _line(pole):
    return np.array([1.0, 1.0 / (TWO_PI * pole)])


def _loaded_line(core, pole):
    """A line with a series R-C from its gate to the rail: numerator and denominator.

    With the diode's gm and own capacitance Cg = gm/(2 pi pole), the line is
    gm (1 + s Rz Cc) / ((gm + s Cg)(1 + s Rz Cc) + s Cc), in units of gm.
    """
    own = 1.0 / (TWO_PI * pole)
    added = core.lead_ratio * own
    zero = 1.0 / (TWO_PI * core.lead_zero)
    numerator = np.array([1.0, zero])
    denominator = poly.polyadd(poly.polymul([1.0, own], [1.0, zero]), [0.0, added])
    return numerator, denominator


def _transfer(core):
    """Gate-line transfer H(s) as numerator and denominator coefficients (low order first)."""
    second = _line(core.pole_2)
    if core.lead_zero > 0:
        (top_p, line_p), (top_n, line_n) = _loaded_line(core, core.pole_p), _loaded_line(core, core.pole_n)
    else:
        top_p = top_n = np.array([1.0])
        line_p, line_n = _line(core.pole_p), _line(core.pole_n)
    numerator = 0.5 * poly.polyadd(poly.polymul(top_p, line_n), poly.polymul(top_n, line_p))
    denominator = poly.polymul(poly.polymul(line_p, line_n), second)
    return numerator, denominator


def _branch(core):
    """Compensation branch admittance s*Cc/(1 + s*Rn*Cc)."""
    return np.array([0.0, core.cc]), np.array([1.0, core.rn * core.cc])


def _node_terms(core):
    """A1 and A2 of Y = s*C*A1/A2 + gX + s*Cp, both times the common denominators."""
    h_num, h_den = _transfer(core)
    b_num, b_den = _branch(core)
    common = poly.polymul(b_den, h_den)
    shared = poly.polyadd(poly.polymul(b_num, h_den), 0)
    a1 = poly.polyadd(poly.polyadd(poly.polymul([core.gn, core.cn], common), shared),
                      poly.polymul((core.k + 1) * core.gm * h_num, b_den))
    a2 = poly.polyadd(poly.polyadd(poly.polymul([core.gn, core.c + core.cn], common), shared),
                      poly.polymul(core.gm * h_num, b_den))
    return a1, a2


def admittance(core, frequency):
    """Y at X for an array of frequencies (Hz)."""
    s = 1j * TWO_PI * np.asarray(frequency, dtype=float)
    a1, a2 = _node_terms(core)
    return s * core.c * poly.polyval(s, a1) / poly.polyval(s, a2) + core.gx + s * core.cp


def ceq(core, frequency=10e3):
    """Im(Y)/w, farads."""
    return float(np.imag(admittance(core, frequency)) / (TWO_PI * frequency))


def quality(core, frequency=10e3):
    """Q = Im(Y)/Re(Y)."""
    value = admittance(core, frequency)
    return float(np.imag(value) / np.real(value))


def real_part(core, frequency=10e3):
    return float(np.real(admittance(core, frequency)))


def x_poles(core):
    """Poles of the impedance at X with X driven by a current and held by dc."""
    a1, a2 = _node_terms(core)
    numerator = poly.polyadd(poly.polymul([0.0, core.c], a1),
                             poly.polymul([core.gx + core.dc, core.cp], a2))
    roots = list(poly.polyroots(poly.polytrim(numerator, 0)))

    # Drop roots that cancel against the denominator, as with equal line poles
    for common in poly.polyroots(poly.polytrim(a2, 0)):
        near = [index for index, root in enumerate(roots) if abs(root - common) <= 1e-6 * abs(common)]
        if near:
            roots.pop(near[0])
    return np.array(roots)


def damping(pole):
    """Damping ratio of one pole; a right-half-plane pole reads negative."""
    return float(-np.real(pole) / abs(pole))


def least_damping(core):
    """Least damping ratio of the modes at X under current drive, with its pole."""
    poles = x_poles(core)
    index = int(np.argmin([damping(pole) for pole in poles]))
    return damping(poles[index]), complex(poles[index])


def loop_gain(core, frequency):
    """Loop gain at N with X held, broken at the N copy's output."""
    s = 1j * TWO_PI * np.asarray(frequency, dtype=float)
    h_num, h_den = _transfer(core)
    b_num, b_den = _branch(core)
    node = s * (core.c + core.cn) + core.gn + poly.polyval(s, b_num) / poly.polyval(s, b_den)
    return core.gm * poly.polyval(s, h_num) / poly.polyval(s, h_den) / node


def phase_margin(core, start=1e2, stop=1e10, points=4001):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the loop at N."""
    frequency = np.logspace(np.log10(start), np.log10(stop), points)
    gain = loop_gain(core, frequency)
    magnitude = np.abs(gain)
    crossing = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] < 1 or len(crossing) != 1:
        raise ValueError(f"loop gain crosses unity {len(crossing)} times between {start:g} and {stop:g} Hz")

    # Refine the crossing by bisection in log frequency
    low, high = np.log10(frequency[crossing[0]]), np.log10(frequency[crossing[0] + 1])
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(loop_gain(core, 10 ** middle)) >= 1:
            low = middle
        else:
            high = middle
    unity = 10 ** (0.5 * (low + high))
    phase = np.unwrap(np.angle(loop_gain(core, np.append(frequency[frequency < unity], unity))))
    return float(unity), float(180 + np.degrees(phase[-1]))


def split_real_part(frequency, real):
    """Re(Y) fitted as g0 + a f^2 by least squares: g0 and a f^2 at 10 kHz, in the units of real."""
    frequency, real = np.asarray(frequency, dtype=float), np.asarray(real, dtype=float)
    (zero, slope), *_ = np.linalg.lstsq(np.vstack([np.ones_like(frequency), frequency ** 2]).T, real, rcond=None)
    return float(zero), float(slope * 1e8)
