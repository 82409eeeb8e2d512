"""Sine bench post."""

import math
import os
import re
import subprocess
import tomllib

import numpy as np
import pytest

from curmulti import spice
from curmulti.blocks import sheets
from curmulti.measure import sine
from curmulti.measure.readings import OCTAVE_GAINS, MeasureError
from tests.test_follower import copy_project

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
LIMITS = os.path.join(ROOT, "signoff", "curmulti.limits.toml")
VDD = 1.8
VREF = 0.94
FREQUENCY = 10e3
OMEGA = 2 * math.pi * FREQUENCY

# Short form of the bench
STEP, SETTLE, PERIODS = 50e-9, 60e-6, 1


def limit(row):
    with open(LIMITS, "rb") as handle:
        rows = {entry["name"]: entry for entry in tomllib.load(handle)["spec"]}
    return rows[row]["max"]


def admittance(gain, q=16.0):
    """G + jwC of 2 pF per unit of G at the given Q."""
    susceptance = OMEGA * 2e-12 * gain
    return complex(susceptance / q, susceptance)


def record(value, share=0.0, periods=PERIODS, step=STEP, settle=SETTLE, amplitude=0.2, centre=VDD / 2):
    """Rows of time, v(x) and i(vx) for a drive at X and the current that value draws, with a second harmonic."""
    count = int(round((settle + periods / FREQUENCY) / step))
    times = np.arange(count + 1) * step
    phase = OMEGA * times
    drive = centre + amplitude * np.sin(phase)
    current = abs(value) * amplitude * np.sin(phase + np.angle(value))
    current += share * abs(value) * amplitude * np.sin(2 * phase + 0.3)
    return times, drive, -current


def write_run(folder, values=None, tran=None, drop_guard=(), drop_tran=(), form=(STEP, SETTLE, PERIODS)):
    """Write a run folder as the sine bench leaves it: guard lines, op points, form, AC points and records."""
    values = values or {gain: admittance(gain) for gain in OCTAVE_GAINS}
    tran = tran or {}
    log, op = [], ["bench sine"]
    points, records = ["bench sine"], ["bench sine"]
    for gain in OCTAVE_GAINS:
        if gain not in drop_guard:
            log.append(f"guard_g{gain} = 0.0004")
        op += [f"point g{gain}", f"vdd = {VDD}", f"x = {VDD / 2}", f"xdut.vref = {VREF}", f"xdut.n = {VREF + 0.0004}"]
        points += [f"point g{gain}", f"1.00000000e+04 {values[gain].real:.10e} {values[gain].imag:.10e}"]
        if gain in drop_tran:
            continue
        times, drive, current = tran.get(gain) or record(values[gain])
        records += [f"point g{gain}", " time v(x) i(vx)"]
        records += [f" {t:.12e} {v:.12e} {i:.12e}" for t, v, i in zip(times, drive, current)]
    step, settle, periods = form
    (folder / "run.log").write_text("\n".join(log) + "\n")
    (folder / "op_points.txt").write_text("\n".join(op) + "\n")
    (folder / "sine_form.txt").write_text(f"step_s = {step:g}\nsettle_s = {settle:g}\nperiods = {periods}\n")
    (folder / "sine_points.txt").write_text("\n".join(points) + "\n")
    (folder / "sine_tran.txt").write_text("\n".join(records) + "\n")


# THD of the terminal current

@pytest.mark.parametrize("share, expected", [(0.01, -40.0), (0.02, -34.0)], ids=["1%", "2%"])
def test_second_harmonic_reads_its_thd(tmp_path, share, expected):
    write_run(tmp_path, tran={64: record(admittance(64), share)})
    found = sine.figures(str(tmp_path))
    print(f"{share:.0%} second harmonic at G = 64: {found['thd_g64_db']:.3f} dB")
    assert found["thd_g64_db"] == pytest.approx(expected, abs=0.1)


def test_one_and_a_half_periods_fail(tmp_path):
    write_run(tmp_path, tran={16: record(admittance(16), periods=1.5)})
    found = sine.figures(str(tmp_path))
    print(f"G = 16 over 1.5 periods: {found['thd_g16_db']}")
    assert "not a whole number" in found["thd_g16_db"]
    assert "not a whole number" in found["xcheck_q_g16_pct"]
    assert isinstance(found["thd_g8_db"], float)


def test_more_periods_than_the_form_fail(tmp_path):
    write_run(tmp_path, tran={8: record(admittance(8), periods=2)})
    found = sine.figures(str(tmp_path))
    print(f"G = 8 over 2 periods against a form of 1: {found['thd_g8_db']}")
    assert "2 periods after settling, the form's is 1" in found["thd_g8_db"]


