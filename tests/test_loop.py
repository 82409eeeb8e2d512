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

# Probe grid, 40 points a decade from 1 kHz to 1 GHz
GRID = np.logspace(3, 9, 241)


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

def single_pole(unity_hz):
    """T = A / (j f/f0) with A = 1000 and unity gain at A f0."""
    return 1000 / (1j * GRID / (unity_hz / 1000))


@pytest.mark.parametrize("unity_hz", [GRID[100], GRID[100] * 1.0001, GRID[100] * 0.9999,
                                      GRID[100] * 10 ** (1 / 80)],
                         ids=["on a point", "just above", "just below", "midway"])
def test_single_pole_reads_ninety_degrees(unity_hz):
    print(f"single pole with unity gain at {unity_hz:.7g} Hz")
    unity, phase_margin = loop.margin(GRID, single_pole(unity_hz))
    assert unity == pytest.approx(unity_hz, rel=1e-3)
    assert phase_margin == pytest.approx(90, abs=1e-6)


def test_wrong_sense_loop_fails():
    print("single pole negated")
    with pytest.raises(MeasureError, match="not negative"):
        loop.margin(GRID, -single_pole(1e6))


def test_loop_starting_below_one_fails():
    print("single pole with unity gain under 1 kHz")
    with pytest.raises(MeasureError, match="not above 1"):
        loop.margin(GRID, single_pole(900))


@pytest.mark.parametrize("levels, counts", [((10, 0.5, 2, 0.1), "down 2 times and going up 1"),
                                            ((10, 0.5, 1.5, 2), "down 1 times and going up 1")],
                         ids=["down, up, down", "down, up"])
def test_loop_crossing_one_twice_fails(levels, counts):
    print(f"magnitude through {', '.join(map(str, levels))} at 1 kHz, 10 kHz, 1 MHz and 1 GHz")
    magnitude = np.exp(np.interp(np.log10(GRID), [3, 4, 6, 9], np.log(levels)))
    with pytest.raises(MeasureError, match=f"going {counts} times"):
        loop.margin(GRID, magnitude * -1j)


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
    garbled = edit_block(points, "g8 voltage", lambda rows: [rows[0].replace("e+03", "e+0.3", 1)] + rows[1:])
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
        cut = edit_block(cut, f"g64 {run}", lambda rows: rows[:201])
    results = loop.figures(write_run(tmp_path, cut))
    assert "not 1e+09 Hz" in failed(results, 64)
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
