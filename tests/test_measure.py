"""Bench post scripts."""

import math
import os
import shutil
import subprocess

import pytest

from curmulti.measure import ac, admittance, dc, predictions
from curmulti.measure.guard import Guard
from curmulti.measure.readings import GAINS, MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
VREF = 0.94


def rc_table(tmp_path, name):
    """Sweep the ideal R-C case with ngspice; return its (Hz, Y) rows."""
    assert shutil.which("ngspice"), "ngspice not found"
    shutil.copy(os.path.join(CASES, "admittance_rc.spice"), tmp_path)
    subprocess.run(["ngspice", "-b", "admittance_rc.spice"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    rows = []
    with open(tmp_path / name) as handle:
        for line in handle:
            hz, real, imag = (float(field) for field in line.split())
            rows.append((hz, complex(real, imag)))
    return rows


def write_run(folder, bench, offsets=None, nodes=None, drop_guard=(), sweeps=None, dc_points=None):
    """Write a run folder as a core bench leaves it: guard lines, op points and the bench's table."""
    gains = GAINS if bench == "ac" else (8, 16, 32, 64)
    offsets = offsets or {}
    log, op = [], [f"bench {bench}"]
    for gain in gains:
        offset = offsets.get(gain, 0.0004)
        if gain not in drop_guard:
            log.append(f"guard_g{gain} = {abs(offset):.6g}")
        op += [f"point g{gain}", f"vdd = {VDD}", f"x = {VDD / 2}", f"xdut.vref = {VREF}",
               f"xdut.n = {VREF + offset:.6g}", "vdd#branch = -1.1e-04"]
        op += [f"{name} = {value}" for name, value in (nodes or {}).get(gain, {}).items()]
    (folder / "run.log").write_text("\n".join(log) + "\n")
    (folder / "op_points.txt").write_text("\n".join(op) + "\n")
    if bench == "ac":
        lines = ["bench ac"]
        for gain in gains:
            lines.append(f"point g{gain}")
            lines += [f"{hz:.10e} {y.real:.10e} {y.imag:.10e}" for hz, y in sweeps[gain]]
        (folder / "ac_points.txt").write_text("\n".join(lines) + "\n")
    else:
        (folder / "dc_points.txt").write_text("\n".join(["bench dc"] + dc_points) + "\n")


def series_rc(farad, ohm):
    """Rows of C in series with R over the bench's grid."""
    grid = [1e3 * 10 ** (step / 20) for step in range(41)]
    return [(hz, 1 / (ohm + 1 / (2j * math.pi * hz * farad))) for hz in grid]


def ideal_sweeps(cp_pf=0.2):
    return {gain: series_rc((2.0 * gain + cp_pf) * 1e-12, 10e3) for gain in GAINS}


# Shared admittance measure

def test_ideal_rc_against_hand_calculation(tmp_path):
    print("C_eq and Q of 128 pF in series with 10 kOhm at 10 kHz")
    hz, value = admittance.at_frequency(rc_table(tmp_path, "admittance_rc.txt"))
    ceq, q = admittance.measure(hz, value)
    wrc = 2 * math.pi * 10e3 * 10e3 * 128e-12
    assert ceq == pytest.approx(128 / (1 + wrc ** 2), rel=0.01)
    assert q == pytest.approx(1 / wrc, rel=0.01)
    assert q == pytest.approx(12.43, rel=0.01)


def test_reversed_current_gives_negative_ceq_and_fails(tmp_path):
    print("the same network with the current's sense reversed")
    hz, value = admittance.at_frequency(rc_table(tmp_path, "admittance_rc_reversed.txt"))
    assert admittance.ceq_farad(hz, value) < 0
    with pytest.raises(MeasureError, match="not positive"):
        admittance.measure(hz, value)


def test_frequency_off_the_grid_fails():
    with pytest.raises(MeasureError, match="not on the grid"):
        admittance.at_frequency([(9.9e3, 1j), (10.2e3, 1j)])


# Operating-point guard

@pytest.mark.parametrize("offset", [0.21, -0.21, -VREF])
def test_guard_refuses_n_away_from_vref(tmp_path, offset):
    print(f"N at VREF {offset:+.2f} V")
    write_run(tmp_path, "dc", offsets={32: offset}, dc_points=[])
    guard = Guard(str(tmp_path), "dc")
    assert guard.failure(32) and "over 0.2 V" in guard.failure(32)
    assert guard.failure(16) is None


@pytest.mark.parametrize("offset", [0.19, -0.19])
def test_guard_reads_n_near_vref(tmp_path, offset):
    write_run(tmp_path, "dc", offsets={64: offset}, dc_points=[])
    assert Guard(str(tmp_path), "dc").failure(64) is None


@pytest.mark.parametrize("value, fails", [(VDD + 0.011, True), (-0.011, True), (VDD + 0.009, False)])
def test_guard_refuses_a_node_past_a_rail(tmp_path, value, fails):
    write_run(tmp_path, "dc", nodes={8: {"xdut.xbank.pl": value}}, dc_points=[])
    reason = Guard(str(tmp_path), "dc").failure(8)
    assert (reason is not None and "outside the rails" in reason) == fails


def test_guard_line_missing_fails(tmp_path):
    write_run(tmp_path, "dc", drop_guard=(16,), dc_points=[])
    assert "no guard line" in Guard(str(tmp_path), "dc").failure(16)


def test_guard_line_disagreeing_with_its_nodes_fails(tmp_path):
    write_run(tmp_path, "dc", dc_points=[])
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("guard_g8 = 0.0004", "guard_g8 = 0.05"))
    assert "disagrees" in Guard(str(tmp_path), "dc").failure(8)


def test_garbled_op_points_fail(tmp_path):
    write_run(tmp_path, "dc", dc_points=[])
    points = tmp_path / "op_points.txt"
    points.write_text(points.read_text().replace("x = 0.9", "x = 0.9.1"))
    with pytest.raises(MeasureError):
        Guard(str(tmp_path), "dc")
    points.unlink()
    with pytest.raises(MeasureError, match="missing"):
        Guard(str(tmp_path), "dc")


# AC post

def test_ac_post_on_ideal_codes(tmp_path):
    print("ac post on G*2 pF + 0.2 pF in series with 10 kOhm")
    write_run(tmp_path, "ac", sweeps=ideal_sweeps())
    results = ac.figures(str(tmp_path))
    wrc = lambda pf: 2 * math.pi * 10e3 * 10e3 * pf * 1e-12
    for gain in GAINS:
        pf = 2.0 * gain + 0.2
        assert results[f"ceq_g{gain}_pf"] == pytest.approx(pf / (1 + wrc(pf) ** 2), rel=1e-4)
        assert results[f"q_g{gain}"] == pytest.approx(1 / wrc(pf), rel=1e-4)
    assert results["ratio_16_8"] == pytest.approx(results["ceq_g16_pf"] / results["ceq_g8_pf"])
    assert results["ratio_64_32"] == pytest.approx(results["ceq_g64_pf"] / results["ceq_g32_pf"])

    # The series R makes C_eq fall most at 100 kHz and G = 64
    pf = 128.2
    drop = 1 - (1 + wrc(pf) ** 2) / (1 + (10 * wrc(pf)) ** 2)
    assert results["flat_dev_pct"] == pytest.approx(drop * 100, rel=1e-3)
    assert results["cp_fit_pf"] == pytest.approx(0.2, abs=0.5)


def test_ac_post_fits_cp_without_loss(tmp_path):
    sweeps = {gain: [(hz, 2j * math.pi * hz * (2.0 * gain + 0.6) * 1e-12 + 1e-9)
                     for hz, _ in series_rc(1e-12, 1)] for gain in GAINS}
    write_run(tmp_path, "ac", sweeps=sweeps)
    results = ac.figures(str(tmp_path))
    assert results["cp_fit_pf"] == pytest.approx(0.6, abs=1e-3)
    assert results["c_fit_pf"] == pytest.approx(2.0, rel=1e-4)
    assert results["flat_dev_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("order", [(8, 64), (64, 8)])
def test_ac_post_flatness_takes_the_largest(tmp_path, order):
    print(f"flatness with the steeper roll-off at G = {order[1]}")
    farad = lambda gain: (2.0 * gain + 0.2) * 1e-12
    rolled = lambda gain, wrc: series_rc(farad(gain), wrc / (2 * math.pi * 100e3 * farad(gain)))
    flat, steep = order
    sweeps = {gain: rolled(gain, 1e-4) for gain in GAINS}
    sweeps[flat], sweeps[steep] = rolled(flat, 0.2), rolled(steep, 0.5)
    write_run(tmp_path, "ac", sweeps=sweeps)
    drop = 1 - (1 + 0.05 ** 2) / (1 + 0.5 ** 2)
    assert ac.figures(str(tmp_path))["flat_dev_pct"] == pytest.approx(drop * 100, rel=1e-3)


def test_ac_post_guard_failure_voids_the_code_and_its_ratios(tmp_path):
    write_run(tmp_path, "ac", offsets={32: 0.3}, sweeps=ideal_sweeps())
    results = ac.figures(str(tmp_path))
    for name in ("ceq_g32_pf", "q_g32", "ratio_32_16", "ratio_64_32", "flat_dev_pct", "cp_fit_pf"):
        assert isinstance(results[name], str), name
    assert isinstance(results["ratio_16_8"], float)


def test_ac_post_reversed_sense_fails_every_ratio(tmp_path):
    sweeps = {gain: [(hz, -y) for hz, y in rows] for gain, rows in ideal_sweeps().items()}
    write_run(tmp_path, "ac", sweeps=sweeps)
    results = ac.figures(str(tmp_path))
    assert all(isinstance(results[f"ratio_{a}_{b}"], str) for a, b in ((16, 8), (32, 16), (64, 32)))


def test_ac_post_truncated_or_garbled_table_fails(tmp_path):
    sweeps = ideal_sweeps()
    sweeps[64] = sweeps[64][:30]
    write_run(tmp_path, "ac", sweeps=sweeps)
    assert "sweep ends" in ac.figures(str(tmp_path))["ceq_g64_pf"]
    table = tmp_path / "ac_points.txt"
    table.write_text(table.read_text().replace("point g16\n1.0", "point g16\n1.0 x"))
    assert isinstance(ac.figures(str(tmp_path))["ceq_g16_pf"], str)
    table.write_text("bench dc\n")
    with pytest.raises(MeasureError):
        ac.figures(str(tmp_path))


# DC post

def dc_rows(x_ua=(-0.01, -0.04, -0.1, -0.25)):
    return [f"point g{gain} supply_ua {50 + gain:.4f} x_ua {x}" for gain, x in zip((8, 16, 32, 64), x_ua)]


def test_dc_post_reads_supply_and_signed_x_current(tmp_path):
    write_run(tmp_path, "dc", dc_points=dc_rows((0.3, -0.04, 0.1, -0.25)))
    results = dc.figures(str(tmp_path))
    assert results["iq_g64_ua"] == pytest.approx(114)
    assert results["ix_g8_ua"] == pytest.approx(0.3)
    assert results["ix_g64_ua"] == pytest.approx(-0.25)


def test_dc_post_missing_point_or_guard_fails(tmp_path):
    write_run(tmp_path, "dc", drop_guard=(64,), dc_points=dc_rows()[:3])
    results = dc.figures(str(tmp_path))
    assert isinstance(results["iq_g64_ua"], str) and isinstance(results["ix_g64_ua"], str)
    assert results["ix_g32_ua"] == pytest.approx(-0.1)


def test_dc_post_garbled_line_fails(tmp_path):
    write_run(tmp_path, "dc", dc_points=dc_rows()[:3] + ["point g64 supply_ua 1l4 x_ua 0"])
    with pytest.raises(MeasureError):
        dc.figures(str(tmp_path))


# Prediction table

def write_values(folder, pairs):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},\"tt_27, 3sigma of 40 samples\",{value},uA,schematic" for row, value in pairs]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [(-7.75, 6.39), (6.39, -7.75)])
def test_spread_of_a_3sigma_row_in_either_order(tmp_path, order):
    write_values(tmp_path, [("iq_g64", 115.4)] + [("ix_g64_3sigma", value) for value in order])
    mean, sigma = predictions.spread(str(tmp_path), "ix_g64_3sigma")
    assert mean == pytest.approx(-0.68)
    assert sigma == pytest.approx(14.14 / 6)


