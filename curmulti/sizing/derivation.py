"""Terminal admittance by nodal analysis."""

import sympy

s, w = sympy.symbols("s omega", positive=True)
C, Cn, Cp, Cc = sympy.symbols("C C_n C_p C_c", positive=True)
gX, gN, Gm, Rn = sympy.symbols("g_X g_N G_m R_n", positive=True)
K = sympy.symbols("K", positive=True, integer=True)
H = sympy.Function("H")(s)


def branch(resistance=Rn, capacitance=Cc):
    """Admittance of the compensation branch from N to ground."""
    return s * capacitance / (1 + s * resistance * capacitance)


def admittance(compensation=True):
    """Y(s) at X, with the N node eliminated.

    The unit copy at N and the K copies at X share the gate-line transfer H,
    so each sinks Gm*H*V(N). The loop is negative because the N copy draws
    current out of N when V(N) rises.
    """
    vx, vn = sympy.symbols("V_X V_N")
    extra = branch() if compensation else 0

    # Solve KCL at N for V(N)
    kcl_n = s * C * (vn - vx) + s * Cn * vn + extra * vn + gN * vn + Gm * H * vn
    v_n = sympy.solve(kcl_n, vn)[0]

    # Current into X
    current = s * C * (vx - v_n) + K * Gm * H * v_n + gX * vx + s * Cp * vx
    return sympy.simplify(current / vx)


def closed_form(compensation=True):
    """The admittance in the form that the architecture quotes."""
    extra = branch() if compensation else 0
    inner = s * Cn + extra + gN
    return (s * C * (inner + (K + 1) * Gm * H) / (s * (C + Cn) + extra + gN + Gm * H)
            + gX + s * Cp)


def low_frequency(order=2):
    """Series of Y in s with H = 1, no compensation branch and gN = 0."""
    flat = admittance(compensation=False).subs(H, 1).subs(gN, 0)
    return sympy.series(flat, s, 0, order + 1).removeO()


def gain():
    """G as the limit of (Y - gX)/(s*C) at low frequency, less the fixed Cp."""
    flat = admittance(compensation=False).subs(H, 1).subs(gN, 0)
    return sympy.simplify(sympy.limit((flat - gX) / (s * C), s, 0) - Cp / C)


def series_branch():
    """Y with Cn = 0, H = 1, gN = 0 and gX = Cp = 0, as G times C in series with Rs."""
    bare = admittance(compensation=False).subs(H, 1).subs({gN: 0, Cn: 0, gX: 0, Cp: 0})
    return sympy.factor(sympy.simplify(bare))


def real_part_low_frequency():
    """Re(Y) at s = j*w to second order in w."""
    series = low_frequency(2)
    at_jw = sympy.expand(series.subs(s, sympy.I * w))
    return sympy.simplify(sympy.re(at_jw))


def quality_low_frequency():
    """Q = Im(Y)/Re(Y) to leading order."""
    series = low_frequency(2)
    at_jw = sympy.expand(series.subs(s, sympy.I * w))
    return sympy.simplify(sympy.im(at_jw) / sympy.re(at_jw))


def lag_free_to_second_order():
    """True when a common one-pole lag in H leaves Y unchanged up to s**2."""
    tau = sympy.symbols("tau", positive=True)
    flat = admittance(compensation=False).subs(gN, 0)
    lagged = flat.subs(H, 1 / (1 + s * tau))
    plain = flat.subs(H, 1)
    difference = sympy.series(lagged - plain, s, 0, 3).removeO()
    return sympy.simplify(difference) == 0


def loop_gain():
    """Loop gain at N with X held, broken at the N copy's output."""
    node = s * C + s * Cn + branch() + gN
    return Gm * H / node


def numerator_denominator(expression):
    """Numerator and denominator of a rational expression in s."""
    return sympy.fraction(sympy.together(expression))
