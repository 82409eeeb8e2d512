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


def write_run(folder, text, drop_guard=()):
    """Lay out a run folder as the xdrive bench leaves it: guard lines, op points and the table."""
    log, op = [], ["bench xdrive"]
    for gain in OCTAVE_GAINS:
        if gain not in drop_guard:
            log.append(f"guard_g{gain} = 0.0004")
        op += [f"point g{gain}", f"vdd = {VDD}", f"x = {VDD / 2}", f"xdut.vref = {VREF}",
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
    error = vectfit.fit([row[0] for row in rows], [row[1] for row in rows], 4).error
    bound = error * (1 + side * 1e-6)
    print(f"four poles meet G = 8 with error {error:.9g}, judged against {bound:.9g}")
    monkeypatch.setattr(xdrive, "ORDERS", (4,))
    monkeypatch.setattr(xdrive, "FIT_BOUND", bound)
    write_run(tmp_path, committed("compensated_g8"))
    value = xdrive.figures(str(tmp_path))["zeta_g8"]
    if side < 0:
        assert isinstance(value, str) and "no fit within" in value
    else:
        assert isinstance(value, float)
