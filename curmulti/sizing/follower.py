"""Follower loop of the gm_cell."""

import math
from dataclasses import dataclass

import numpy as np

from curmulti.sizing import design, model

# Intrinsic charge of a MOS in saturation as shares of its cgg: dQ(terminal)/dV(terminal).
# Read from an ngspice operating point of MIA and MSA at tt_27, where both agree within 0.02.
CHARGE = {("g", "g"): 1.0, ("g", "s"): -0.85, ("d", "g"): -0.33, ("d", "s"): 0.40,
          ("s", "g"): -0.49, ("s", "s"): 0.60}

# Study of the layout's capacitance on each follower source
SOURCE_STUDY_FF = (0.0, 25.0, 50.0)
SOURCE_DESIGN_FF = 50.0
DAMPING_TARGET = 0.7

# Drain capacitors tried, pF
DRAIN_STEP_PF = 0.01
DRAIN_LIMIT_PF = 0.5

# A mode is the followers' when most of its shape lies on their nodes
FOLLOWER_SHARE = 0.5

NODES = ("X", "N", "NC", "SA", "DA", "SB", "DB", "VREF", "VS")
FOLLOWER_NODES = ("SA", "DA", "SB", "DB", "VREF", "VS")


@dataclass(frozen=True)
class Follower:
    """Small-signal values of one follower side at a corner, SI units."""
    gm_input: float
    gmb_input: float
    gds_input: float
    gm_shunt: float
    gds_shunt: float
    gds_source: float          # the PMOS current source on the drain
    cgg_input: float
    cgg_shunt: float
    drain_own: float           # output mirror gate and junctions on the drain
    source_own: float          # junctions on the source
    r_deg: float
    r_vref: float
    vref_own: float            # VREF branch source's junctions
    vs_own: float
    x_own: float               # the bench's node X: Cp estimate
    gx: float
    n_own: float               # N besides C, the branch and the follower
    c_main: float
    r_comp: float
    c_comp: float
    mim_scale: float


def junction(width, ends=1):
    """Area and perimeter junction of a diffusion of the given width, farads."""
    area = width * design.DRAIN_LENGTH_UM * design.JUNCTION_AREA_FF_UM2
    perimeter = 2 * (width + design.DRAIN_LENGTH_UM) * design.JUNCTION_PERIMETER_FF_UM
    return ends * (area + perimeter) * 1e-15


def values(table, bias):
    """The follower's small-signal values at one corner's bias."""
    name, ib = bias.corner.name, bias.reference_ua
    r_deg, source = bias.r_deg_ohm, bias.follower_source_v
    r_vref = source / (ib * 1e-6)
    follower = design.point(table, "nfet_01v8", name, design.FOLLOWER_INPUT, ib, vsb=source)
    shunt = design.point(table, "nfet_01v8", name, design.FOLLOWER_SHUNT, ib)
    current = design.point(table, "pfet_01v8", name, design.MIRROR, ib / design.SOURCE_UNITS)
    gm_input = design.gm(follower, ib)
    finger = design.FOLLOWER_INPUT[0] / 2
    sources = design.SOURCE_UNITS * junction(design.MIRROR[0])
    return Follower(
        gm_input=gm_input,
        gmb_input=design.body_slope(table, "nfet_01v8", name, design.FOLLOWER_INPUT, ib) * gm_input,
        gds_input=design.gds(follower, ib), gm_shunt=design.gm(shunt, ib), gds_shunt=design.gds(shunt, ib),
        gds_source=design.SOURCE_UNITS * design.gds(current, ib / design.SOURCE_UNITS),
        cgg_input=design.gate_capacitance(table, "nfet_01v8", name, design.FOLLOWER_INPUT, ib),
        cgg_shunt=design.gate_capacitance(table, "nfet_01v8", name, design.FOLLOWER_SHUNT, ib),
        drain_own=(design.gate_capacitance(table, "nfet_01v8", name, design.OUTPUT_MIRROR, ib)
                   + junction(finger) + sources),
        source_own=junction(finger, 2) + junction(design.FOLLOWER_SHUNT[0]),
        r_deg=r_deg, r_vref=r_vref, vref_own=sources + junction(finger), vs_own=junction(finger, 2),
        x_own=design.parasitic_x_estimate(table, bias), gx=design.X_UNITS * bias.gx_unit_us * 1e-6,
        n_own=2 * design.drain_capacitance(design.CASCODE[0]) + design.WIRING_N,
        c_main=bias.c_main_pf * 1e-12, r_comp=bias.compensation_kohm * 1e3,
        c_comp=bias.compensation_pf * 1e-12, mim_scale=bias.mim_scale)


