"""DC current into X from unit mismatch."""

import math

import numpy as np
import pytest

from curmulti.sizing import mismatch


def test_formula_against_random_draws():
    # 4/2 units at gm/Id of 18 per volt, G = 64 and G = 8
    sigma_n = mismatch.current_sigma("nfet_01v8", 4, 2, 18)
    sigma_p = mismatch.current_sigma("pfet_01v8", 4, 2, 18)
    for k in (63, 7):
        formula = mismatch.dc_sigma(1.0, k, sigma_n, sigma_p)
        draws = mismatch.dc_draws(1.0, k, sigma_n, sigma_p, samples=20000, seed=2026)
        print(f"K = {k}: formula {formula:.3f} uA, draws {np.std(draws):.3f} uA")
        assert np.std(draws) == pytest.approx(formula, rel=0.03)
        assert abs(np.mean(draws)) < 4 * formula / math.sqrt(20000)


def test_draws_are_fixed_by_the_seed():
    first = mismatch.dc_draws(1.0, 63, 0.02, 0.03, samples=50, seed=7)
    again = mismatch.dc_draws(1.0, 63, 0.02, 0.03, samples=50, seed=7)
    assert np.array_equal(first, again)


def test_formula_is_in_microamps_not_amperes():
    # Architecture, Budgets: 2.3 uA at G = 64 for 1 uA units of 4/2
    value = mismatch.dc_sigma(1.0, 63, 0.019, 0.031)
    assert 2.0 < value < 2.6


def test_threshold_sigma_against_hand_figure():
    # 3.356 mV um over sqrt(8 um2), times the kit's size terms 1.024 * 1.02625 * 1.006
    hand = 3.356e-3 / math.sqrt(8) * 1.024 * 1.02625 * 1.006
    assert mismatch.threshold_sigma("nfet_01v8", 4, 2) == pytest.approx(hand, rel=1e-4)
    assert mismatch.threshold_sigma("pfet_01v8", 4, 2) > mismatch.threshold_sigma("nfet_01v8", 4, 2)


def test_unknown_device_fails():
    with pytest.raises(KeyError):
        mismatch.threshold_sigma("nokit_fet", 4, 2)
