"""Loop bench post and Tian probe."""

import os

import numpy as np
import pytest

from curmulti import spice
from curmulti.measure import loop
from curmulti.measure.readings import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
VREF = 0.94

# Hand calculation of tests/cases/loop_ideal.spice. With ncopy and n one node, the loop is
#   T(f) = A0 / ((1 + j f/f1) (1 + j f/f2)),  A0 = gm1 R1 gm2 R2 = 1m * 100k * 1m * 10k = 1000,
#   f1 = 1 / (2 pi R1 C1),  f2 = 1 / (2 pi R2 (C2 + Cn)) = 1 / (2 pi * 10k * 16p) = 994.72 kHz.
# |T(fu)| = 1 is a quadratic in fu^2:
#   fu^4 / (f1 f2)^2 + fu^2 (1/f1^2 + 1/f2^2) + 1 - A0^2 = 0,
# and the phase margin is 180 - atan(fu/f1) - atan(fu/f2).
#   G = 8,  C1 = 1.2 nF: f1 = 1.3263 kHz, fu = 956.17 kHz, margin = 180 - 89.92 - 43.87 = 46.21 degrees
#   G = 64, C1 = 6.4 nF: f1 = 248.68 Hz,  fu = 241.65 kHz, margin = 180 - 89.94 - 13.65 = 76.40 degrees
# The voltage run alone is off: VPROBE also charges Cn from ncopy, so Tv = A Z2 + Z2/Zn, which
# reads 60.8 and 82.0 degrees.
HAND = {8: (956.17, 46.21), 64: (241.65, 76.40)}

# Probe grid, 40 points a decade from 1 Hz to 1 GHz
GRID = np.logspace(0, 9, 361)


@pytest.fixture(scope="module")
def points(tmp_path_factory):
    """Run the ideal loop once; return the text of its loop_points.txt."""
    folder = tmp_path_factory.mktemp("loop_ideal")
    with open(os.path.join(CASES, "loop_ideal.spice")) as handle:
        text = handle.read().replace("{ROOT}", spice.ROOT)
    print("running the ideal loop through probe.spice")
    _, errors, output = spice.run("loop_ideal", text, str(folder))
    assert not errors, output
    return (folder / "loop_points.txt").read_text()


def write_run(folder, points, offsets=None, drop_guard=()):
    """Write a loop run folder: guard lines, op points and the probe's table."""
    offsets = offsets or {}
    log, op = [], ["bench loop"]
    for gain in loop.LOOP_GAINS:
        offset = offsets.get(gain, 0.0004)
        if gain not in drop_guard:
            log.append(f"guard_g{gain} = {abs(offset):.6g}")
        op += [f"point g{gain}", f"vdd = {VDD}", f"vref = {VREF}", f"n = {VREF + offset:.6g}",
               "a = 0", "vprobe#branch = 0"]
    (folder / "run.log").write_text("\n".join(log) + "\n")
    (folder / "op_points.txt").write_text("\n".join(op) + "\n")
    (folder / "loop_points.txt").write_text(points)
    return str(folder)


def blocks(points):
    """Split the probe's table into its header and its blocks, keeping their order."""
    header, *rest = points.split("point ")
    return header, {" ".join(block.split("\n", 1)[0].split()): block for block in rest}


def join(header, found):
    return header + "".join(f"point {block}" for block in found.values())


def rows_of(block):
    title, body = block.split("\n", 1)
    return title, [line for line in body.splitlines() if line.strip()]


def edit_block(points, name, change):
    """Rewrite the rows of one block with change(rows)."""
    header, found = blocks(points)
    title, rows = rows_of(found[name])
    found[name] = title + "\n" + "\n".join(change(rows)) + "\n"
    return join(header, found)


def failed(results, gain):
    """Both figures of a gain fail with one reason; return it."""
    reasons = {results[f"pm_g{gain}_deg"], results[f"unity_g{gain}_khz"]}
    assert len(reasons) == 1 and isinstance(reasons.pop(), str), results
    return results[f"pm_g{gain}_deg"]