class Network:
    """Nodal conductance and capacitance matrices, poles from det(G + sC) = 0."""

    def __init__(self):
        self.index = {node: place for place, node in enumerate(NODES)}
        self.g = np.zeros((len(NODES), len(NODES)))
        self.c = np.zeros((len(NODES), len(NODES)))

    def _two(self, matrix, first, second, value):
        for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            if row is not None and column is not None:
                matrix[self.index[row], self.index[column]] += sign * value

    def conductance(self, first, second, value):
        self._two(self.g, first, second, value)

    def capacitance(self, first, second, value):
        self._two(self.c, first, second, value)

    def mos(self, drain, gate, source, gm, gmb, gds, cgg):
        """A MOS with its body on VSS: drain current, output conductance and intrinsic charge."""
        for node, sign in ((drain, 1), (source, -1)):
            if node is None:
                continue
            if gate is not None:
                self.g[self.index[node], self.index[gate]] += sign * gm
            if source is not None:
                self.g[self.index[node], self.index[source]] -= sign * (gm + gmb)
        self.conductance(drain, source, gds)
        terminals = {"d": drain, "g": gate, "s": source}
        for (row, column), share in CHARGE.items():
            if terminals[row] is not None and terminals[column] is not None:
                self.c[self.index[terminals[row]], self.index[terminals[column]]] += share * cgg

    def modes(self):
        """Poles in rad/s on or above the real axis, each with the share of its mode on the followers' nodes."""
        found, shapes = np.linalg.eig(-np.linalg.solve(self.c, self.g))
        rows = [self.index[node] for node in FOLLOWER_NODES]
        result = []
        for place, pole in enumerate(found):
            if pole.imag < 0:
                continue
            weight = np.abs(shapes[:, place]) ** 2
            result.append((complex(pole), float(weight[rows].sum() / weight.sum())))
        return result


def drain_own_total(values):
    """A follower drain's own capacitance: the shunt's gate with the drain's own load, farads."""
    return values.drain_own + values.cgg_shunt


def source_own_total(values):
    """A follower source's own capacitance: the input's source charge with the junctions, farads."""
    return values.source_own + CHARGE[("s", "s")] * values.cgg_input


def network(values, drain, source):
    """Both followers, VREF's branch and the core's nodes X and N, with drain and source capacitors in farads.

    X is driven by a current and held by the bench's 1 MOhm, as in the xdrive bench.
    The gate lines pass under 2% of the copies' current at the follower's frequency,
    so the copies are left out.
    """
    net = Network()

    # Core at X and N
    net.capacitance("X", None, values.x_own)
    net.conductance("X", None, values.gx + 1 / model.DC_RESISTANCE)
    net.capacitance("X", "N", values.c_main)
    net.capacitance("N", None, values.n_own)
    net.conductance("N", "NC", 1 / values.r_comp)
    net.capacitance("NC", None, values.c_comp)

    # Followers, side A on N and side B on VREF
    for side, gate in (("A", "N"), ("B", "VREF")):
        net.mos(f"D{side}", gate, f"S{side}", values.gm_input, values.gmb_input, values.gds_input, values.cgg_input)
        net.mos(f"S{side}", f"D{side}", None, values.gm_shunt, 0.0, values.gds_shunt, values.cgg_shunt)
        net.conductance(f"D{side}", None, values.gds_source)
        net.capacitance(f"D{side}", None, values.drain_own + drain * values.mim_scale)
        net.capacitance(f"S{side}", None, values.source_own + source)
    net.conductance("SA", "SB", 1 / values.r_deg)

    # VREF: the replica diode over its source resistor, fed by a PMOS source
    net.mos("VREF", "VREF", "VS", values.gm_input, values.gmb_input, values.gds_input, values.cgg_input)
    net.conductance("VREF", None, values.gds_source)
    net.capacitance("VREF", None, values.vref_own)
    net.conductance("VS", None, 1 / values.r_vref)
    net.capacitance("VS", None, values.vs_own)
    return net


def follower_modes(values, drain, source):
    """Frequency (Hz) and damping of each mode that lies mostly on the followers' nodes."""
    return [(abs(pole) / (2 * math.pi), model.damping(pole))
            for pole, share in network(values, drain, source).modes() if share > FOLLOWER_SHARE]


def least_mode(values, drain, source):
    """Frequency (Hz) and damping of the followers' least damped mode."""
    modes = follower_modes(values, drain, source)
    if not modes:
        raise ValueError("the follower network has no mode on the followers' nodes")
    return min(modes, key=lambda mode: (mode[1], mode[0]))


def drain_capacitor(table, biases, target=DAMPING_TARGET, source=SOURCE_DESIGN_FF * 1e-15):
    """Least drain capacitor (pF, on a 10 fF step) that damps the follower's mode to the target at every bias."""
    sides = [values(table, bias) for bias in biases]
    steps = round(DRAIN_LIMIT_PF / DRAIN_STEP_PF)
    for step in range(steps + 1):
        drain_pf = round(step * DRAIN_STEP_PF, 6)
        if all(least_mode(side, drain_pf * 1e-12, source)[1] >= target for side in sides):
            return drain_pf
    raise ValueError(f"no drain capacitor up to {DRAIN_LIMIT_PF} pF damps the follower's mode to {target}")


def study(table, biases, drain_pf):
    """Least mode of each bias without and with the drain capacitor, over the source study."""
    rows = {}
    for bias in biases:
        side = values(table, bias)
        rows[bias.corner.name] = {
            (drain, source): least_mode(side, drain * 1e-12, source * 1e-15)
            for drain in (0.0, drain_pf) for source in SOURCE_STUDY_FF}
    return rows
