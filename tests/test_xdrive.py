"""Xdrive post and its fit."""

import math
import os
import re

import numpy as np
import pytest

from curmulti.measure import ac, vectfit, xdrive
from curmulti.measure.readings import OCTAVE_GAINS, MeasureError, post, split_points
from tests.cases import xdrive_tables

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
VREF = 0.94

# Largest distance of a fitted damping from the exact one
FIT_LIMIT = 0.03

# Gain at which each tuned case holds its quoted damping
QUOTED = {"second_pole": 32, "compensated_g8": 8}


def committed(case):
    with open(os.path.join(CASES, f"xdrive_{case}.txt")) as handle:
        return handle.read()


def rows_of(text, gain):
    return ac.sweep(split_points(text, "xdrive", "table")[gain], gain, xdrive.SWEEP_HZ)


def write_run(folder, text, drop_guard=(), x_offsets=None):
    """Lay out a run folder as the xdrive bench leaves it: guard lines, op points and the table.

    x_offsets moves X from vdd/2 at some gains, and None in it leaves out the node x.
    """
    x_offsets = x_offsets or {}
    log, op = [], ["bench xdrive"]
    for gain in OCTAVE_GAINS:
        if gain not in drop_guard:
            log.append(f"guard_g{gain} = 0.0004")
        offset = x_offsets.get(gain, 0.0)
        x_line = [] if offset is None else [f"x = {VDD / 2 + offset:.6g}"]
        op += [f"point g{gain}", f"vdd = {VDD}", *x_line, f"xdut.vref = {VREF}",
               f"xdut.n = {VREF + 0.0004:.6g}", "vdd#branch = -1.1e-04"]
    (folder / "run.log").write_text("\n".join(log) + "\n")
    (folder / "op_points.txt").write_text("\n".join(op) + "\n")
    if text is not None:
        (folder / "xdrive_points.txt").write_text(text)


def block_edited(text, gain, edit):
    """The table with one gain's rows passed through edit."""
    blocks = split_points(text, "xdrive", "table")
    lines = ["bench xdrive"]
    for each in OCTAVE_GAINS:
        lines += [f"point g{each}"] + (edit(blocks[each]) if each == gain else blocks[each])
    return "\n".join(lines) + "\n"


# Committed tables

def test_tables_are_current(tmp_path):
    print(f"rerunning the table script into {tmp_path}")
    assert xdrive_tables.main([str(tmp_path)]) == 0
    written = sorted(path.name for path in tmp_path.glob("xdrive_*.txt"))
    assert written == sorted(name for name in os.listdir(CASES) if re.fullmatch(r"xdrive_.*\.txt", name))
    for name in written:
        with open(os.path.join(CASES, name), "rb") as handle:
            assert (tmp_path / name).read_bytes() == handle.read(), name


def test_exact_dampings_are_the_quoted_ones():
    second, compensated = xdrive_tables.exact("second_pole", 32), xdrive_tables.exact("compensated_g8", 8)
    print(f"exact least damping: 10 MHz second pole {second:.4f}, compensated G = 8 {compensated:.4f}")
    assert abs(second - 0.35) <= 0.01
    assert abs(compensated - 0.52) <= 0.01
    assert all(xdrive_tables.exact("no_branch", gain) < 0 for gain in OCTAVE_GAINS)


# Fit on the behavioural tables

@pytest.mark.parametrize("gain", OCTAVE_GAINS)
@pytest.mark.parametrize("case", xdrive_tables.CASES)
def test_fit_reads_the_exact_damping(case, gain):
    expected = xdrive_tables.exact(case, gain)
    print(f"{case}, G = {gain}: exact least damping {expected:.4f}")
    zeta = xdrive.least_damping(rows_of(committed(case), gain), gain)
    assert abs(zeta - expected) <= FIT_LIMIT
    if expected < 0:
        assert zeta < 0


