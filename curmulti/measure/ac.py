"""AC bench post: C_eq, Q, code ratios, flatness and Cp."""

import sys

import numpy

from curmulti.measure import admittance
from curmulti.measure.guard import Guard
from curmulti.measure.readings import (GAINS, MeasureError, number, post, read_text,
                                       split_points)

# Sweep ends, Hz
SWEEP_HZ = (1e3, 100e3)


def sweep(lines, gain, ends=SWEEP_HZ):
    """One code's (Hz, complex value) rows, checked to rise through the sweep once from end to end."""
    rows = []
    for line in lines:
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"G = {gain}: row '{line.strip()}' does not hold Hz, Re and Im")
        hz, real, imag = (number(field, f"G = {gain} row") for field in fields)
        rows.append((hz, complex(real, imag)))
    if not rows:
        raise MeasureError(f"G = {gain}: no rows")

    # Refuse a repeated or falling frequency. Rows closer than the grid tolerance count as one,
    # since at_frequency could take either.
    for (previous, _), (hz, _) in zip(rows, rows[1:]):
        if abs(hz - previous) <= admittance.GRID_TOLERANCE * abs(previous):
            raise MeasureError(f"G = {gain}: {hz:g} Hz appears twice")
        if hz < previous:
            raise MeasureError(f"G = {gain}: the sweep falls from {previous:g} Hz to {hz:g} Hz")

    # Check the ends
    for end, hz in zip(ends, (rows[0][0], rows[-1][0])):
        if abs(hz / end - 1) > admittance.GRID_TOLERANCE:
            raise MeasureError(f"G = {gain}: sweep ends at {hz:g} Hz, not {end:g} Hz")
    return rows


def figures(run_folder):
    """Every figure of one run, as name to a number or a failure's reason."""
    guard = Guard(run_folder, "ac")
    path = f"{run_folder}/ac_points.txt"
    blocks = split_points(read_text(path), "ac", path)
    results = {}
    ceq, flat = {}, {}

    # Read C_eq and Q at 10 kHz, and the flatness, code by code
    for gain in GAINS:
        try:
            guard.require(gain)
            if gain not in blocks:
                raise MeasureError(f"no sweep for G = {gain}")
            rows = sweep(blocks[gain], gain)
            hz, value = admittance.at_frequency(rows)
            ceq[gain], results[f"q_g{gain}"] = admittance.measure(hz, value)
            results[f"ceq_g{gain}_pf"] = ceq[gain]
            flat[gain] = max(abs(admittance.measure(f, y)[0] / ceq[gain] - 1) for f, y in rows) * 100
        except MeasureError as error:
            results[f"ceq_g{gain}_pf"] = results[f"q_g{gain}"] = str(error)
            ceq[gain] = flat[gain] = str(error)

    # Derive the code ratios, flatness and fitted Cp from the codes that read
    for high, low in ((16, 8), (32, 16), (64, 32)):
        bad = [ceq[g] for g in (high, low) if isinstance(ceq[g], str)]
        results[f"ratio_{high}_{low}"] = bad[0] if bad else ceq[high] / ceq[low]
    bad = [flat[g] for g in GAINS if isinstance(flat[g], str)]
    results["flat_dev_pct"] = bad[0] if bad else max(flat.values())
    if bad:
        results["c_fit_pf"] = results["cp_fit_pf"] = bad[0]
    else:
        slope, intercept = numpy.polyfit(numpy.array(GAINS, float), [ceq[g] for g in GAINS], 1)
        results["c_fit_pf"], results["cp_fit_pf"] = float(slope), float(intercept)
    return results


if __name__ == "__main__":
    sys.exit(post("ac", figures, sys.argv))
