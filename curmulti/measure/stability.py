"""Stability benches against each other and against the sizing."""

import os
import sys

import numpy as np
from numpy.polynomial import polynomial

from curmulti.measure import loop, vectfit, xdrive
from curmulti.measure.xdrive import describe
from curmulti.measure.ac import sweep
from curmulti.measure.predictions import ROOT, commit, simulate
from curmulti.measure.readings import MeasureError, read_text, split_points
from curmulti.sizing import corners, design, devices, model, report

OUTPUT = os.path.join(ROOT, "doc", "stability.md")
COMMAND = "python3 -m curmulti.measure.stability"
CORNER = "tt_27"
GAIN, CODE = 64, 7

# DC path of the xdrive bench, S
DC_CONDUCTANCE = 1e-6

# Closed-loop poles under this frequency are held to an admittance pole, Hz
COMPARED_BELOW = 30e6

# Largest relative distance in frequency, and difference in damping, of a matched pair
MATCH_FREQUENCY = 0.02
MATCH_DAMPING = 0.02

# Fit bound of the copy path's transfer, which is solved from two runs and carries their rounding
COPY_BOUND = 1e-4

# A zero this close to a pole, relatively, cancels it
DOUBLET = 0.1


def mhz(pole):
    return abs(pole) / vectfit.TWO_PI / 1e6


def two_port(voltage, current):
    """Frequencies and the admittances y11, y12, y21, y22 of the loop seen from the probe.

    Port 1 is ncopy and port 2 is n, each current taken into the blocks. The voltage run puts
    -I and I into the ports, and the current run 1 - I and I.
    """
    frequency = loop.probe_sweep(voltage, current)
    first = np.array([row[1:] for row in voltage]).T
    second = np.array([row[1:] for row in current]).T
    (v1a, v2a, ia), (v1b, v2b, ib) = first, second
    into_1a, into_2a, into_1b, into_2b = -ia, ia, 1 - ib, ib
    det = v1a * v2b - v1b * v2a
    if np.any(det == 0):
        raise MeasureError("the two probe runs do not fix the two-port")
    y11 = (into_1a * v2b - into_1b * v2a) / det
    y12 = (into_1b * v1a - into_1a * v1b) / det
    y21 = (into_2a * v2b - into_2b * v2a) / det
    y22 = (into_2b * v1a - into_2a * v1b) / det
    return frequency, y11, y12, y21, y22


def upper_sorted(poles):
    return np.array(sorted((pole for pole in poles if pole.imag >= 0), key=abs))


def band_poles(frequency, values, ends, bound=xdrive.FIT_BOUND):
    """The fit of least order within bound over the band, and its poles in the band over the bound."""
    inside = (frequency >= ends[0] * (1 - 1e-9)) & (frequency <= ends[1] * (1 + 1e-9))
    fitted = vectfit.lowest_fit(frequency[inside], values[inside], bound, xdrive.ORDERS)
    judged, _ = xdrive.judged_poles(fitted, frequency[inside], values[inside], ends, bound)
    return fitted, upper_sorted(judged)


def swept_poles(frequency, values):
    """The poles that the xdrive post would judge in a table over the xdrive bench's sweep."""
    ends = xdrive.SWEEP_HZ
    inside = (frequency >= ends[0] * (1 - 1e-9)) & (frequency <= ends[1] * (1 + 1e-9))
    if abs(frequency[inside][0] / ends[0] - 1) > 1e-6 or abs(frequency[inside][-1] / ends[1] - 1) > 1e-6:
        raise MeasureError(f"the table does not span {ends[0]:g} Hz to {ends[1]:g} Hz")
    return upper_sorted(xdrive.modes(frequency[inside], values[inside]).judged)


def zeros(fitted):
    """Zeros of a fitted fitted, from its numerator over the product of its poles."""
    scale = vectfit.TWO_PI * 1e6
    poles, residues = fitted.poles / scale, fitted.residues / scale
    numerator = fitted.constant * polynomial.polyfromroots(poles)
    for index in range(len(poles)):
        numerator = polynomial.polyadd(numerator, residues[index] * polynomial.polyfromroots(np.delete(poles, index)))
    return polynomial.polyroots(polynomial.polytrim(numerator, 0)) * scale


def uncancelled(fitted, poles):
    """The poles that no zero within DOUBLET of them cancels."""
    found = zeros(fitted)
    return [pole for pole in poles if not any(abs(zero - pole) <= DOUBLET * abs(pole) for zero in found)]


def upper(pole):
    return complex(pole.real, abs(pole.imag))


