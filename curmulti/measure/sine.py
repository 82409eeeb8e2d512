"""sine bench post: THD of the terminal current, and C_eq and Q from its phase."""

import sys

from curmulti.blocks import sheets
from curmulti.measure import admittance, harmonics
from curmulti.measure.ac import sweep
from curmulti.measure.guard import Guard
from curmulti.measure.readings import (OCTAVE_GAINS, MeasureError, assignments, post, read_text,
                                       split_points)

FREQUENCY = sheets.SINE_HZ

# Columns of the record: the drive at X, and the current of its source (out of X)
VOLTAGE, CURRENT = "v(x)", "i(vx)"

# Drive amplitude, V, and the largest error of the record's fundamental from it
DRIVE_V = sheets.SINE_AMPLITUDE_V
DRIVE_TOLERANCE = 0.01

# Largest distance of the record's mean from vdd/2, V
CENTRE_TOLERANCE_V = 0.005

# Largest relative error of the record's step from the form's
STEP_TOLERANCE = 1e-6

FORM_NAMES = ("step_s", "settle_s", "periods")


def read_form(path):
    """The form's step, settling time and count of periods, as the deck wrote them."""
    found = assignments([line for line in read_text(path).splitlines() if line.strip()], path)
    if sorted(found) != sorted(FORM_NAMES):
        raise MeasureError(f"{path}: holds {', '.join(sorted(found)) or 'nothing'}, not {', '.join(FORM_NAMES)}")
    periods = found["periods"]
    if periods < 1 or periods != int(periods):
        raise MeasureError(f"{path}: {periods:g} periods, not a whole number of at least one")
    if found["step_s"] <= 0 or found["settle_s"] < 0:
        raise MeasureError(f"{path}: step {found['step_s']:g} s or settling {found['settle_s']:g} s out of range")
    return found["step_s"], found["settle_s"], int(periods)


def transient(lines, gain, form, vdd):
    """THD and the admittance of the fundamental of one code's record, as (THD dB, Y1)."""
    step, settle, periods = form
    record = harmonics.columns(lines, (VOLTAGE, CURRENT), f"transient at G = {gain}")
    times = record["time"]
    window, count = harmonics.periods(times, FREQUENCY, settle)
    if abs((times[1] - times[0]) / step - 1) > STEP_TOLERANCE:
        raise MeasureError(f"G = {gain}: step {times[1] - times[0]:g} s, the form's is {step:g} s")
    if count != periods:
        raise MeasureError(f"G = {gain}: {count} periods after settling, the form's is {periods}")

    # Take the drive and the current into X over the whole periods
    drive = record[VOLTAGE][window]
    current = -record[CURRENT][window]
    volts = harmonics.phasors(drive, count)
    if abs(abs(volts[1]) / DRIVE_V - 1) > DRIVE_TOLERANCE:
        raise MeasureError(f"G = {gain}: drive amplitude {abs(volts[1]):.4f} V, not {DRIVE_V} V")
    if abs(volts[0].real - vdd / 2) > CENTRE_TOLERANCE_V:
        raise MeasureError(f"G = {gain}: drive centred at {volts[0].real:.4f} V, not vdd/2 = {vdd / 2:.4f} V")
    amps = harmonics.phasors(current, count)
    return float(harmonics.thd_db(current, count)), complex(amps[1] / volts[1])


def deviation_pct(found, reference):
    """Absolute deviation in percent of a reading from its reference, signs kept."""
    return abs(found / reference - 1) * 100


def crosscheck(hz, ac_value, y1, gain):
    """C_eq and Q of the AC point and of the transient's fundamental, and their deviations."""
    ceq, q = admittance.measure(hz, ac_value)
    ceq_tran = admittance.ceq_farad(FREQUENCY, y1) * 1e12
    q_tran = admittance.quality(y1)
    return {f"xcheck_ceq_g{gain}_pct": deviation_pct(ceq_tran, ceq), f"xcheck_q_g{gain}_pct": deviation_pct(q_tran, q),
            f"ceq_ac_g{gain}_pf": ceq, f"ceq_tran_g{gain}_pf": ceq_tran, f"q_ac_g{gain}": q, f"q_tran_g{gain}": q_tran}


def figures(run_folder):
    """Every figure of one run, as name to a number or a failure's reason."""
    guard = Guard(run_folder, "sine")
    form = read_form(f"{run_folder}/sine_form.txt")
    path = f"{run_folder}/sine_points.txt"
    points = split_points(read_text(path), "sine", path)
    path = f"{run_folder}/sine_tran.txt"
    records = split_points(read_text(path), "sine", path)
    results = {}

    # Read each octave code at its own operating point
    for gain in OCTAVE_GAINS:
        try:
            guard.require(gain)
            if gain not in points:
                raise MeasureError(f"no AC point for G = {gain}")
            if gain not in records:
                raise MeasureError(f"no transient for G = {gain}")
            hz, value = admittance.at_frequency(sweep(points[gain], gain, ends=(FREQUENCY, FREQUENCY)))
            thd, y1 = transient(records[gain], gain, form, guard.points[gain]["vdd"])
            results[f"thd_g{gain}_db"] = thd
            results.update(crosscheck(hz, value, y1, gain))
        except MeasureError as error:
            for name in (f"thd_g{gain}_db", f"xcheck_ceq_g{gain}_pct", f"xcheck_q_g{gain}_pct"):
                results[name] = str(error)
    return results


if __name__ == "__main__":
    sys.exit(post("sine", figures, sys.argv))
