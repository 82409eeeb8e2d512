"""Loop bench post: phase margin of the loop at N from the Tian probe."""

import re
import sys

import numpy as np

from curmulti.measure.guard import Guard
from curmulti.measure.readings import MeasureError, number, post, read_text

# Codes of the loop bench by gain, and the probe's sweep ends in Hz
LOOP_GAINS = (8, 64)
SWEEP_HZ = (1.0, 1e9)
RUNS = ("voltage", "current")

# Largest distance of the phase at the sweep's first point from 0 (right sense) or 180 degrees
# (wrong sense), degrees. The design lags under 2 degrees at 1 Hz. A loop of the other sense passes
# only with 165 degrees of lag at the first point, which needs two poles far under it.
SENSE_TOLERANCE_DEG = 15

# Bench nets of N and VREF
NODES = ("n", "vref")

# Relative tolerance of a frequency against the sweep's ends and against the other run's grid
GRID_TOLERANCE = 1e-6

HEADER = re.compile(r"point g(\d+) (voltage|current)")


def tables(text, path):
    """The probe's rows by (gain, run): Hz, V(ncopy), V(n) and I(VPROBE)."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != "bench loop":
        raise MeasureError(f"{path}: does not begin with 'bench loop'")
    found, current = {}, None
    for line in lines[1:]:
        if not line.strip():
            continue
        match = HEADER.fullmatch(line.strip())
        if match:
            current = (int(match.group(1)), match.group(2))
            if current in found:
                raise MeasureError(f"{path}: point g{current[0]} {current[1]} appears twice")
            found[current] = []
            continue
        if current is None:
            raise MeasureError(f"{path}: line before the first point: {line.strip()}")
        fields = line.split()
        if len(fields) != 7:
            raise MeasureError(f"{path}: G = {current[0]} {current[1]} row '{line.strip()}' "
                               "does not hold Hz and three complex values")
        values = [number(field, f"G = {current[0]} {current[1]} row") for field in fields]
        found[current].append((values[0], complex(values[1], values[2]), complex(values[3], values[4]),
                               complex(values[5], values[6])))
    return found


def probe_sweep(voltage, current):
    """The frequencies of the two probe runs, checked to be one rising sweep from end to end."""
    if not voltage or not current:
        raise MeasureError("a probe run has no rows")
    if len(voltage) != len(current):
        raise MeasureError(f"the probe runs hold {len(voltage)} and {len(current)} rows")
    frequency = np.array([row[0] for row in voltage])
    other = np.array([row[0] for row in current])
    if np.any(np.abs(other / frequency - 1) > GRID_TOLERANCE):
        raise MeasureError("the probe runs are on different frequencies")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the probe's sweep does not rise")
    for end, hz in zip(SWEEP_HZ, (frequency[0], frequency[-1])):
        if abs(hz / end - 1) > GRID_TOLERANCE:
            raise MeasureError(f"the probe's sweep ends at {hz:g} Hz, not {end:g} Hz")
    return frequency


def loop_gain(voltage, current):
    """Loop gain T at each frequency from the two probe runs.

    The voltage run gives Tv = -V(ncopy)/V(n), and the current run, with 1 A into ncopy, gives
    Ti = (1 - I)/I, where I is the probe's current into n. T = (Tv Ti - 1)/(Tv + Ti + 2).
    """
    frequency = probe_sweep(voltage, current)
    output, loop_input = np.array([row[1] for row in voltage]), np.array([row[2] for row in voltage])
    probe = np.array([row[3] for row in current])
    if np.any(loop_input == 0) or np.any(probe == 0):
        raise MeasureError("a probe reading is zero")
    voltage_ratio = -output / loop_input
    current_ratio = (1 - probe) / probe
    return frequency, (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def start_phase(frequency, gain):
    """Phase of the loop gain at the sweep's first point, degrees, once it shows the right sense."""
    phase = float(np.degrees(np.angle(gain[0])))
    where = f"the loop gain's phase at {frequency[0]:g} Hz is {phase:.1f} degrees"
    if 180 - abs(phase) <= SENSE_TOLERANCE_DEG:
        raise MeasureError(f"{where}, within {SENSE_TOLERANCE_DEG:g} degrees of 180, so the loop has the wrong sense")
    if abs(phase) > SENSE_TOLERANCE_DEG:
        raise MeasureError(f"{where}, over {SENSE_TOLERANCE_DEG:g} degrees from both 0 and 180, "
                           "so the loop's sense cannot be told there")
    return phase


def margin(frequency, gain):
    """Unity-gain frequency (Hz) and phase margin (degrees) of a loop gain over a rising sweep.

    The phase at the first point must lie near 0 degrees (negative feedback), and the margin is
    180 degrees plus the phase at the crossing, unwrapped from there, so an unstable loop reads a
    negative margin. The magnitude must start above 1 and cross 1 exactly once.
    """
    start_phase(frequency, gain)
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, not above 1")
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    rises = np.nonzero((magnitude[:-1] <= 1) & (magnitude[1:] > 1))[0]
    if len(crossings) != 1 or len(rises):
        raise MeasureError(f"the loop gain crosses 1 going down {len(crossings)} times and going up {len(rises)} times")

    # Interpolate the crossing in log magnitude over log frequency
    index = crossings[0]
    low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
    share = low / (low - high)
    unity = np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index]))
    return float(unity), float(180 + phase[index] + share * (phase[index + 1] - phase[index]))


def figures(run_folder):
    """Every figure of one run, as name to a number or a failure's reason."""
    guard = Guard(run_folder, "loop", NODES)
    path = f"{run_folder}/loop_points.txt"
    found = tables(read_text(path), path)
    results = {}
    for gain in LOOP_GAINS:
        try:
            guard.require(gain)
            missing = [run for run in RUNS if (gain, run) not in found]
            if missing:
                raise MeasureError(f"no {' or '.join(missing)} probe run for G = {gain}")
            frequency, loop_transfer = loop_gain(found[gain, "voltage"], found[gain, "current"])
            unity, phase_margin = margin(frequency, loop_transfer)
            print(f"loop post: G = {gain}: phase at {frequency[0]:g} Hz {start_phase(frequency, loop_transfer):.2f} "
                  f"degrees, unity gain at {unity / 1e3:.4g} kHz, phase margin {phase_margin:.2f} degrees")
            results[f"pm_g{gain}_deg"], results[f"unity_g{gain}_khz"] = phase_margin, unity / 1e3
        except MeasureError as error:
            results[f"pm_g{gain}_deg"] = results[f"unity_g{gain}_khz"] = str(error)
    return results


if __name__ == "__main__":
    sys.exit(post("loop", figures, sys.argv))
