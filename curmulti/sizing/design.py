"""Hand sizing of the core."""

import math
from dataclasses import dataclass, field, replace

from curmulti.primitives import mim_cap
from curmulti.sizing import corners as corner_list
from curmulti.sizing import model

# Code: K = 7 + 8*B, G = 8*(B + 1)
CODES = tuple(range(8))
OCTAVES = (0, 1, 3, 7)
GROUPS = (("always", 7, None), ("b0", 8, 0), ("b1", 16, 1), ("b2", 32, 2))
X_UNITS = sum(count for _, count, _ in GROUPS)

# Architecture budgets at 10 kHz, C = 2 pF, G = 64
FREQUENCY = 10e3
BUDGET = {
    "real_y_us": 0.80,
    "cn_parasitic_pf": 0.5,
    "gx_us": 0.20,
    "cp_pf": 0.6,
    "unit_area_um2": 8.0,
    "unit_current_ua": 1.0,
    "damping": 0.4,
    "phase_margin_deg": 45.0,
    "iq_ua": 150.0,
    "iq_limit_ua": 200.0,
    "area_um2": 25000.0,
    "area_limit_um2": 40000.0,
    "swing_v": 0.10,
    "headroom_v": 0.05,
}

# Drain voltage of the device table's rows
TABLE_VDS = 0.45

# Signal levels: X at vdd/2 with 0.2 V amplitude, 0.2 Vpp differential at the gm_cell
X_AMPLITUDE = 0.2
GM_PEAK = 0.1

# Mirror unit: both halves cascoded
UNIT_CURRENT_TARGET = 1.0          # uA at tt_27
MIRROR = (4.0, 2.0)                # W, L of the mirror devices, um
CASCODE = (4.0, 0.5)
DIODE_UNITS = 5                    # units in each gate-line diode
LINE_DUMMIES = 0                   # dummies are tied off, not on the lines

# Code switches on the cascode gate lines
SWITCH = (1.0, 0.5)

# gm_cell: a flipped voltage follower a side, R between them
FOLLOWER_INPUT = (10.0, 1.0)
FOLLOWER_SHUNT = (4.0, 1.0)
OUTPUT_MIRROR = (4.0, 1.0)
GM_PMOS_MIRROR = (4.0, 1.0)

# Bias: beta multiplier in units of the mirror devices
REFERENCE_UNITS = 5                # NMOS diode units at the reference current
MULTIPLIER_RATIO = 4               # wide side over diode side
SOURCE_UNITS = 5                   # PMOS units per branch at the reference current

# Resistors in segments; VCP and VCN diodes; start-up trickle in series
DEGENERATION_SEGMENTS = 5
REFERENCE_SEGMENTS = 2
VREF_SEGMENTS = 10
CASCODE_BIAS_P = (4.0, 4.0)
VCP_UNITS = 4                      # sink units into the VCP diode
CASCODE_BIAS_N = (0.5, 4.0)
TRICKLE_DEVICES = 32

# Devices whose vds - vdsat is held to the headroom budget
SIGNAL_PATH = ("gm_shunt", "gm_input", "gm_output_p", "gm_output_n", "gm_pmos_copy", "gm_current_source",
               "bank_mirror_p", "bank_mirror_n", "bank_cascode_p", "bank_cascode_n", "n_copy_cascode_p",
               "n_copy_cascode_n", "line_cascode_p", "line_cascode_n")

# Parasitic estimates: junction and overlap near the kit's values, wiring by guess
JUNCTION_AREA_FF_UM2 = 0.9
JUNCTION_PERIMETER_FF_UM = 0.15
OVERLAP_FF_UM = 0.3
DRAIN_LENGTH_UM = 0.29
PLATE_FF_UM2 = 0.04
WIRING_X = 0.1e-12
WIRING_N = 0.05e-12
NODE_WIRING = 20e-15

# res_high_po segments and the MIM unit
RESISTOR_SEGMENT = (0.69, 10.0)    # W, L of one body, um
MIM_UNIT_PF = 0.5

# Parasitics taken at their budgets for the loop and damping
PARASITIC_N = 0.5e-12
PARASITIC_X = 0.6e-12
LINE_WIRING = 0.1e-12

# Spread of the damping study
SPREAD_GM = (0.85, 1.0, 1.15)
SPREAD_LINE = (0.7, 1.0, 1.4)
SPREAD_X = (0.4e-12, 1.0e-12)

# The copy path's second pole is taken no higher than this in the spread
SECOND_POLE_FLOOR = 20e6