def nearest(pole, others):
    """The pole of others nearest in the upper half plane."""
    if len(others) == 0:
        raise MeasureError(f"no pole to match {describe(pole)}")
    return others[int(np.argmin([abs(upper(other) - upper(pole)) for other in others]))]


def matches(loop_poles, admittance_poles):
    """Each closed-loop pole under COMPARED_BELOW and the least damped one, with its nearest admittance pole."""
    compared = [pole for pole in loop_poles if mhz(pole) * 1e6 < COMPARED_BELOW]
    least = vectfit.least_damping(loop_poles)[1]
    if least not in compared:
        compared.append(least)
    pairs = []
    for pole in compared:
        other = nearest(pole, admittance_poles)
        pairs.append((pole, other, abs(other) / abs(pole) - 1, vectfit.damping(other) - vectfit.damping(pole)))
    return pairs


def mismatched(pairs):
    """The pairs that differ by more than the match limits."""
    return [pair for pair in pairs if abs(pair[2]) > MATCH_FREQUENCY or abs(pair[3]) > MATCH_DAMPING]


def predicted():
    """The sizing's core at the typical corner and G = 64: least damping, its pole and the margin."""
    table, passives = devices.read(), devices.read_passives()
    choice = report.read_choice(os.path.join(ROOT, "curmulti", "sizing", "sizes.toml"))
    corner = next(corner for corner in corners.spec() if corner.name == CORNER)
    bias = design.evaluate(table, passives, corner, choice)
    core = design.core_at(bias, CODE)
    zeta, pole = model.least_damping(core)
    return {"damping": zeta, "pole": pole, "margin": model.phase_margin(core)[1],
            "second_pole_hz": bias.second_pole_hz}


def figures(xdrive_folder, loop_folder):
    """Every compared figure from the two benches' run folders at the typical corner."""
    path = os.path.join(xdrive_folder, "xdrive_points.txt")
    blocks = split_points(read_text(path), "xdrive", path)
    if GAIN not in blocks:
        raise MeasureError(f"{path}: no table for G = {GAIN}")
    rows = sweep(blocks[GAIN], GAIN, xdrive.SWEEP_HZ)
    frequency = np.array([hz for hz, _ in rows])
    impedance = np.array([value for _, value in rows])

    # Fit the impedance, and the admittance of the block alone
    impedance_poles = swept_poles(frequency, impedance)
    admittance_poles = swept_poles(frequency, 1 / impedance - DC_CONDUCTANCE)

    # Fit the closed loop at N and the copy path from the probe runs
    path = os.path.join(loop_folder, "loop_points.txt")
    found = loop.tables(read_text(path), path)
    if (GAIN, "voltage") not in found or (GAIN, "current") not in found:
        raise MeasureError(f"{path}: no probe runs for G = {GAIN}")
    voltage, current = found[GAIN, "voltage"], found[GAIN, "current"]
    probe_frequency, y11, y12, y21, y22 = two_port(voltage, current)
    closed_poles = swept_poles(probe_frequency, 1 / (y11 + y12 + y21 + y22))
    copy_fit, copy_poles = band_poles(probe_frequency, -y12, (loop.SWEEP_HZ[0], xdrive.BAND_HZ[1]), COPY_BOUND)
    copy_kept = uncancelled(copy_fit, copy_poles)
    if len(copy_kept) < 2:
        raise MeasureError("the copy path shows no second pole in the band")
    return {
        "impedance_poles": impedance_poles, "admittance_poles": admittance_poles,
        "closed_poles": closed_poles, "pairs": matches(closed_poles, admittance_poles),
        "copy_poles": copy_poles, "copy_zeros": zeros(copy_fit), "copy_kept": copy_kept,
        "least": vectfit.least_damping(impedance_poles),
        "margin": loop.margin(*loop.loop_gain(voltage, current))[1],
    }


def miss_lines(bad):
    """A paragraph naming the pairs outside the limits, or nothing."""
    if not bad:
        return []
    names = ", ".join(f"{describe(pole)} against {describe(other)}" for pole, other, _, _ in bad)
    return [f"Outside these limits: {names}. tests/test_stability.py lists the comparison as a miss.", ""]


def least_sentence(least_pole, resonance):
    """Whether the schematic's least damped mode is the resonance that the sizing's model holds."""
    if least_pole == resonance:
        return ("The least damped mode of the schematic is the resonance at X, the mode that the sizing's model "
                "also holds. The resonance row sets the model's least damped pole beside the schematic's pole "
                "nearest to it.")
    return (f"The least damped mode of the schematic lies at {mhz(least_pole):.4g} MHz, and the sizing's model, "
            "which holds C, Cn, Cp, the branch at N, the two gate lines and one second pole, has no such mode. "
            "The resonance row sets the model's least damped pole beside the schematic's pole nearest to it.")


