"""Stability benches against each other and the sizing."""

import numpy as np
import pytest

from curmulti.measure import loop, stability, vectfit
from curmulti.measure.readings import MeasureError

TWO_PI = 2 * np.pi


def pole(mhz, damping):
    """A pole of natural frequency mhz and the given damping, upper half plane."""
    radius = TWO_PI * mhz * 1e6
    return complex(-damping * radius, radius * np.sqrt(max(0.0, 1 - damping ** 2)))


def probe_runs(y, frequency):
    """The two probe runs of a two-port with admittances y(f) = (y11, y12, y21, y22)."""
    voltage, current = [], []
    for hz in frequency:
        y11, y12, y21, y22 = y(hz)

        # Voltage run: v1 - v2 = 1, and the probe current leaves port 1 for port 2
        matrix = np.array([[y11 + y21, y12 + y22], [1, -1]])
        v1, v2 = np.linalg.solve(matrix, [0, 1])
        voltage.append((hz, v1, v2, y21 * v1 + y22 * v2))

        # Current run: v1 = v2, and 1 A goes into port 1's node
        v = 1 / (y11 + y12 + y21 + y22)
        current.append((hz, v, v, (y21 + y22) * v))
    return voltage, current


def test_two_port_returns_the_admittances():
    print("a two-port of known admittances through both probe runs")
    frequency = np.logspace(0, 9, 361)

    def y(hz):
        s = 2j * np.pi * hz
        return 1e-6 + s * 1e-12, -15e-6 / (1 + s / 1e7), 2e-7, 1e-8 + s * 1e-11

    voltage, current = probe_runs(y, frequency)
    found = stability.two_port(voltage, current)
    for index, name in enumerate(("y11", "y12", "y21", "y22")):
        expected = np.array([y(hz)[index] for hz in frequency])
        assert np.allclose(found[index + 1], expected, rtol=1e-9), name

    # The loop gain of the same runs is -y12 over the rest of the joined node
    _, gain = loop.loop_gain(voltage, current)
    y11, y12, y21, y22 = (np.array([y(hz)[index] for hz in frequency]) for index in range(4))
    print("Tian's loop gain against the two-port's")
    assert np.allclose(1 + gain, (y11 + y12 + y21 + y22) * (y11 + y12 + y21 + y22)
                       / ((y11 + y21) * (y21 + y22)) / ((y12 + y22) / (y11 + y21) + (y11 + y12) / (y21 + y22) + 2),
                       rtol=1e-9)


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_nearest_takes_the_closer_pole(order):
    others = [pole(1.0, 0.5), pole(1.5, 0.5)]
    if order == "reversed":
        others.reverse()
    print(f"nearest of 1.0 and 1.5 MHz to 1.1 MHz, {order}")
    assert stability.nearest(pole(1.1, 0.5), np.array(others)) == pole(1.0, 0.5)


def test_nearest_takes_either_conjugate():
    print("nearest to the lower conjugate of a 5 MHz pole, against a 7 MHz real pole")
    found = stability.nearest(np.conj(pole(5.0, 0.7)), np.array([-TWO_PI * 7e6 + 0j, pole(5.1, 0.7)]))
    assert found == pole(5.1, 0.7)


def test_nearest_of_nothing_fails():
    with pytest.raises(MeasureError):
        stability.nearest(pole(1.0, 0.5), np.array([]))


@pytest.mark.parametrize("shift, damping, failed", [
    (1.019, 0.0, False), (1.021, 0.0, True), (0.979, 0.0, True),
    (1.0, 0.019, False), (1.0, 0.021, True), (1.0, -0.021, True),
])
def test_match_limits(shift, damping, failed):
    print(f"admittance pole at {shift:g} times the frequency, damping {damping:+g}")
    loop_poles = np.array([pole(0.3, 1.0), pole(5.0, 0.7)])
    admittance = np.array([pole(0.3 * shift, 1.0), pole(5.0 * shift, 0.7 + damping)])
    pairs = stability.matches(loop_poles, admittance)
    assert len(pairs) == 2
    assert bool(stability.mismatched(pairs)) == failed


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_least_damped_pole_is_compared_above_the_limit(order):
    # A lightly damped pole over COMPARED_BELOW still gets its pair
    poles = [pole(1.0, 1.0), pole(280.0, 0.48)]
    if order == "high first":
        poles.reverse()
    pairs = stability.matches(np.array(poles), np.array([pole(1.0, 1.0), pole(280.0, 0.40)]))
    print(f"{order}: {len(pairs)} pairs, damping differences {[round(pair[3], 3) for pair in pairs]}")
    assert len(pairs) == 2 and stability.mismatched(pairs)