def test_spread_missing_row_fails(tmp_path):
    write_values(tmp_path, [("ix_g64_3sigma", 6.39)])
    with pytest.raises(MeasureError):
        predictions.spread(str(tmp_path), "ix_g64_3sigma")


@pytest.mark.parametrize("simulated, passes", [(2.36, True), (4.8, True), (4.9, False), (1.2, False),
                                               (2.36e-6, False), (-2.36, False)])
def test_sigma_against_the_formula(simulated, passes):
    print(f"sigma {simulated} uA against 2.43 uA")
    if passes:
        assert predictions.check_sigma(2.43, simulated) == simulated
    else:
        with pytest.raises(MeasureError):
            predictions.check_sigma(2.43, simulated)


@pytest.mark.parametrize("order", [("tt_27", "ss_125"), ("ss_125", "tt_27")])
def test_row_spans_pick_least_and_greatest(tmp_path, order):
    values = {"tt_27": 115.4, "ss_125": 145.2}
    lines = ["row,where,value,unit,netlist"] + [f"iq_g64,{where},{values[where]},uA,schematic" for where in order]
    lines.append("iq_g64,tt_27,999,uA,extracted")
    (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")
    spans = predictions.row_spans(str(tmp_path / "values.csv"), ("iq_g64",))
    assert spans["iq_g64"] == ((115.4, "tt_27"), (145.2, "ss_125"))


def test_row_spans_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        predictions.row_spans(str(tmp_path / "values.csv"))
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\niq_g64,tt_27,fast,uA,schematic\n")
    with pytest.raises(MeasureError):
        predictions.row_spans(str(tmp_path / "values.csv"), ("iq_g64",))
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\niq_g64,tt_27,1,uA,schematic\n")
    with pytest.raises(MeasureError, match="q_g64"):
        predictions.row_spans(str(tmp_path / "values.csv"), ("iq_g64", "q_g64"))