def test_step_that_is_not_fixed_fails(tmp_path):
    times, drive, current = record(admittance(32))
    times = times.copy()
    times[100] += STEP / 4
    write_run(tmp_path, tran={32: (times, drive, current)})
    found = sine.figures(str(tmp_path))
    print(f"one sample of G = 32 moved by a quarter step: {found['thd_g32_db']}")
    assert "not fixed" in found["thd_g32_db"]


def test_step_other_than_the_form_fails(tmp_path):
    write_run(tmp_path, tran={32: record(admittance(32), step=25e-9)})
    found = sine.figures(str(tmp_path))
    print(f"G = 32 at 25 ns against a form of 50 ns: {found['thd_g32_db']}")
    assert "the form's is 5e-08 s" in found["thd_g32_db"]


@pytest.mark.parametrize("name", ["sine_tran.txt", "sine_points.txt", "sine_form.txt", "op_points.txt", "run.log"])
def test_missing_output_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    print(f"run without {name}")
    with pytest.raises(MeasureError, match="missing"):
        sine.figures(str(tmp_path))


def test_code_without_its_transient_fails(tmp_path):
    write_run(tmp_path, drop_tran=(64,))
    found = sine.figures(str(tmp_path))
    print(f"no transient at G = 64: {found['thd_g64_db']}")
    assert found["thd_g64_db"] == "no transient for G = 64"
    assert isinstance(found["thd_g32_db"], float)


@pytest.mark.parametrize("name, old, new", [
    ("sine_tran.txt", " 3.000000000000e-06 ", " 3.0000000O0000e-06 "),
    ("sine_points.txt", "1.00000000e+04 ", "1.00000000e+O4 "),
], ids=["transient", "AC point"])
def test_garbled_output_fails(tmp_path, name, old, new):
    write_run(tmp_path)
    path = tmp_path / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    found = sine.figures(str(tmp_path))
    print(f"garbled {name} at G = 8: {found['thd_g8_db']}")
    assert "is not a number" in found["thd_g8_db"]
    assert isinstance(found["thd_g16_db"], float)


@pytest.mark.parametrize("text", ["step_s = 5e-08\nsettle_s = 6e-05\n", "step_s = 5e-08\nsettle_s = 6e-05\nperiods = 1.5\n",
                                  "step_s = 5e-08\nsettle_s = 6e-O5\nperiods = 1\n", "step = 5e-08\n"],
                         ids=["no periods", "half a period", "garbled", "other name"])
def test_garbled_form_fails(tmp_path, text):
    write_run(tmp_path)
    (tmp_path / "sine_form.txt").write_text(text)
    print(f"form: {text!r}")
    with pytest.raises(MeasureError):
        sine.figures(str(tmp_path))


def test_code_without_its_guard_line_fails(tmp_path):
    write_run(tmp_path, drop_guard=(16,))
    found = sine.figures(str(tmp_path))
    print(f"no guard line at G = 16: {found['thd_g16_db']}")
    for name in ("thd_g16_db", "xcheck_ceq_g16_pct", "xcheck_q_g16_pct"):
        assert found[name] == "no guard line for G = 16"
    assert isinstance(found["thd_g8_db"], float)


@pytest.mark.parametrize("amplitude, centre, fails", [
    (0.2 * 1.011, VDD / 2, True), (0.2 * 1.009, VDD / 2, False), (0.2 * 0.989, VDD / 2, True),
    (0.2, VDD / 2 + 0.0051, True), (0.2, VDD / 2 - 0.0049, False),
], ids=["amplitude 1.1% high", "amplitude 0.9% high", "amplitude 1.1% low", "centre 5.1 mV high",
        "centre 4.9 mV low"])
def test_drive_limits(tmp_path, amplitude, centre, fails):
    write_run(tmp_path, tran={8: record(admittance(8), amplitude=amplitude, centre=centre)})
    found = sine.figures(str(tmp_path))
    print(f"drive {amplitude:.4f} V about {centre:.4f} V: {found['thd_g8_db']}")
    assert isinstance(found["thd_g8_db"], str) is fails


# Phase cross-check of C_eq and Q

def test_admittance_at_q_16_reads_c_and_q(tmp_path):
    write_run(tmp_path)
    found = sine.figures(str(tmp_path))
    for gain in OCTAVE_GAINS:
        print(f"G = {gain}: C_eq {found[f'ceq_tran_g{gain}_pf']:.5f} pF, Q {found[f'q_tran_g{gain}']:.5f}")
        assert found[f"ceq_tran_g{gain}_pf"] == pytest.approx(2.0 * gain, rel=1e-3)
        assert found[f"q_tran_g{gain}"] == pytest.approx(16.0, rel=1e-3)
        assert found[f"xcheck_ceq_g{gain}_pct"] < 0.1
        assert found[f"xcheck_q_g{gain}_pct"] < 0.1