def refusal(folder, gain):
    """Why no figure of a gain was read: the post's error or the figures' one failure."""
    try:
        results = loop.figures(folder)
    except MeasureError as error:
        return str(error)
    return failed(results, gain)


# Ideal loop through the probe

@pytest.mark.parametrize("gain", loop.LOOP_GAINS)
def test_ideal_loop_against_hand_calculation(points, gain):
    unity_khz, phase_margin = HAND[gain]
    print(f"G = {gain}: unity at {unity_khz} kHz and {phase_margin} degrees by hand")
    found = loop.tables(points, "loop_points.txt")
    voltage, current = found[gain, "voltage"], found[gain, "current"]
    frequency, t = loop.loop_gain(voltage, current)
    unity, read = loop.margin(frequency, t)
    print(f"G = {gain}: read unity at {unity / 1e3:.5g} kHz and {read:.3f} degrees")
    assert read == pytest.approx(phase_margin, abs=2)
    assert unity / 1e3 == pytest.approx(unity_khz, rel=0.02)

    # Check that the voltage run alone misses Cn
    voltage_only = np.array([-row[1] / row[2] for row in voltage])
    _, read_voltage = loop.margin(frequency, voltage_only)
    print(f"G = {gain}: the voltage run alone reads {read_voltage:.2f} degrees")
    assert read_voltage - phase_margin > 5


# Margin of synthetic loops

def poles(dc_gain, corner_hz, count, grid=GRID):
    """T = A / (1 + j f/fp)^n over the grid."""
    return dc_gain / (1 + 1j * grid / corner_hz) ** count


def single_pole(unity_hz, dc_gain=1000):
    """T = A / (1 + j f/fp) with fp placed for unity gain at unity_hz."""
    return poles(dc_gain, unity_hz / np.sqrt(dc_gain ** 2 - 1), 1)


# With |T(fu)| = 1 the single pole has fu/fp = sqrt(A^2 - 1), so its margin is
# 180 - atan(sqrt(A^2 - 1)) = 90 + asin(1/A), 90.0573 degrees for A = 1000.
SINGLE_POLE_MARGIN = 90 + np.degrees(np.arcsin(1 / 1000))


@pytest.mark.parametrize("unity_hz", [GRID[220], GRID[220] * 1.0001, GRID[220] * 0.9999,
                                      GRID[220] * 10 ** (1 / 80)],
                         ids=["on a point", "just above", "just below", "midway"])
def test_single_pole_reads_ninety_degrees(unity_hz):
    print(f"single pole with unity gain at {unity_hz:.7g} Hz, {SINGLE_POLE_MARGIN:.4f} degrees by hand")
    unity, phase_margin = loop.margin(GRID, single_pole(unity_hz))
    print(f"read unity at {unity:.7g} Hz and {phase_margin:.6f} degrees")
    assert unity == pytest.approx(unity_hz, rel=1e-4)
    assert phase_margin == pytest.approx(SINGLE_POLE_MARGIN, abs=1e-4)


# T = 1e4 / (1 + j f/100 Hz)^n. |T(fu)| = 1 gives (1 + (fu/100 Hz)^2)^(n/2) = 1e4, so
# fu = 100 Hz * sqrt(1e4^(2/n) - 1) and the margin is 180 - n atan(fu/100 Hz):
#   n = 1: fu = 1.0000 MHz, margin = 180 - 89.994 = 90.01 degrees
#   n = 2: fu = 9999.5 Hz,  margin = 180 - 2 * 89.427 = 1.15 degrees
#   n = 3: fu = 2152.1 Hz,  margin = 180 - 3 * 87.340 = -82.02 degrees
#   n = 4: fu = 994.99 Hz,  margin = 180 - 4 * 84.261 = -157.04 degrees
# At 1 Hz the loop lags 0.57 degrees a pole.
POLE_COUNTS = (1, 2, 3, 4)