@dataclass
class Choice:
    """Free values of the sizing, in SI units except where named."""
    degeneration_segments: int
    reference_segments: int
    vref_segments: int
    compensation_segments: int
    compensation_pf: float
    line_p_pf: float
    line_n_pf: float
    cascode_bias_p: tuple                # W, L of the VCP diode (PMOS)
    cascode_bias_n: tuple                # W, L of the VCN diode (NMOS)
    drain_pf: float = 0.0                # each follower's drain capacitor to VSS


@dataclass
class CornerPoint:
    """Bias and small-signal values of the core at one corner."""
    corner: object
    reference_ua: float
    unit_ua: float
    segment_kohm: float
    gm_us: float
    ib_r_v: float
    r_deg_ohm: float
    follower_source_v: float
    follower_gain: float
    gm_cell_us: float
    vref: float
    vcp: float
    vcn: float
    line_p_v: float
    line_n_v: float
    gx_unit_us: float
    gn_us: float
    gm_line_p_us: float
    gm_line_n_us: float
    line_p_pf: dict = field(default_factory=dict)
    line_n_pf: dict = field(default_factory=dict)
    second_pole_hz: float = 0.0
    c_main_pf: float = 2.0
    compensation_pf: float = 0.0
    compensation_kohm: float = 0.0
    iq_ua: float = 0.0
    margins: dict = field(default_factory=dict)
    mim_scale: float = 1.0


def k_of(code):
    return 7 + 8 * code


def gain_of(code):
    return 8 * (code + 1)


def units_on(code):
    """X-side units switched on by a code."""
    return sum(count for _, count, bit in GROUPS if bit is None or (code >> bit) & 1)


# Devices from the table

def point(table, device, corner, size, current_ua, vsb=0.0):
    """Table point of a device of (W, L) at a current; the body effect comes from the L = 0.5 rows."""
    width, length = size
    density = current_ua * length / width
    found = table.at(device, corner, length, density)

    # The table's rows are at |vds| = 0.45 V; a row in or near triode there is no reading
    if found.vdsat > TABLE_VDS - BUDGET["headroom_v"]:
        raise ValueError(f"{device} {width}/{length} at {current_ua:.3g} uA, {corner}: vdsat {found.vdsat:.3f} V "
                         f"is too near the table's vds of {TABLE_VDS} V")
    if vsb == 0.0:
        return found
    shift = body_slope(table, device, corner, size, current_ua) * vsb
    return found._replace(vgs=found.vgs + shift, vth=found.vth + shift)


def body_slope(table, device, corner, size, current_ua):
    """dVth/dVsb of a device at a current, from the L = 0.5 rows at vsb 0 and 0.3 V; also gmb/gm."""
    density = current_ua * size[1] / size[0]
    plain = table.at(device, corner, 0.5, density)
    shifted = table.at(device, corner, 0.5, density, vsb=0.3)
    return (shifted.vth - plain.vth) / 0.3


def gate_capacitance(table, device, corner, size, current_ua, off=False):
    """Gate capacitance of one device, farads."""
    found = point(table, device, corner, size, current_ua)
    per_area = found.cgg0_ff_um2 if off else found.cgg_ff_um2
    return per_area * size[0] * size[1] * 1e-15


def gds(found, current_ua):
    return current_ua * 1e-6 / found.va


def gm(found, current_ua):
    return found.gm_id * current_ua * 1e-6


# Transconductor

def follower_gain(table, corner, ib, source, r_deg):
    """Small-signal gain from a follower's gate to its source, with half of R to the pair's midpoint.

    The input device's current is held by the loop, so its body effect and its
    output conductance take a share of the gate's swing away from R.
    """
    follower = point(table, "nfet_01v8", corner, FOLLOWER_INPUT, ib, vsb=source)
    shunt = point(table, "nfet_01v8", corner, FOLLOWER_SHUNT, ib)
    gm_input = gm(follower, ib)
    gmb_input = body_slope(table, "nfet_01v8", corner, FOLLOWER_INPUT, ib) * gm_input
    gds_input = gds(follower, ib)
    return gm_input / (gm_input + gmb_input + gds_input * (1 + 2 / (gm(shunt, ib) * r_deg)))


def copy_gain(table, device, corner, size, current_ua, vds_in, vds_out):
    """Small-signal gain of a 1:1 copy whose diode sits at vds_in and whose output at vds_out.

    The output's current grows with its drain voltage by the Early voltage. The two
    devices share their gate voltage, so their gm stand in the ratio of their currents.
    """
    found = point(table, device, corner, size, current_ua)
    return (found.va + vds_out) / (found.va + vds_in)