@pytest.mark.parametrize("change, row", [
    (lambda value: complex(value.real, 2 * value.imag), "xcheck_ceq"),
    (lambda value: -value, "xcheck_ceq"),
    (lambda value: complex(-value.real, value.imag), "xcheck_q"),
], ids=["twice C", "opposite sense", "opposite Re(Y)"])
def test_fault_in_the_transient_fails_its_limit(tmp_path, change, row):
    write_run(tmp_path, tran={32: record(change(admittance(32)))})
    found = sine.figures(str(tmp_path))
    bound = limit(f"{row}_g32")
    print(f"{row}_g32_pct = {found[f'{row}_g32_pct']:.2f} against at most {bound}")
    assert found[f"{row}_g32_pct"] > bound


def test_opposite_sense_in_the_ac_point_fails(tmp_path):
    values = {gain: admittance(gain) for gain in OCTAVE_GAINS}
    values[8] = -values[8]
    write_run(tmp_path, values=values, tran={8: record(admittance(8))})
    found = sine.figures(str(tmp_path))
    print(f"AC point at G = 8 of the opposite sense: {found['xcheck_ceq_g8_pct']}")
    assert "not positive" in found["xcheck_ceq_g8_pct"]


@pytest.mark.parametrize("scale", [1.049, 1.051, 0.951, 0.949], ids=["4.9% up", "5.1% up", "4.9% down", "5.1% down"])
def test_ceq_deviation_just_inside_and_past_the_limit(tmp_path, scale):
    value = admittance(16)
    write_run(tmp_path, tran={16: record(complex(value.real * scale, value.imag * scale))})
    found = sine.figures(str(tmp_path))
    print(f"C scaled by {scale}: {found['xcheck_ceq_g16_pct']:.3f}%")
    assert (found["xcheck_ceq_g16_pct"] > limit("xcheck_ceq_g16")) is (abs(scale - 1) > 0.05)


# Short form

def test_short_form_stays_within_its_points():
    _, step, settle, periods, _ = sheets.SINE_FORMS["sine"]
    points = round((settle + periods / FREQUENCY) / step) + 1
    print(f"short form: {points} points a code at {step * 1e9:g} ns")
    assert (step, settle, periods) == (STEP, SETTLE, PERIODS)
    assert points <= 4000


# Second calculation with ngspice's fourier analysis

FOURIER_LINES = ["  set nfreqs = 11", "  set fourgridsize = 2000", "  fourier 10k v(x) i(vx)"]


def fourier_tables(log):
    """THD in percent and the fundamental's magnitude and phase (degrees) of each signal that fourier read."""
    found = {}
    for match in re.finditer(r"Fourier analysis for (\S+):\n.*?THD: (\S+) %.*?\n-+ +-+.*?\n(.*?)\n\s*\n", log,
                             re.DOTALL):
        name, thd, rows = match.groups()
        harmonics = {int(words[0]): (float(words[2]), float(words[3]))
                     for words in (row.split() for row in rows.splitlines())}
        found[name.rstrip(":")] = (float(thd), harmonics[1])
    return found


def test_thd_and_phase_against_ngspice_fourier(tmp_path):
    # Run G = 8 alone at tt_27 in a copy of the project, with fourier after the transient
    project = copy_project(tmp_path / "project")
    deck = os.path.join(project, "build", "bench", "sine.spice")
    with open(deck) as handle:
        lines = handle.read().splitlines()
    assert lines.count("foreach code 0 1 3 7") == 1 and lines.count("  unset wr_vecnames") == 1
    lines[lines.index("foreach code 0 1 3 7")] = "foreach code 0"
    at = lines.index("  unset wr_vecnames") + 1
    lines[at:at] = FOURIER_LINES
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    out = tmp_path / "out"
    command = ["signoff", "sim", "signoff/curmulti.toml", "sine", "--corner", "tt_27", "--schematic", "--out", str(out)]
    print("running " + " ".join(command))
    subprocess.run(command, cwd=project, capture_output=True, text=True)
    folder = out / "spec" / "sine" / "tt_27"
    found = sine.figures(str(folder))

    # Compare THD, C_eq and Q with fourier's
    tables = fourier_tables((folder / "run.log").read_text())
    assert sorted(tables) == ["i(vx)", "v(x)"], tables
    thd_pct, (current, current_deg) = tables["i(vx)"]
    _, (drive, drive_deg) = tables["v(x)"]
    value = -current / drive * complex(math.cos(math.radians(current_deg - drive_deg)),
                                       math.sin(math.radians(current_deg - drive_deg)))
    thd_db = 20 * math.log10(thd_pct / 100)
    ceq_pf = value.imag / OMEGA * 1e12
    print(f"G = 8 at tt_27: THD {found['thd_g8_db']:.2f} dB against fourier's {thd_db:.2f} dB, "
          f"C_eq {found['ceq_tran_g8_pf']:.4f} pF against {ceq_pf:.4f}, Q {found['q_tran_g8']:.3f} against "
          f"{value.imag / value.real:.3f}")
    assert found["thd_g8_db"] == pytest.approx(thd_db, abs=1.0)
    assert found["ceq_tran_g8_pf"] == pytest.approx(ceq_pf, rel=1e-3)
    assert found["q_tran_g8"] == pytest.approx(value.imag / value.real, rel=5e-3)
    assert found["thd_g16_db"] == "no guard line for G = 16"