@pytest.mark.parametrize("case", xdrive_tables.CASES)
def test_run_folder_reads_every_code(tmp_path, case):
    print(f"{case}: figures of a run folder with guard lines and op points")
    write_run(tmp_path, committed(case))
    results = xdrive.figures(str(tmp_path))
    assert sorted(results) == sorted(f"zeta_g{gain}" for gain in OCTAVE_GAINS)
    assert all(isinstance(value, float) for value in results.values()), results
    for gain in [QUOTED[case]] if case in QUOTED else OCTAVE_GAINS:
        assert abs(results[f"zeta_g{gain}"] - xdrive_tables.exact(case, gain)) <= FIT_LIMIT


@pytest.mark.parametrize("case, hz", [("two_modes", 2e6), ("two_modes_swapped", 20e6)])
def test_lesser_of_two_resonances_is_read(case, hz):
    print(f"{case}: dampings 0.3 and 0.6, the lesser at {hz / 1e6:g} MHz")
    rows = rows_of(committed(case), 8)
    frequency, values = np.array([row[0] for row in rows]), np.array([row[1] for row in rows])
    model = vectfit.lowest_fit(frequency, values, xdrive.FIT_BOUND, xdrive.ORDERS)
    zeta, pole = vectfit.least_damping(xdrive.judged_poles(model, frequency, values)[0])
    assert zeta == pytest.approx(0.3, abs=FIT_LIMIT)
    assert abs(pole) / vectfit.TWO_PI == pytest.approx(hz, rel=1e-3)


# Band and confirmation

def band_modes(case, gain):
    rows = rows_of(committed(case), gain)
    return xdrive.modes([row[0] for row in rows], [row[1] for row in rows])


def test_sweep_runs_past_the_judged_band():
    print(f"table {xdrive.SWEEP_HZ}, judged {xdrive.BAND_HZ}, confirmed to {xdrive.CONFIRM_TOP_HZ:g} Hz")
    assert xdrive.SWEEP_HZ == (10e3, 1e9) and xdrive.BAND_HZ == (10e3, 300e6)
    assert xdrive.BAND_HZ[1] < xdrive.CONFIRM_TOP_HZ < xdrive.SWEEP_HZ[1]
    assert xdrive_tables.GRID_HZ[0] == xdrive.SWEEP_HZ[0] and xdrive_tables.GRID_HZ[-1] == pytest.approx(1e9)


@pytest.mark.parametrize("gain", OCTAVE_GAINS)
def test_mode_near_the_band_top_is_read(gain):
    print(f"high_mode, G = {gain}: dampings 0.6 at 2 MHz and 0.3 at 250 MHz")
    found = band_modes("high_mode", gain)
    zeta, pole = vectfit.least_damping(found.judged)
    assert zeta == pytest.approx(0.3, abs=1e-3)
    assert abs(pole) / vectfit.TWO_PI == pytest.approx(250e6, rel=1e-3)
    assert xdrive.least_damping(rows_of(committed("high_mode"), gain), gain) == pytest.approx(0.3, abs=1e-3)


# Largest distance of a cluttered case's reading from its true least damping
CLUTTER_LIMIT = 0.01

# Listed miss: at seed 11 a pair at 0.682 is found by both fits and read, under the true 0.700
CLUTTER_MISS = pytest.mark.xfail(strict=True, reason="listed miss: seed 11 has a spare pair that both fits find")


@pytest.mark.parametrize("gain", [8, 16, 32, pytest.param(64, marks=CLUTTER_MISS)])
def test_spare_pair_of_one_fit_is_not_judged(gain, capsys):
    expected = xdrive_tables.exact("cluttered", gain)
    found = band_modes("cluttered", gain)
    spare = [pole for pole in found.lone if vectfit.damping(pole) < expected - CLUTTER_LIMIT]
    print(f"cluttered, G = {gain}: true least {expected:.3f}, found by one fit only: {xdrive.upper_half(found.lone)}")

    # Check that the case holds a spare pair that would pass for the least damped mode
    assert spare, "the fit over the whole table no longer adds a spare pair here"
    zeta = xdrive.least_damping(rows_of(committed("cluttered"), gain), gain)
    printed = capsys.readouterr().out
    print(printed)
    assert abs(zeta - expected) <= CLUTTER_LIMIT
    for pole in spare:
        assert f"{xdrive.describe(pole)} is found by one fit only, not judged" in printed