def output_gains(table, corner, vdd, ib, source, r_deg, line_p, line_n):
    """Gain of side A's copy into PL and side B's two copies into NL, with PL and NL at the given voltages.

    The shunt's own conductance adds to the current through R, because the
    follower's source moves with it.
    """
    shunt = point(table, "nfet_01v8", corner, FOLLOWER_SHUNT, ib)
    through = 1 + gds(shunt, ib) * r_deg / 2
    side_a = copy_gain(table, "nfet_01v8", corner, OUTPUT_MIRROR, ib, source, line_p) * through
    diode = point(table, "pfet_01v8", corner, GM_PMOS_MIRROR, ib)
    side_b = (copy_gain(table, "nfet_01v8", corner, OUTPUT_MIRROR, ib, source, vdd - diode.vgs) * through
              * copy_gain(table, "pfet_01v8", corner, GM_PMOS_MIRROR, ib, diode.vgs, vdd - line_n))
    return side_a, side_b


# Bias

def reference_current(table, corner, segment_kohm, segments):
    """Beta multiplier: Vgs(diode) - Vgs(wide) = I * R_B, solved in uA."""
    resistance = segments * segment_kohm * 1e3
    wide = (MIRROR[0] * MULTIPLIER_RATIO, MIRROR[1])

    def residue(current):
        diode = point(table, "nfet_01v8", corner, MIRROR, current / REFERENCE_UNITS)
        source = current * 1e-6 * resistance
        other = point(table, "nfet_01v8", corner, wide, current / REFERENCE_UNITS, vsb=source)
        return diode.vgs - other.vgs - source

    low, high = 1.0, 30.0
    if residue(low) <= 0 or residue(high) >= 0:
        raise ValueError(f"{corner}: no reference current between {low} and {high} uA")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if residue(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def solve_vsb(function, start=0.2):
    """Fixed point of vsb = function(vsb), for a cascode's source."""
    value = start
    for _ in range(50):
        value = function(value)
    if abs(function(value) - value) > 1e-6:
        raise ValueError(f"cascode source voltage did not settle: {value:.4f} V")
    return value


# Corner evaluation

def evaluate(table, passives, corner, choice):
    """Bias, margins and small-signal values of the core at one corner."""
    name, vdd = corner.name, corner.vdd
    segment = passives.res_high_po_kohm(name, RESISTOR_SEGMENT[0])
    mim_scale = passives.mim_ff_um2(name) / passives.mim_ff_um2("tt_27")
    reference = reference_current(table, name, segment, choice.reference_segments)
    ib = reference
    unit = ib / DIODE_UNITS
    r_deg = choice.degeneration_segments * segment * 1e3
    ib_r = ib * 1e-6 * r_deg
    margins = {}

    # Follower gain, then the share of the input's peak that reaches R
    source = ib * 1e-6 * choice.vref_segments * segment * 1e3
    gain = follower_gain(table, name, ib, source, r_deg)
    swing = gain * GM_PEAK / r_deg * 1e6

    # gm_cell at rest and at the input's peaks
    follower = point(table, "nfet_01v8", name, FOLLOWER_INPUT, ib, vsb=source)
    vref = follower.vgs + source
    shunt_high = point(table, "nfet_01v8", name, FOLLOWER_SHUNT, ib + swing)
    if ib <= swing:
        raise ValueError(f"{name}: the follower's shunt cuts off, {ib:.3f} uA against {swing:.3f} uA through R")
    shunt_low = point(table, "nfet_01v8", name, FOLLOWER_SHUNT, ib - swing)
    half = GM_PEAK / 2
    margins["gm_shunt"] = (source - half) - shunt_high.vdsat
    margins["gm_input"] = shunt_low.vgs - (source + half) - follower.vdsat
    pmos_unit = point(table, "pfet_01v8", name, MIRROR, unit)
    nmos_unit = point(table, "nfet_01v8", name, MIRROR, unit)
    line_p = vdd - pmos_unit.vgs
    line_n = nmos_unit.vgs

    # Transconductance of a unit copy, from both lines, and of the cell with its outputs at VREF
    side_a, side_b = output_gains(table, name, vdd, ib, source, r_deg, line_p, line_n)
    gm_us = 1e6 * gain * (side_a + side_b) / (DIODE_UNITS * r_deg)
    bench_a, bench_b = output_gains(table, name, vdd, ib, source, r_deg, vref, vref)
    gm_cell_us = 1e6 * gain * (bench_a + bench_b) / r_deg
    gm_mirror = point(table, "pfet_01v8", name, GM_PMOS_MIRROR, ib)
    output = point(table, "nfet_01v8", name, OUTPUT_MIRROR, ib + swing)
    margins["gm_output_p"] = line_p - output.vdsat
    margins["gm_output_n"] = (vdd - gm_mirror.vgs) - output.vdsat
    margins["gm_pmos_copy"] = (vdd - line_n) - point(table, "pfet_01v8", name, GM_PMOS_MIRROR, ib + swing).vdsat
    current_source = point(table, "pfet_01v8", name, MIRROR, ib / SOURCE_UNITS)
    margins["gm_current_source"] = (vdd - shunt_high.vgs) - current_source.vdsat

    # Cascode biases
    vcp = vdd - point(table, "pfet_01v8", name, choice.cascode_bias_p, VCP_UNITS * unit).vgs
    vcn = point(table, "nfet_01v8", name, choice.cascode_bias_n, unit).vgs
    cascode_p = lambda vsb: vdd - vcp - point(table, "pfet_01v8", name, CASCODE, unit, vsb=vsb).vgs
    cascode_n = lambda vsb: vcn - point(table, "nfet_01v8", name, CASCODE, unit, vsb=vsb).vgs
    vsd_mirror_p = solve_vsb(cascode_p)
    vds_mirror_n = solve_vsb(cascode_n)
    casc_p = point(table, "pfet_01v8", name, CASCODE, unit, vsb=vsd_mirror_p)
    casc_n = point(table, "nfet_01v8", name, CASCODE, unit, vsb=vds_mirror_n)
    margins["bank_mirror_p"] = vsd_mirror_p - pmos_unit.vdsat
    margins["bank_mirror_n"] = vds_mirror_n - nmos_unit.vdsat
    x_high, x_low = vdd / 2 + X_AMPLITUDE, vdd / 2 - X_AMPLITUDE
    margins["bank_cascode_p"] = (vdd - vsd_mirror_p - x_high) - casc_p.vdsat
    margins["bank_cascode_n"] = (x_low - vds_mirror_n) - casc_n.vdsat
    margins["n_copy_cascode_p"] = (vdd - vsd_mirror_p - vref) - casc_p.vdsat
    margins["n_copy_cascode_n"] = (vref - vds_mirror_n) - casc_n.vdsat
    margins["line_cascode_p"] = (vdd - vsd_mirror_p - line_p) - casc_p.vdsat
    margins["line_cascode_n"] = (line_n - vds_mirror_n) - casc_n.vdsat
    group_source = point(table, "pfet_01v8", name, MIRROR, unit)
    margins["group_vcn_source"] = vdd - vcn - group_source.vdsat
    switch_p = point(table, "nfet_01v8", name, SWITCH, unit, vsb=vcp)
    margins["switch_vcp_overdrive"] = vdd - vcp - switch_p.vth

    # Output conductance of a unit and of the N copy
    def half_output(mirror, cascode, current):
        return gds(mirror, current) * gds(cascode, current) / gm(cascode, current)

    gx_unit = half_output(pmos_unit, casc_p, unit) + half_output(nmos_unit, casc_n, unit)

    # Gate lines: diode, N copy and X units on the line, off units in triode
    gm_line_p = DIODE_UNITS * gm(pmos_unit, unit)
    gm_line_n = DIODE_UNITS * gm(nmos_unit, unit)
    lines_p, lines_n = {}, {}
    for code in CODES:
        on = DIODE_UNITS + 1 + units_on(code)
        off = X_UNITS - units_on(code)
        for device, store, added in (("pfet_01v8", lines_p, choice.line_p_pf), ("nfet_01v8", lines_n, choice.line_n_pf)):
            total = (on * gate_capacitance(table, device, name, MIRROR, unit)
                     + off * gate_capacitance(table, device, name, MIRROR, unit, off=True)
                     + LINE_WIRING + added * 1e-12 * mim_scale)
            store[code] = total * 1e12

    # Copy path's second pole: the gm_cell PMOS mirror and the follower's shunt node
    mirror_node = 2 * gate_capacitance(table, "pfet_01v8", name, GM_PMOS_MIRROR, ib) + NODE_WIRING
    shunt_node = (gate_capacitance(table, "nfet_01v8", name, FOLLOWER_SHUNT, ib)
                  + gate_capacitance(table, "nfet_01v8", name, OUTPUT_MIRROR, ib) + NODE_WIRING
                  + choice.drain_pf * 1e-12 * mim_scale)
    shunt = point(table, "nfet_01v8", name, FOLLOWER_SHUNT, ib)
    second = min(gm(gm_mirror, ib) / mirror_node, gm(shunt, ib) / shunt_node) / (2 * math.pi)

    # Quiescent current at G = 64
    iq = (2 * reference                       # beta multiplier
          + 2 * ib + 2 * ib + ib              # followers, output mirrors, PMOS copy
          + ib                                # VREF replica
          + (X_UNITS + 1) * unit              # X units and the N copy
          + (VCP_UNITS + 1) * unit            # cascode bias diodes
          + (len(GROUPS) - 1) * unit)         # group VCN diodes, all on
    return CornerPoint(
        corner=corner, reference_ua=reference, unit_ua=unit, segment_kohm=segment, gm_us=gm_us,
        ib_r_v=ib_r, r_deg_ohm=r_deg, follower_source_v=source, follower_gain=gain, gm_cell_us=gm_cell_us, vref=vref, vcp=vcp, vcn=vcn, line_p_v=line_p,
        line_n_v=line_n, gx_unit_us=gx_unit * 1e6,
        gn_us=gx_unit * 1e6, gm_line_p_us=gm_line_p * 1e6, gm_line_n_us=gm_line_n * 1e6,
        line_p_pf=lines_p, line_n_pf=lines_n, second_pole_hz=second,
        c_main_pf=2.0 * mim_scale, compensation_pf=choice.compensation_pf * mim_scale,
        compensation_kohm=choice.compensation_segments * segment, iq_ua=iq, margins=margins,
        mim_scale=mim_scale)


def recompensated(bias, old, new):
    """A corner's bias with another compensation and other line capacitors."""
    scale = bias.mim_scale
    return replace(
        bias, compensation_pf=new.compensation_pf * scale,
        compensation_kohm=new.compensation_segments * bias.segment_kohm,
        line_p_pf={code: value + (new.line_p_pf - old.line_p_pf) * scale for code, value in bias.line_p_pf.items()},
        line_n_pf={code: value + (new.line_n_pf - old.line_n_pf) * scale for code, value in bias.line_n_pf.items()})


def line_pole(bias, line, code):
    """Pole of the PMOS ("p") or NMOS ("n") gate line at a code, Hz."""
    gm_us = bias.gm_line_p_us if line == "p" else bias.gm_line_n_us
    capacitance_pf = (bias.line_p_pf if line == "p" else bias.line_n_pf)[code]
    return gm_us * 1e-6 / (2 * math.pi * capacitance_pf * 1e-12)


def core_at(bias, code, gm_factor=1.0, line_factor=1.0, second_factor=1.0, cp=PARASITIC_X):
    """Small-signal core at one code, from a corner's bias."""
    pole_p, pole_n = line_pole(bias, "p", code), line_pole(bias, "n", code)
    return model.Core(
        gm=bias.gm_us * 1e-6 * gm_factor, k=k_of(code), c=bias.c_main_pf * 1e-12, cn=PARASITIC_N,
        cc=bias.compensation_pf * 1e-12, rn=bias.compensation_kohm * 1e3, cp=cp,
        gx=units_on(code) * bias.gx_unit_us * 1e-6, gn=bias.gn_us * 1e-6,
        pole_p=pole_p * line_factor, pole_n=pole_n * line_factor,
        pole_2=bias.second_pole_hz * second_factor)


# Figures over corners, codes and the spread

def spread_cases(bias, codes=CODES):
    """Cores at every code and spread case of one corner."""
    seconds = (min(1.0, SECOND_POLE_FLOOR / bias.second_pole_hz), 1.0)
    for code in codes:
        for gm_factor in SPREAD_GM:
            for line_factor in SPREAD_LINE:
                for second in seconds:
                    for cp in SPREAD_X:
                        yield code, core_at(bias, code, gm_factor, line_factor, second, cp)


def damping_table(biases):
    """Least damping over codes at each corner, nominal and over the spread."""
    nominal, spread = {}, {}
    for bias in biases:
        nominal[bias.corner.name] = min(model.least_damping(core_at(bias, code))[0] for code in CODES)
        spread[bias.corner.name] = min(model.least_damping(core)[0] for _, core in spread_cases(bias))
    return nominal, spread


def margins_table(biases):
    """Phase margin at G = 8 and 64 at each corner."""
    return {(bias.corner.name, gain_of(code)): model.phase_margin(core_at(bias, code))[1]
            for bias in biases for code in (0, 7)}


def quality_table(biases, code=7):
    return {bias.corner.name: model.quality(core_at(bias, code)) for bias in biases}


def real_part_table(biases, code=7):
    return {bias.corner.name: model.real_part(core_at(bias, code)) * 1e6 for bias in biases}


def least_second_pole(bias, code=7, floor=0.4):
    """Lowest copy-path second pole (Hz) that keeps the damping at a corner and code at the floor."""
    low, high = 0.01, 1.0
    if model.least_damping(core_at(bias, code, second_factor=high))[0] < floor:
        return math.inf
    for _ in range(40):
        middle = math.sqrt(low * high)
        if model.least_damping(core_at(bias, code, second_factor=middle))[0] >= floor:
            high = middle
        else:
            low = middle
    return high * bias.second_pole_hz


# Device list

def mim_side(capacitance_pf, units):
    """Square unit side (um, 5 nm grid) whose array of units is nearest the capacitance."""
    best = None
    for side_nm in range(5000, 30000, 5):
        value = mim_cap.capacitance(side_nm, side_nm, units) / 1000
        if best is None or abs(value - capacitance_pf) < abs(best[1] - capacitance_pf):
            best = (side_nm, value)
    return best[0] / 1000, best[1]


def mim_units(capacitance_pf):
    return max(1, round(capacitance_pf / MIM_UNIT_PF))


def device_list(choice, trickle_devices):
    """Every device of the core: cell, name, kind, W, L, fingers, multiplier, role."""
    rows = []

    def add(cell, name, kind, w, l, multiplier, role, fingers=1, segments=None):
        row = {"cell": cell, "name": name, "kind": kind, "w": w, "l": l, "fingers": fingers,
               "multiplier": multiplier, "role": role}
        if segments is not None:
            row["segments"] = segments
        rows.append(row)

    # cap_array
    for name, value, role in (("CMAIN", 2.0, "capacitor between X (bottom plate) and N (top plate)"),
                              ("CCOMP", choice.compensation_pf, "compensation capacitor, N branch to VSS")):
        units = mim_units(value)
        side, _ = mim_side(value, units)
        add("cap_array", name, "cap_mim_m3_1", side, side, units, role)
    add("cap_array", "RCOMP", "res_high_po", *RESISTOR_SEGMENT, 1,
        "compensation resistor in series with CCOMP", segments=choice.compensation_segments)

    # gm_cell
    for side in ("A", "B"):
        add("gm_cell", f"MI{side}", "nfet_01v8", *FOLLOWER_INPUT, 1, "follower input", fingers=2)
        add("gm_cell", f"MS{side}", "nfet_01v8", *FOLLOWER_SHUNT, 1, "follower shunt")
        add("gm_cell", f"MO{side}", "nfet_01v8", *OUTPUT_MIRROR, 1, "output mirror of the shunt, 1:1")
        add("gm_cell", f"MC{side}", "pfet_01v8", *MIRROR, SOURCE_UNITS, "follower current source")
    add("gm_cell", "MQD", "pfet_01v8", *GM_PMOS_MIRROR, 1, "PMOS mirror diode, side B")
    add("gm_cell", "MQC", "pfet_01v8", *GM_PMOS_MIRROR, 1, "PMOS mirror copy into the NMOS line diode")
    add("gm_cell", "RDEG", "res_high_po", *RESISTOR_SEGMENT, 1, "degeneration resistor between the followers",
        segments=choice.degeneration_segments)
    if choice.drain_pf > 0:
        side, _ = mim_side(choice.drain_pf, 1)
        for name in ("A", "B"):
            add("gm_cell", f"CD{name}", "cap_mim_m3_1", side, side, 1,
                f"follower drain capacitor, D{name} (top plate) to VSS (bottom plate)")

    # mirror_bank
    for kind, letter in (("pfet_01v8", "P"), ("nfet_01v8", "N")):
        for suffix, count, role in (("X", X_UNITS, "X-side units"), ("N", 1, "N copy"),
                                    ("D", DIODE_UNITS, "gate-line diode")):
            add("mirror_bank", f"M{letter}{suffix}", kind, *MIRROR, count, f"{letter}MOS mirror, {role}")
            add("mirror_bank", f"M{letter}{suffix}C", kind, *CASCODE, count, f"{letter}MOS cascode, {role}")
    for name, value, role in (("CLP", choice.line_p_pf, "PMOS gate-line capacitor to VDD"),
                              ("CLN", choice.line_n_pf, "NMOS gate-line capacitor to VSS")):
        units = mim_units(value)
        side, _ = mim_side(value, units)
        add("mirror_bank", name, "cap_mim_m3_1", side, side, units, role)
    for bit in range(3):
        add("mirror_bank", f"MSP{bit}", "nfet_01v8", *SWITCH, 1, f"B{bit} group: passes VCP to its PMOS cascodes")
        add("mirror_bank", f"MUP{bit}", "pfet_01v8", *SWITCH, 1, f"B{bit} group: PMOS cascodes to VDD when off")
        add("mirror_bank", f"MGB{bit}", "nfet_01v8", *CASCODE_BIAS_N, 1, f"B{bit} group: its own VCN diode")
        add("mirror_bank", f"MGS{bit}", "pfet_01v8", *MIRROR, 1, f"B{bit} group: VCN diode source, one unit of the PMOS reference line")
        add("mirror_bank", f"MSN{bit}", "pfet_01v8", *SWITCH, 1, f"B{bit} group: switch at the VCN source's source")
        add("mirror_bank", f"MDN{bit}", "nfet_01v8", *SWITCH, 1, f"B{bit} group: NMOS cascodes to VSS when off")
        add("mirror_bank", f"MIN{bit}", "nfet_01v8", 1.0, 0.15, 1, f"B{bit} inverter")
        add("mirror_bank", f"MIP{bit}", "pfet_01v8", 2.0, 0.15, 1, f"B{bit} inverter")

    # bias
    add("bias", "MB1", "nfet_01v8", *MIRROR, REFERENCE_UNITS, "beta multiplier diode, NMOS reference line")
    add("bias", "MB2", "nfet_01v8", *MIRROR, REFERENCE_UNITS * MULTIPLIER_RATIO, "beta multiplier wide side")
    add("bias", "MB3", "pfet_01v8", *MIRROR, SOURCE_UNITS, "PMOS reference line diode")
    add("bias", "MB4", "pfet_01v8", *MIRROR, SOURCE_UNITS, "PMOS copy into MB1")
    add("bias", "RB", "res_high_po", *RESISTOR_SEGMENT, 1, "beta multiplier resistor", segments=choice.reference_segments)
    add("bias", "MVS", "pfet_01v8", *MIRROR, SOURCE_UNITS, "VREF branch source")
    add("bias", "MVR", "nfet_01v8", *FOLLOWER_INPUT, 1, "VREF replica of the follower input", fingers=2)
    add("bias", "RVR", "res_high_po", *RESISTOR_SEGMENT, 1, "VREF level below the replica", segments=choice.vref_segments)
    add("bias", "MCPB", "pfet_01v8", *choice.cascode_bias_p, 1, "VCP diode")
    add("bias", "MCPS", "nfet_01v8", *MIRROR, VCP_UNITS, "VCP sink, units of the NMOS reference line")
    add("bias", "MCNB", "nfet_01v8", *choice.cascode_bias_n, 1, "VCN diode")
    add("bias", "MCNS", "pfet_01v8", *MIRROR, 1, "VCN source, one unit of the PMOS reference line")
    add("bias", "MST", "nfet_01v8", 1.0, 1.0, 1, "start-up device, from the start-up supply pin into the NMOS reference line")
    add("bias", "MSS", "nfet_01v8", *MIRROR, 1, "start-up sense, one unit of the NMOS reference line")
    add("bias", "MTR", "pfet_01v8", 0.5, 20.0, trickle_devices,
        "start-up trickle, devices in series from the start-up supply pin, gates at VSS")

    # Names must be unique across the blocks
    names = [row["name"] for row in rows]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"device names repeat: {', '.join(repeated)}")
    return rows