# The bench's own deck on an ideal stand-in for the top

IDEAL_PF = 16.0
IDEAL_Q = 16.0
PATCH = os.path.join(ROOT, "tests", "faults", "admittance_real_doubled.patch")


def ideal_top():
    """The top's ports on C in parallel with R for Q = 16 at 10 kHz, with N and VREF held apart from X."""
    farad = IDEAL_PF * 1e-12
    ohm = IDEAL_Q / (OMEGA * farad)
    return [".param vdd = 1.8", ".subckt curmulti X B0 B1 B2 VDD VSS", f"CX X VSS {farad:.6g}", f"RX X VSS {ohm:.6g}",
            f"VN n VSS {VREF}", f"VR vref VSS {VREF}", ".ends"]


def ideal_run(folder, patch=None):
    """Run the built sine deck on the ideal top with the benches' includes, patched if asked; return the figures."""
    root = folder / "root"
    (root / "xschem" / "tb").mkdir(parents=True)
    for name in ("code.spice", "guard.spice", "admittance.spice"):
        (root / "xschem" / "tb" / name).write_text(open(os.path.join(ROOT, "xschem", "tb", name)).read())
    if patch:
        subprocess.run(["patch", "-p1", "-i", patch], cwd=root, check=True, capture_output=True)
    deck = os.path.join(ROOT, "build", "bench", "sine.spice")
    if not os.path.isfile(deck):
        pytest.fail(f"{deck}: missing; run make build first")
    with open(deck) as handle:
        lines = handle.read().replace("$ROOT", str(root)).splitlines()
    lines[1:1] = ideal_top()
    _, errors, output = spice.run("sine", "\n".join(lines) + "\n", str(folder))
    assert not errors, output
    (folder / "run.log").write_text(output)
    return sine.figures(str(folder))


def test_deck_on_an_ideal_top_reads_c_and_q(tmp_path):
    found = ideal_run(tmp_path)
    for gain in OCTAVE_GAINS:
        print(f"G = {gain}: C_eq {found[f'ceq_tran_g{gain}_pf']:.5f} pF and Q {found[f'q_tran_g{gain}']:.4f} from the "
              f"transient, {found[f'ceq_ac_g{gain}_pf']:.5f} pF and {found[f'q_ac_g{gain}']:.4f} from the AC point")
        assert found[f"ceq_tran_g{gain}_pf"] == pytest.approx(IDEAL_PF, rel=1e-3)
        assert found[f"q_tran_g{gain}"] == pytest.approx(IDEAL_Q, rel=5e-3)
        assert found[f"ceq_ac_g{gain}_pf"] == pytest.approx(IDEAL_PF, rel=1e-6)
        assert found[f"q_ac_g{gain}"] == pytest.approx(IDEAL_Q, rel=1e-6)
        assert found[f"xcheck_q_g{gain}_pct"] < 0.5


def test_planted_real_part_doubled_fails_every_q_row(tmp_path):
    found = ideal_run(tmp_path, PATCH)
    for gain in OCTAVE_GAINS:
        bound = limit(f"xcheck_q_g{gain}")
        print(f"G = {gain} with Re(Y) doubled in the shared include: xcheck_q {found[f'xcheck_q_g{gain}_pct']:.1f}% "
              f"against at most {bound}, xcheck_ceq {found[f'xcheck_ceq_g{gain}_pct']:.3f}%")
        assert found[f"xcheck_q_g{gain}_pct"] > bound
        assert found[f"xcheck_ceq_g{gain}_pct"] < limit(f"xcheck_ceq_g{gain}")