def text(found, sizing, made_at):
    """The stability document."""
    least, least_pole = found["least"]
    resonance = nearest(sizing["pole"], found["impedance_poles"])
    lines = [
        "# Stability at the typical corner",
        "",
        f"This page is generated; do not edit it. `{COMMAND}` made it at commit {made_at} from "
        f"`signoff sim` runs of the xdrive and loop benches at {CORNER} on the schematic, G = {GAIN}, "
        "and from the sizing's small-signal model at the same corner.",
        "",
        "With X held, the closed-loop poles of the loop at N are also poles of the admittance at X. "
        "The loop bench gives them as the poles of the impedance at the probe's joined node, solved from "
        "its two runs, and the xdrive bench as the poles of its impedance table turned into the block's "
        "admittance (1/Z less the 1 MOhm). Each table is fitted as the xdrive post fits it: the vector fit "
        f"of least order within a relative error of {xdrive.FIT_BOUND:g} from {xdrive.SWEEP_HZ[0] / 1e3:g} kHz "
        f"to {xdrive.SWEEP_HZ[1] / 1e9:g} GHz, with the poles from {xdrive.BAND_HZ[0] / 1e3:g} kHz to "
        f"{xdrive.BAND_HZ[1] / 1e6:g} MHz judged where a fit of the table cut at "
        f"{xdrive.CONFIRM_TOP_HZ / 1e6:g} MHz finds them too.",
        "",
        "| Closed-loop pole (loop bench) | Admittance pole (xdrive bench) | Frequency | Damping |",
        "|---|---|---|---|",
    ]
    for pole, other, frequency, damping in found["pairs"]:
        lines.append(f"| {describe(pole)} | {describe(other)} | {frequency * 100:+.2f}% | {damping:+.3f} |")
    lines += [
        "",
        f"A pair passes within {MATCH_FREQUENCY * 100:g}% in frequency and {MATCH_DAMPING:g} in damping; "
        f"the poles under {COMPARED_BELOW / 1e6:g} MHz and the least damped one are compared. The real "
        "poles above that lie in pole and zero pairs that the two fits place differently.",
        "",
        *miss_lines(mismatched(found["pairs"])),
        "## Against the sizing",
        "",
        "| Figure | Sizing | Schematic |",
        "|---|---|---|",
        f"| Resonance at X, G = {GAIN} | {describe(sizing['pole'])} | {describe(resonance)} |",
        f"| Least damping at X, G = {GAIN} | {sizing['damping']:.3f} | {least:.3f} at {mhz(least_pole):.4g} MHz |",
        f"| Phase margin at N, G = {GAIN} | {sizing['margin']:.1f} deg | {found['margin']:.1f} deg |",
        f"| Copy path's second pole | {sizing['second_pole_hz'] / 1e6:.4g} MHz | "
        f"{describe(found['copy_kept'][1])} |",
        "",
        least_sentence(least_pole, resonance),
        "",
        "The copy path is the transfer from N to the N copy's current (-y12 of the probe's two-port), "
        f"fitted within {COPY_BOUND:g}. Its first pole is the gate lines'. The second pole is the next one "
        f"that no zero within {DOUBLET * 100:g}% cancels.",
        "",
        "| Copy path poles in the band | Zeros |",
        "|---|---|",
        f"| {', '.join(describe(pole) for pole in found['copy_poles'])} | "
        f"{', '.join(describe(zero) for zero in sorted(found['copy_zeros'], key=abs) if zero.imag >= 0)} |",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    output = argv[1] if len(argv) > 1 else OUTPUT
    made_at = commit()
    xdrive_folder = os.path.join(simulate("xdrive", 0), "xdrive", CORNER)
    loop_folder = os.path.join(simulate("loop", 0), "loop", CORNER)
    found = figures(xdrive_folder, loop_folder)
    bad = mismatched(found["pairs"])
    with open(output, "w") as handle:
        handle.write(text(found, predicted(), made_at))
    print(f"stability: wrote {output}")
    for pole, other, frequency, damping in bad:
        print(f"stability: {describe(pole)} against {describe(other)} differs by {frequency * 100:+.2f}% "
              f"and {damping:+.3f}")
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"stability: {error}")
        sys.exit(1)