@pytest.mark.parametrize("case", ["second_pole", "compensated_g8", "no_branch", "two_modes", "high_mode"])
def test_second_fit_finds_every_pole_of_a_behavioural_table(case):
    print(f"{case}: every pole in the band is found by both fits")
    for gain in OCTAVE_GAINS:
        assert len(band_modes(case, gain).lone) == 0, gain


@pytest.mark.parametrize("scale, shift, expected", [
    (1.0199, 0.0, True), (1.0201, 0.0, False), (0.9801, 0.0, True), (0.9799, 0.0, False),
    (1.0, 0.0199, True), (1.0, 0.0201, False), (1.0, -0.0199, True), (1.0, -0.0201, False),
], ids=["2% up inside", "2% up past", "2% down inside", "2% down past",
        "damping up inside", "damping up past", "damping down inside", "damping down past"])
def test_confirmation_limits(scale, shift, expected):
    pole = vectfit.TWO_PI * 100e6 * complex(-0.5, math.sqrt(0.75))
    zeta = 0.5 + shift
    other = vectfit.TWO_PI * 100e6 * scale * complex(-zeta, math.sqrt(1 - zeta ** 2))
    print(f"100 MHz (0.5) against {100 * scale:g} MHz ({zeta:g})")
    assert xdrive.confirmed(pole, [other]) is expected


def test_confirmation_takes_either_of_two_poles():
    pole = vectfit.TWO_PI * 100e6 * complex(-0.5, math.sqrt(0.75))
    far = vectfit.TWO_PI * 150e6 * complex(-0.5, math.sqrt(0.75))
    print("a pole against a far one and itself, in both orders")
    assert xdrive.confirmed(pole, [far, pole]) and xdrive.confirmed(pole, [pole, far])
    assert not xdrive.confirmed(pole, [far]) and not xdrive.confirmed(pole, [])


def test_no_confirmed_pole_fails(tmp_path, monkeypatch):
    print("two_modes with nothing confirmed")
    monkeypatch.setattr(xdrive, "CONFIRM_DAMPING", -1.0)
    write_run(tmp_path, committed("two_modes"))
    for value in xdrive.figures(str(tmp_path)).values():
        assert isinstance(value, str) and "found by both fits" in value


# X at its operating point

@pytest.mark.parametrize("offset, failed", [(0.0099, False), (0.0101, True), (-0.0099, False), (-0.0101, True)],
                         ids=["9.9 mV above", "10.1 mV above", "9.9 mV below", "10.1 mV below"])
def test_x_off_vdd_over_two(tmp_path, offset, failed):
    print(f"X {offset * 1e3:+.1f} mV from vdd/2 at G = 32")
    write_run(tmp_path, committed("two_modes"), x_offsets={32: offset})
    results = xdrive.figures(str(tmp_path))
    if failed:
        assert isinstance(results["zeta_g32"], str) and "from vdd/2" in results["zeta_g32"]
    else:
        assert results["zeta_g32"] == pytest.approx(0.3, abs=FIT_LIMIT)
    assert results["zeta_g16"] == pytest.approx(0.3, abs=FIT_LIMIT)


def test_missing_x_fails(tmp_path):
    print("no node x at G = 8")
    write_run(tmp_path, committed("two_modes"), x_offsets={8: None})
    results = xdrive.figures(str(tmp_path))
    assert isinstance(results["zeta_g8"], str) and "no node x" in results["zeta_g8"]


def test_bench_holds_x_at_vdd_over_two(typical_runs):
    folder = typical_runs["xdrive"]
    guard = xdrive.Guard(folder, "xdrive")
    for gain in OCTAVE_GAINS:
        nodes = guard.points[gain]
        print(f"G = {gain}: X at {nodes['x']:.6f} V, vdd {nodes['vdd']:.4f} V, DC source at {nodes['xdc']:.4f} V")
        assert abs(nodes["x"] - nodes["vdd"] / 2) <= xdrive.X_WINDOW_V

    # Check that the trim had work to do at G = 64, where the current into X is largest
    assert nodes["vdd"] / 2 - nodes["xdc"] > 0.1


