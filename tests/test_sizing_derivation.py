"""Terminal admittance, derived and computed."""

import math

import numpy as np
import pytest
import sympy

from curmulti.sizing import derivation as d
from curmulti.sizing import model

TWO_PI = 2 * math.pi

# The behavioural case of the architecture's Principle section
BEHAVIOURAL = model.Core(gm=9e-6, k=63, cn=0.5e-12, cc=5e-12, rn=10e3, cp=0.6e-12,
                         gx=0.08e-6, pole_p=1.5e6, pole_n=1.5e6, pole_2=40e6)


def test_nodal_result_is_the_quoted_form():
    print("checking the nodal admittance against the closed form")
    assert sympy.simplify(d.admittance() - d.closed_form()) == 0


def test_gain_is_k_plus_one():
    assert sympy.simplify(d.gain() - (d.K + 1)) == 0


def test_series_branch_is_g_copies_of_c_and_one_over_gm():
    # G times a series branch of C and Rs = 1/Gm
    rs = 1 / d.Gm
    expected = (d.K + 1) * d.s * d.C / (1 + d.s * d.C * rs)
    assert sympy.simplify(d.series_branch() - expected) == 0


def test_real_part_and_quality():
    real = d.real_part_low_frequency()
    exact = d.w ** 2 * d.C * ((d.K + 1) * d.C + d.K * d.Cn) / d.Gm + d.gX
    assert sympy.simplify(real - exact) == 0
    quality = d.quality_low_frequency()
    assert sympy.simplify(quality - d.w * ((d.K + 1) * d.C + d.Cp) / real) == 0


def test_common_lag_leaves_second_order_alone():
    assert d.lag_free_to_second_order()


def test_numeric_model_matches_the_derivation():
    # Evaluate the sympy form with the same H and branch, at three frequencies; unequal lines
    core = BEHAVIOURAL.scaled(pole_p=0.8, pole_n=1.7)
    s = d.s
    line_p = 1 + s / (TWO_PI * core.pole_p)
    line_n = 1 + s / (TWO_PI * core.pole_n)
    transfer = (1 / line_p + 1 / line_n) / 2 / (1 + s / (TWO_PI * core.pole_2))
    values = {d.C: core.c, d.Cn: core.cn, d.Cp: core.cp, d.Cc: core.cc, d.Rn: core.rn,
              d.gX: core.gx, d.gN: core.gn, d.Gm: core.gm, d.K: core.k}
    expression = d.closed_form().subs(d.H, transfer).subs(values)
    function = sympy.lambdify(s, expression, "numpy")
    for frequency in (1e3, 10e3, 5e6):
        expected = complex(function(1j * TWO_PI * frequency))
        found = complex(model.admittance(core, frequency))
        assert abs(found - expected) <= 1e-9 * abs(expected), frequency


def test_half_picofarad_at_n_raises_real_part():
    # Hand figure: K w^2 C dCn / Gm at G = 64, 10 kHz and Gm = 10 uS
    core = model.Core(gm=10e-6, k=63, cn=0.5e-12, cp=0.6e-12, gx=0.08e-6)
    added = model.real_part(core.scaled(cn=2.0)) - model.real_part(core)
    hand = 63 * (TWO_PI * 1e4) ** 2 * 2e-12 * 0.5e-12 / 10e-6
    print(f"Re(Y) rise {added * 1e6:.4f} uS, hand {hand * 1e6:.4f} uS")
    assert added == pytest.approx(hand, rel=0.03)
    assert added * 1e6 == pytest.approx(0.025, rel=0.05)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_diode_current_hardly_moves_q(factor):
    # The diode's gm, and so the line pole, follows its current
    base = model.quality(BEHAVIOURAL)
    moved = model.quality(BEHAVIOURAL.scaled(pole_p=factor, pole_n=factor))
    print(f"Q {base:.2f} -> {moved:.2f} with the diode current x{factor}")
    assert abs(moved / base - 1) < 0.02


def test_one_pole_case_against_hand_poles():
    # No branch at N, one line pole, no second pole: a quadratic after the root at DC
    tau = 1 / (TWO_PI * 2e6)
    gm, c, cp, k = 10e-6, 2e-12, 1e-12, 63
    core = model.Core(gm=gm, k=k, c=c, cn=0.0, cp=cp, gx=0.0, dc=1e-15,
                      pole_p=2e6, pole_n=2e6, pole_2=math.inf)
    natural = math.sqrt(gm * ((k + 1) * c + cp) / (cp * c * tau))
    zeta = 1 / (2 * tau * natural)
    poles = [pole for pole in model.x_poles(core) if abs(pole) > 1e3]
    assert len(poles) == 2
    for pole in poles:
        assert abs(pole) == pytest.approx(natural, rel=1e-3)
        assert model.damping(pole) == pytest.approx(zeta, rel=1e-3)
    print(f"hand {natural / TWO_PI / 1e6:.2f} MHz, damping {zeta:.3f}")
    assert model.least_damping(core)[0] == pytest.approx(zeta, rel=1e-3)


def test_right_half_plane_reads_negative():
    assert model.damping(complex(1e6, 5e6)) < 0
    assert model.damping(complex(-1e6, 0)) == 1


def test_behavioural_study_is_reproduced():
    # Architecture, Principle: 0.62 at a 1 to 2 MHz line pole, 0.33 at 5 MHz, Q 37 to 16
    assert model.least_damping(BEHAVIOURAL.scaled(pole_p=1 / 1.5, pole_n=1 / 1.5))[0] > 0.55
    assert model.least_damping(BEHAVIOURAL.scaled(pole_p=5 / 1.5, pole_n=5 / 1.5))[0] == pytest.approx(0.33, abs=0.04)
    assert model.quality(BEHAVIOURAL) == pytest.approx(16, abs=1)
    bare = model.Core(gm=9e-6, k=63, cn=0.5e-12, cp=0.6e-12, gx=0.08e-6)
    assert model.quality(bare) == pytest.approx(37, abs=1.5)


def test_loop_phase_margin_of_a_one_pole_loop():
    # Gm/(s C) with one line pole: PM = 90 - atan(fu/fp)
    core = model.Core(gm=10e-6, k=7, c=2e-12, cn=0.0, pole_p=1e6, pole_n=1e6, pole_2=math.inf)
    unity, margin = model.phase_margin(core)
    hand_unity = 10e-6 / (TWO_PI * 2e-12)
    # |T| = 1 where fu0/f / sqrt(1 + (f/fp)^2) = 1
    f = np.sqrt((-1 + np.sqrt(1 + 4 * (hand_unity / 1e6) ** 2)) / 2) * 1e6
    assert unity == pytest.approx(f, rel=1e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(f / 1e6)), abs=0.05)


def test_loop_without_crossing_is_refused():
    core = model.Core(gm=1e-12, k=7, c=2e-12, cn=0.0)
    with pytest.raises(ValueError):
        model.phase_margin(core)