def test_real_pole_over_the_limit_is_not_compared():
    # Only the pole under COMPARED_BELOW and the least damped one make pairs
    poles = np.array([pole(1.0, 1.0), pole(40.0, 1.0), pole(280.0, 0.48)])
    pairs = stability.matches(poles, poles)
    print(f"closed-loop poles of 1, 40 and 280 MHz: {len(pairs)} pairs, at "
          f"{[round(stability.mhz(pair[0]), 1) for pair in pairs]} MHz")
    assert [round(stability.mhz(pair[0])) for pair in pairs] == [1, 280]


def test_zeros_of_a_fitted_model():
    print("zeros of (s + 2)/((s + 1)(s + 3)) in MHz units")
    scale = TWO_PI * 1e6
    model = vectfit.Fit(np.array([-1.0, -3.0]) * scale, np.array([0.5, 0.5]) * scale, 0.0)
    found = stability.zeros(model)
    assert len(found) == 1 and found[0] == pytest.approx(-2.0 * scale)


def test_doublet_is_dropped():
    scale = TWO_PI * 1e6
    poles = np.array([-1.0, -10.0, -100.0]) * scale
    residues = np.array([1.0, 1e-3, 1.0]) * scale
    model = vectfit.Fit(poles, residues, 0.0)
    kept = stability.uncancelled(model, poles)
    print(f"poles kept of 1, 10 and 100 MHz with a small term at 10 MHz: {[abs(p) / scale for p in kept]}")
    assert [round(abs(p) / scale) for p in kept] == [1, 100]


@pytest.fixture(scope="module")
def typical(typical_runs):
    return stability.figures(typical_runs["xdrive"], typical_runs["loop"])


# A listed miss since the followers' drain capacitors: a direct ac run of the same circuit with X held
# gives the real pole at 19.9 MHz in the impedance at N and none there in the admittance at X (real poles
# at 7.5 and 25.5 MHz), and the pair near 37 MHz is cancelled by a zero at N
@pytest.mark.xfail(strict=True, reason="the benches' real poles near 20 MHz differ by 25% and the pair near 37 MHz "
                                       "by 0.047 in damping since the followers' drain capacitors")
def test_benches_agree_at_the_typical_corner(typical):
    # Compare both benches' poles at tt_27
    for closed, other, frequency, damping in typical["pairs"]:
        print(f"closed loop {stability.describe(closed)} against admittance {stability.describe(other)}: "
              f"{frequency * 100:+.2f}%, {damping:+.3f}")
    assert len(typical["pairs"]) >= 3
    assert stability.mismatched(typical["pairs"]) == []


# A listed miss since the compensation moved to 6 pF and lines of 2.5 and 5 pF: the sizing's model puts the
# resonance at 6.48 MHz (0.669) and the schematic at 8.01 MHz (0.722)
@pytest.mark.xfail(strict=True, reason="the sizing's resonance at X lies 19% under the schematic's since the "
                                       "compensation moved")
def test_resonance_against_the_sizing(typical):
    sizing = stability.predicted()
    resonance = stability.nearest(sizing["pole"], typical["impedance_poles"])
    print(f"resonance at X: sizing {stability.describe(sizing['pole'])}, schematic {stability.describe(resonance)}")
    assert abs(vectfit.damping(resonance) - sizing["damping"]) <= 0.05
    assert abs(abs(resonance) / abs(sizing["pole"]) - 1) <= 0.1


def test_margin_against_the_sizing(typical):
    sizing = stability.predicted()
    print(f"phase margin: sizing {sizing['margin']:.1f}, schematic {typical['margin']:.1f} degrees")
    assert abs(typical["margin"] - sizing["margin"]) <= 5


def test_least_sentence_names_the_resonance_or_another_mode():
    resonance, other = pole(8.0, 0.72), pole(285.0, 0.48)
    assert "is the resonance at X" in stability.least_sentence(resonance, resonance)
    assert "lies at 285 MHz" in stability.least_sentence(other, resonance)


def test_miss_lines_name_each_pair_outside_the_limits():
    good = (pole(1.0, 1.0), pole(1.0, 1.0), 0.0, 0.0)
    bad = (pole(19.94, 1.0), pole(24.83, 1.0), 0.245, 0.0)
    assert stability.miss_lines([]) == []
    text = stability.miss_lines(stability.mismatched([good, bad]))[0]
    assert "19.94 MHz (1.000) against 24.83 MHz (1.000)" in text and "1 MHz" not in text