# Vector fitting alone

def test_fit_recovers_known_poles():
    print("three pole pairs and a real pole, fitted with seven poles")
    pairs = [(300e3, 0.2), (3e6, 0.5), (40e6, 0.05)]
    upper = [vectfit.TWO_PI * hz * complex(-zeta, math.sqrt(1 - zeta ** 2)) for hz, zeta in pairs]
    poles = np.array(upper + [np.conj(pole) for pole in upper] + [-vectfit.TWO_PI * 50e3])
    residues = np.array([2e9 + 1e9j, -5e9 + 3e10j, 1e11 - 2e10j])
    residues = np.concatenate([residues, np.conj(residues), [3e10]])
    frequency = xdrive_tables.GRID_HZ
    values = vectfit.Fit(poles, residues, 50.0)(frequency)

    # Match poles by the sign of their imaginary part, then by magnitude
    model = vectfit.fit(frequency, values, 7)
    order = lambda found: sorted(found, key=lambda pole: (np.sign(pole.imag), abs(pole)))
    for fitted, known in zip(order(model.poles), order(poles)):
        assert abs(fitted - known) <= 1e-9 * abs(known), (fitted, known)
    assert model.error < 1e-9


def test_starting_poles_are_lightly_damped_pairs():
    found = vectfit.starting_poles(1e3, 1e5, 4)
    print(f"starting poles over 1 kHz to 100 kHz, four of them: {np.round(found / vectfit.TWO_PI, 6)}")
    expected = vectfit.TWO_PI * np.array([-10 + 1000j, -10 - 1000j, -1000 + 100000j, -1000 - 100000j])
    assert np.allclose(sorted(found, key=lambda pole: (abs(pole), pole.imag)),
                       sorted(expected, key=lambda pole: (abs(pole), pole.imag)), rtol=1e-12, atol=0)
    assert np.allclose(sorted(np.conj(found), key=lambda pole: (abs(pole), pole.imag)),
                       sorted(found, key=lambda pole: (abs(pole), pole.imag)), rtol=1e-12, atol=0)


def test_starting_poles_of_odd_order_add_a_real_pole():
    found = vectfit.starting_poles(1e3, 1e5, 5)
    print(f"five starting poles: {np.round(found / vectfit.TWO_PI, 3)}")
    real = [pole for pole in found if pole.imag == 0]
    assert len(found) == 5 and real == [pytest.approx(-vectfit.TWO_PI * 1e4)]


@pytest.mark.parametrize("poles, paired", [
    ([-1 + 2j, -1 - 2j, -5 + 0j], True),
    ([-1 - 2j, -3 + 4j, -1 + 2j, -3 - 4j], True),
    ([-1 + 2j, -1 - 3j], False),
    ([-1 + 2j, -2 - 2j], False),
    ([-1 + 2j, -3 + 4j, -1 - 2j, -3 - 5j], False),
    ([-1 + 2j, -1 + 2j], False),
], ids=["pair and real", "two pairs shuffled", "lower imaginary part off", "lower real part off",
        "second pair off", "two upper"])
def test_split_pairs_each_pole_with_its_conjugate(poles, paired):
    print(f"poles {poles}: {'paired' if paired else 'refused'}")
    if paired:
        real, upper = vectfit._split(np.array(poles))
        assert sorted(upper, key=abs) == sorted((pole for pole in poles if pole.imag > 0), key=abs)
    else:
        with pytest.raises(MeasureError, match="conjugate"):
            vectfit._split(np.array(poles))


@pytest.mark.parametrize("flip", [False, True])
def test_least_damping_in_both_orders(flip):
    poles = [vectfit.TWO_PI * 5e6 * complex(-0.6, 0.8), vectfit.TWO_PI * 2e6 * complex(-0.3, math.sqrt(0.91))]
    if flip:
        poles.reverse()
    print(f"dampings {[round(vectfit.damping(pole), 2) for pole in poles]}")
    zeta, pole = vectfit.least_damping(np.array(poles))
    assert zeta == pytest.approx(0.3)
    assert abs(pole) / vectfit.TWO_PI == pytest.approx(2e6)


