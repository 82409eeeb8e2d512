"""Harmonics of a fixed-step periodic record."""

import numpy as np

from curmulti.measure.readings import MeasureError, number, read_text

# Largest spread of a fixed time step, relative to the step
STEP_TOLERANCE = 1e-6

# Highest harmonic that a THD reading takes: the fundamental and nine more
HIGHEST = 10


def table(path, names):
    """A wrdata table with its header line, as arrays by column; every name must be a column."""
    return columns(read_text(path).splitlines(), names, path)


def columns(lines, names, path):
    """The lines of one wrdata table with its header line, as arrays by column."""
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    if header[0] != "time":
        raise MeasureError(f"{path}: the header does not begin with time: '{lines[0].strip()}'")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for count, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}, line {count}: {len(words)} values, the header names {len(header)}")
        rows.append([number(word, f"{path}, line {count}") for word in words])
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    values = np.array(rows).T
    return {name: values[index] for index, name in enumerate(header)}


def periods(times, frequency, settle):
    """The slice of samples over the whole periods after settle, and their count.

    The record must have a fixed step with a whole number of steps a period, and must end a
    whole number of periods after settle.
    """
    steps = np.diff(times)
    step = steps[0]
    if step <= 0 or np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise MeasureError("the time step is not fixed")
    per_period = 1.0 / (frequency * step)
    if abs(per_period - round(per_period)) > 1e-6 * per_period:
        raise MeasureError(f"{per_period:.6g} steps a period, not a whole number")
    per_period = int(round(per_period))
    start = (settle - times[0]) / step
    if start < -1e-6 or abs(start - round(start)) > 1e-6:
        raise MeasureError(f"settling time {settle:g} s is not on the record's grid")
    start = int(round(start))
    after = len(times) - 1 - start
    count = after // per_period
    if count < 1 or after != count * per_period:
        raise MeasureError(f"the record after settling holds {after / per_period:.4g} periods, "
                           f"not a whole number of at least one")
    return slice(start, start + count * per_period), count


def phasors(values, count, highest=HIGHEST):
    """Peak amplitudes of harmonics 0 to highest of samples over count whole periods, endpoint left out."""
    samples = len(values)
    if samples <= 2 * highest * count:
        raise MeasureError(f"{samples} samples over {count} periods cannot resolve harmonic {highest}")
    spectrum = np.fft.rfft(values) / samples
    found = 2 * spectrum[[harmonic * count for harmonic in range(highest + 1)]]
    found[0] /= 2
    return found


def thd_db(values, count, highest=HIGHEST):
    """THD in dB of harmonics 2 to highest over the fundamental; highest must be at least 10."""
    if highest < HIGHEST:
        raise MeasureError(f"THD over harmonics 2 to {highest}, fewer than nine")
    found = phasors(values, count, highest)
    fundamental = abs(found[1])
    if fundamental == 0:
        raise MeasureError("no fundamental")
    rest = np.sqrt(np.sum(np.abs(found[2:]) ** 2))
    if rest == 0:
        raise MeasureError("no harmonic content at all, so THD has no finite value")
    return 20 * np.log10(rest / fundamental)