# Compensation search

LINE_POLES_MHZ = (1.0, 1.25, 1.6, 2.0, 2.5, 3.0)
COMPENSATION_PF = (5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0)
COMPENSATION_SEGMENTS = (1, 2)


def line_capacitors(table, passives, choice, pole_hz):
    """Added line capacitors (pF) that put each line's pole at G = 64, tt_27 near pole_hz."""
    typical = corner_list.spec()[0]
    bare = evaluate(table, passives, typical, replace(choice, line_p_pf=0.0, line_n_pf=0.0))
    added = []
    for gm_us, own in ((bare.gm_line_p_us, bare.line_p_pf[7]), (bare.gm_line_n_us, bare.line_n_pf[7])):
        needed = gm_us * 1e-6 / (2 * math.pi * pole_hz) * 1e12 - own
        added.append(max(0.0, round(needed * 2) / 2))
    return added


def least_damping_until(biases, floor):
    """Least damping over corners, octave codes and the spread; stops early under floor."""
    least = math.inf
    for bias in biases:
        for code, core in spread_cases(bias):
            least = min(least, model.least_damping(core)[0])
            if least < floor:
                return least
    return least


def search(table, passives, base, places, progress=print):
    """Pick the compensation with the best least Q at G = 64 whose damping and margin hold over the spread."""
    start = [evaluate(table, passives, corner, base) for corner in places]
    candidates = []
    for pole in LINE_POLES_MHZ:
        line_p, line_n = line_capacitors(table, passives, base, pole * 1e6)
        for compensation in COMPENSATION_PF:
            for segments in COMPENSATION_SEGMENTS:
                choice = replace(base, compensation_pf=compensation, compensation_segments=segments,
                                 line_p_pf=line_p, line_n_pf=line_n)
                biases = [recompensated(bias, base, choice) for bias in start]
                quality = min(quality_table(biases).values())
                mim = compensation + line_p + line_n
                candidates.append((-quality, mim, choice, biases))
    candidates.sort(key=lambda item: item[:2])
    progress(f"sizing: {len(candidates)} compensations, tried in order of least Q")

    # First candidate in that order that holds damping and margin
    best = None
    for negative, mim, choice, biases in candidates:
        damping = least_damping_until(biases, BUDGET["damping"])
        if damping < BUDGET["damping"]:
            if best is None or damping > best[0]:
                best = (damping, choice)
            continue
        margin = min(margins_table(biases).values())
        progress(f"sizing: Cc {choice.compensation_pf} pF, Rn {choice.compensation_segments} segments, "
                 f"lines {choice.line_p_pf} and {choice.line_n_pf} pF: damping {damping:.3f}, "
                 f"margin {margin:.1f} deg, least Q {-negative:.1f}")
        if margin >= BUDGET["phase_margin_deg"]:
            return choice
    progress("sizing: no compensation holds the damping over the spread; keeping the best damping")
    return best[1]