@pytest.mark.parametrize("count", POLE_COUNTS)
def test_poles_read_hand_margin(count):
    unity_hz = 100 * np.sqrt(1e4 ** (2 / count) - 1)
    hand = 180 - count * np.degrees(np.arctan(unity_hz / 100))
    print(f"T = 1e4 / (1 + jf/100 Hz)^{count}: unity at {unity_hz:.6g} Hz and {hand:.3f} degrees by hand")
    unity, phase_margin = loop.margin(GRID, poles(1e4, 100, count))
    print(f"T = 1e4 / (1 + jf/100 Hz)^{count}: read unity at {unity:.6g} Hz and {phase_margin:.3f} degrees")
    assert unity == pytest.approx(unity_hz, rel=1e-3)
    assert phase_margin == pytest.approx(hand, abs=0.01)


@pytest.mark.parametrize("count", POLE_COUNTS)
def test_poles_of_wrong_sense_fail(count):
    print(f"T = -1e4 / (1 + jf/100 Hz)^{count}")
    with pytest.raises(MeasureError, match="wrong sense") as error:
        loop.margin(GRID, -poles(1e4, 100, count))
    print(error.value)


@pytest.mark.parametrize("sign", [1, -1], ids=["right sense", "wrong sense"])
def test_sweep_starting_past_the_poles_fails(sign):
    # Start at 1 kHz, where three poles at 100 Hz lag 252.9 degrees
    grid = np.logspace(3, 9, 241)
    print(f"T = {sign:+d}e4 / (1 + jf/100 Hz)^3 on a sweep from 1 kHz")
    with pytest.raises(MeasureError, match="sense cannot be told") as error:
        loop.margin(grid, sign * poles(1e4, 100, 3, grid))
    print(error.value)


# One pole at fp = 1 Hz / tan(lag) puts the first point a lag of 14.9 or 15.1 degrees from 0 or 180,
# just inside or just past the post's tolerance of 15 degrees
def corner_for_lag(lag):
    return 1 / np.tan(np.radians(lag))


def test_right_sense_just_inside_the_tolerance_reads():
    corner_hz = corner_for_lag(14.9)
    print(f"one pole at {corner_hz:.4f} Hz, phase at 1 Hz -14.9 degrees")
    unity, phase_margin = loop.margin(GRID, poles(1000, corner_hz, 1))
    print(f"read unity at {unity:.5g} Hz and {phase_margin:.4f} degrees")
    assert unity == pytest.approx(corner_hz * np.sqrt(1000 ** 2 - 1), rel=1e-4)
    assert phase_margin == pytest.approx(SINGLE_POLE_MARGIN, abs=1e-3)


@pytest.mark.parametrize("sign, lag, reason", [(1, 15.1, "sense cannot be told"), (-1, 14.9, "wrong sense"),
                                               (-1, 15.1, "sense cannot be told")],
                         ids=["right sense past", "wrong sense inside", "wrong sense past"])
def test_first_point_at_the_tolerance_fails(sign, lag, reason):
    corner_hz = corner_for_lag(lag)
    start = -lag if sign > 0 else 180 - lag
    print(f"one pole at {corner_hz:.4f} Hz times {sign}, phase at 1 Hz {start:.1f} degrees")
    with pytest.raises(MeasureError, match=reason) as error:
        loop.margin(GRID, sign * poles(1000, corner_hz, 1))
    print(error.value)


def test_loop_starting_below_one_fails():
    print("single pole of DC gain 0.9")
    with pytest.raises(MeasureError, match="not above 1"):
        loop.margin(GRID, poles(0.9, 1e3, 1))


@pytest.mark.parametrize("levels, counts", [((10, 0.5, 2, 0.1), "down 2 times and going up 1"),
                                            ((10, 0.5, 1.5, 2), "down 1 times and going up 1")],
                         ids=["down, up, down", "down, up"])