# Broken runs

FAULTS = {
    "truncated": (32, lambda rows: rows[:-5], "sweep ends"),
    "garbled": (16, lambda rows: rows[:1] + [rows[1].replace("e+04", "e+0x", 1)] + rows[2:], "not a number"),
    "two columns": (8, lambda rows: rows[:40] + [" ".join(rows[40].split()[:2])] + rows[41:], "does not hold"),
    "no block": (64, None, "no impedance table"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_broken_table_fails_its_code(tmp_path, fault):
    gain, edit, message = FAULTS[fault]
    print(f"{fault} table at G = {gain}")
    text = committed("two_modes")
    if edit:
        text = block_edited(text, gain, edit)
    else:
        text = text[:text.index(f"point g{gain}")]
    write_run(tmp_path, text)
    results = xdrive.figures(str(tmp_path))
    assert isinstance(results[f"zeta_g{gain}"], str) and message in results[f"zeta_g{gain}"]
    for other in OCTAVE_GAINS:
        if other != gain:
            assert results[f"zeta_g{other}"] == pytest.approx(0.3, abs=FIT_LIMIT)


def test_missing_guard_line_fails_its_code(tmp_path):
    print("no guard line for G = 16")
    write_run(tmp_path, committed("two_modes"), drop_guard=(16,))
    results = xdrive.figures(str(tmp_path))
    assert isinstance(results["zeta_g16"], str) and "no guard line" in results["zeta_g16"]
    assert results["zeta_g8"] == pytest.approx(0.3, abs=FIT_LIMIT)


def test_missing_table_prints_no_figure(tmp_path, capsys):
    print("run folder without xdrive_points.txt")
    write_run(tmp_path, None)
    with pytest.raises(MeasureError, match="missing"):
        xdrive.figures(str(tmp_path))
    assert post("xdrive", xdrive.figures, ["xdrive", str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert "xdrive_points.txt: missing" in printed
    assert not re.search(r"zeta_g\d+ = [-+.\d]", printed)


@pytest.mark.parametrize("setting", ["tiny bound", "too few poles"])
def test_fit_outside_the_bound_fails(tmp_path, monkeypatch, setting):
    print(f"compensated case with {setting}")

    # Try six poles alone under the tiny bound, since the whole list takes some 5 s a code
    if setting == "tiny bound":
        monkeypatch.setattr(xdrive, "FIT_BOUND", 1e-12)
        monkeypatch.setattr(xdrive, "ORDERS", (6,))
    else:
        monkeypatch.setattr(xdrive, "ORDERS", (2,))
    write_run(tmp_path, committed("compensated_g8"))
    for value in xdrive.figures(str(tmp_path)).values():
        assert isinstance(value, str) and "no fit within" in value


@pytest.mark.parametrize("side", [-1, 1])
def test_fit_just_past_the_bound(tmp_path, monkeypatch, side):
    rows = rows_of(committed("compensated_g8"), 8)
    frequency, values = np.array([row[0] for row in rows]), np.array([row[1] for row in rows])
    cut = frequency <= xdrive.CONFIRM_TOP_HZ * (1 + 1e-9)
    error = max(vectfit.fit(frequency, values, 4).error, vectfit.fit(frequency[cut], values[cut], 4).error)
    bound = error * (1 + side * 1e-6)
    print(f"four poles meet G = 8 over both tables with error {error:.9g} at most, judged against {bound:.9g}")
    monkeypatch.setattr(xdrive, "ORDERS", (4,))
    monkeypatch.setattr(xdrive, "FIT_BOUND", bound)
    write_run(tmp_path, committed("compensated_g8"))
    value = xdrive.figures(str(tmp_path))["zeta_g8"]
    if side < 0:
        assert isinstance(value, str) and "no fit within" in value
    else:
        assert isinstance(value, float)