# Parasitic and area estimates

def drain_capacitance(width):
    """Junction and overlap capacitance of one single-finger drain, farads."""
    area = width * DRAIN_LENGTH_UM * JUNCTION_AREA_FF_UM2
    perimeter = 2 * (width + DRAIN_LENGTH_UM) * JUNCTION_PERIMETER_FF_UM
    return (area + perimeter + width * OVERLAP_FF_UM) * 1e-15


def parasitic_n_estimate(table, bias):
    """Capacitance at N besides C and the branch: N copy drains, half the follower input, wiring."""
    follower = gate_capacitance(table, "nfet_01v8", bias.corner.name, FOLLOWER_INPUT, bias.reference_ua)
    return 2 * drain_capacitance(CASCODE[0]) + 0.5 * follower + WIRING_N


def parasitic_x_estimate(table, bias):
    """Fixed capacitance at X: every X unit's two cascode drains, the MIM bottom plate, wiring."""
    side, _ = mim_side(2.0, mim_units(2.0))
    plate = mim_units(2.0) * (side + 2) ** 2 * PLATE_FF_UM2 * 1e-15
    return 2 * X_UNITS * drain_capacitance(CASCODE[0]) + plate + WIRING_X


def mos_footprint(w, l):
    """Drawn area of one single-finger MOS with its contacts and share of tap, um2."""
    return (w + 2.0) * (l + 1.6)


def area_estimate(choice, stacked=True):
    """Block area, um2: devices and resistors with routing and rings, and the MIM over them or beside them.

    The MIM arrays sit between met3 and met4, so they can be placed over the
    mirror bank and the bias, which the layout plan does.
    """
    devices_um2, mim_um2 = 0.0, 0.0
    for row in device_list(choice, TRICKLE_DEVICES):
        if row["kind"] == "cap_mim_m3_1":
            mim_um2 += row["multiplier"] * (row["w"] + 2.0) ** 2
        elif row["kind"] == "res_high_po":
            devices_um2 += row["segments"] * (row["w"] + 1.5) * (row["l"] + 2.5)
        else:
            devices_um2 += row["multiplier"] * mos_footprint(row["w"], row["l"])
    if stacked:
        return 1.1 * max(2.0 * devices_um2, 1.2 * mim_um2)
    return 2.0 * devices_um2 + 1.2 * mim_um2