def test_loop_crossing_one_twice_fails(levels, counts):
    print(f"magnitude through {', '.join(map(str, levels))} at 1 Hz, 10 kHz, 1 MHz and 1 GHz, phase 0")
    magnitude = np.exp(np.interp(np.log10(GRID), [0, 4, 6, 9], np.log(levels)))
    with pytest.raises(MeasureError, match=f"going {counts} times"):
        loop.margin(GRID, magnitude.astype(complex))


# Loop post on a run folder

def test_figures_read_both_codes(tmp_path, points):
    print("loop post on the ideal loop at G = 8 and G = 64")
    results = loop.figures(write_run(tmp_path, points))
    for gain, (unity_khz, phase_margin) in HAND.items():
        assert results[f"pm_g{gain}_deg"] == pytest.approx(phase_margin, abs=2)
        assert results[f"unity_g{gain}_khz"] == pytest.approx(unity_khz, rel=0.02)


def test_missing_table_fails(tmp_path, points):
    print("no loop_points.txt")
    folder = write_run(tmp_path, points)
    (tmp_path / "loop_points.txt").unlink()
    assert "missing" in refusal(folder, 8)


def test_garbled_number_fails(tmp_path, points):
    print("a garbled number in the G = 8 voltage run")
    garbled = edit_block(points, "g8 voltage", lambda rows: [rows[0].replace("e+00", "e+0.0", 1)] + rows[1:])
    assert "not a number" in refusal(write_run(tmp_path, garbled), 8)


def test_row_of_six_columns_fails(tmp_path, points):
    print("a row of six columns in the G = 64 current run")
    short = edit_block(points, "g64 current", lambda rows: rows[:50] + [" ".join(rows[50].split()[:6])] + rows[51:])
    assert "three complex values" in refusal(write_run(tmp_path, short), 64)


def test_missing_current_run_fails(tmp_path, points):
    print("no point g64 current block")
    header, found = blocks(points)
    del found["g64 current"]
    results = loop.figures(write_run(tmp_path, join(header, found)))
    assert "no current probe run for G = 64" in failed(results, 64)
    assert results["pm_g8_deg"] == pytest.approx(HAND[8][1], abs=2)


def test_runs_on_different_grids_fail(tmp_path, points):
    print("the G = 64 current run swept 5% higher")

    def shift(rows):
        return [f"{float(row.split()[0]) * 1.05:.8e} {row.split(None, 1)[1]}" for row in rows]

    results = loop.figures(write_run(tmp_path, edit_block(points, "g64 current", shift)))
    assert "different frequencies" in failed(results, 64)
    assert isinstance(results["pm_g8_deg"], float)


def test_sweep_cut_short_fails(tmp_path, points):
    print("both G = 64 runs ending at 100 MHz")
    cut = points
    for run in loop.RUNS:
        cut = edit_block(cut, f"g64 {run}", lambda rows: rows[:321])
    results = loop.figures(write_run(tmp_path, cut))
    assert "not 1e+09 Hz" in failed(results, 64)
    assert isinstance(results["pm_g8_deg"], float)


def test_sweep_from_one_kilohertz_fails(tmp_path, points):
    print("both G = 64 runs starting at 1 kHz")
    cut = points
    for run in loop.RUNS:
        cut = edit_block(cut, f"g64 {run}", lambda rows: rows[120:])
    results = loop.figures(write_run(tmp_path, cut))
    assert "ends at 1000 Hz, not 1 Hz" in failed(results, 64)
    assert isinstance(results["pm_g8_deg"], float)


def test_missing_guard_line_fails(tmp_path, points):
    print("no guard line for G = 64")
    results = loop.figures(write_run(tmp_path, points, drop_guard=(64,)))
    assert "no guard line for G = 64" in failed(results, 64)
    assert isinstance(results["pm_g8_deg"], float)


def test_guard_offset_over_limit_fails(tmp_path, points):
    print("N 0.25 V above VREF at G = 64")
    results = loop.figures(write_run(tmp_path, points, offsets={64: 0.25}))
    assert "over 0.2 V" in failed(results, 64)
    assert isinstance(results["pm_g8_deg"], float)
