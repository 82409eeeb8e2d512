"""Bench post scripts."""

import copy
import math
import os
import re
import tomllib

import pytest

from curmulti import spice
from curmulti.measure import ac, admittance, dc, predictions
from curmulti.measure.guard import Guard
from curmulti.measure.readings import GAINS, MeasureError, split_points

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZES = os.path.join(ROOT, "curmulti", "sizing", "sizes.toml")
LIMITS = os.path.join(ROOT, "signoff", "curmulti.limits.toml")
VDD = 1.8
VREF = 0.94


def rc_table(tmp_path, name):
    """Sweep the ideal R-C case with ngspice; return its (Hz, Y) rows."""
    with open(os.path.join(CASES, "admittance_rc.spice")) as handle:
        _, errors, output = spice.run("admittance_rc", handle.read(), str(tmp_path))
    assert not errors, output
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


def flat_sweeps():
    """Rows of 2 pF per unit of G with a tiny loss, so C_eq is the same at every frequency."""
    return {gain: [(hz, 2j * math.pi * hz * 2.0 * gain * 1e-12 + 1e-9) for hz, _ in series_rc(1e-12, 1)]
            for gain in GAINS}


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

@pytest.mark.parametrize("offset", [0.21, -0.21, -VREF, 0.2005, -0.2005])
def test_guard_refuses_n_away_from_vref(tmp_path, offset):
    print(f"N at VREF {offset:+.4f} V")
    write_run(tmp_path, "dc", offsets={32: offset}, dc_points=[])
    guard = Guard(str(tmp_path), "dc")
    assert guard.failure(32) and "over 0.2 V" in guard.failure(32)
    assert guard.failure(16) is None


@pytest.mark.parametrize("offset", [0.19, -0.19, 0.1995, -0.1995])
def test_guard_reads_n_near_vref(tmp_path, offset):
    print(f"N at VREF {offset:+.4f} V")
    write_run(tmp_path, "dc", offsets={64: offset}, dc_points=[])
    assert Guard(str(tmp_path), "dc").failure(64) is None


@pytest.mark.parametrize("value, fails", [(VDD + 0.011, True), (-0.011, True), (VDD + 0.009, False),
                                          (VDD + 0.0105, True), (VDD + 0.0095, False),
                                          (-0.0105, True), (-0.0095, False)])
def test_guard_refuses_a_node_past_a_rail(tmp_path, value, fails):
    print(f"a node at {value:.4f} V, {'past' if fails else 'inside'} the 10 mV margin")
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


@pytest.mark.parametrize("first, second", [(0.0004, 0.3), (0.3, 0.0004)])
def test_guard_line_twice_for_one_code_fails(tmp_path, first, second):
    print(f"two guard lines for G = 16: {first} V, then {second} V")
    write_run(tmp_path, "dc", dc_points=[])
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("guard_g16 = 0.0004", f"guard_g16 = {first}\nguard_g16 = {second}"))
    with pytest.raises(MeasureError, match="guard line g16 appears twice"):
        Guard(str(tmp_path), "dc")


@pytest.mark.parametrize("value", [VREF + 0.0004, 0.0], ids=["same", "at VSS"])
def test_node_twice_in_one_point_fails(tmp_path, value):
    print(f"xdut.n listed twice at G = 32, the second at {value} V")
    write_run(tmp_path, "dc", nodes={32: {"xdut.n": value}}, dc_points=[])
    with pytest.raises(MeasureError, match="xdut.n appears twice"):
        Guard(str(tmp_path), "dc")


def test_code_twice_in_a_points_file_fails(tmp_path):
    print("point g8 twice in op_points.txt and in ac_points.txt")
    text = "bench ac\npoint g8\nvdd = 1.8\npoint g16\nvdd = 1.8\npoint g8\nvdd = 1.8\n"
    with pytest.raises(MeasureError, match="point g8 appears twice"):
        split_points(text, "ac", "op_points.txt")
    write_run(tmp_path, "ac", sweeps=ideal_sweeps())
    table = tmp_path / "ac_points.txt"
    table.write_text(table.read_text() + "point g8\n" + table.read_text().split("point g8\n")[1].split("point")[0])
    with pytest.raises(MeasureError, match="point g8 appears twice"):
        ac.figures(str(tmp_path))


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


@pytest.mark.parametrize("gain", [8, 40, 64])
@pytest.mark.parametrize("index, scale", [(0, 1.07), (-1, 0.95)])
def test_ac_post_flatness_reaches_both_ends(tmp_path, gain, index, scale):
    sweeps = flat_sweeps()
    hz, value = sweeps[gain][index]
    print(f"C_eq off by {(scale - 1) * 100:+.0f}% at {hz:g} Hz only, G = {gain}")
    sweeps[gain][index] = (hz, complex(value.real, value.imag * scale))
    write_run(tmp_path, "ac", sweeps=sweeps)
    assert ac.figures(str(tmp_path))["flat_dev_pct"] == pytest.approx(abs(scale - 1) * 100, rel=1e-6)


@pytest.mark.parametrize("low, high", [(1.04, 0.93), (1.07, 0.96)])
def test_ac_post_flatness_takes_the_larger_end(tmp_path, low, high):
    print(f"C_eq at G = 24 scaled by {low} at 1 kHz and by {high} at 100 kHz")
    sweeps = flat_sweeps()
    for index, scale in ((0, low), (-1, high)):
        hz, value = sweeps[24][index]
        sweeps[24][index] = (hz, complex(value.real, value.imag * scale))
    write_run(tmp_path, "ac", sweeps=sweeps)
    expected = max(abs(low - 1), abs(high - 1)) * 100
    assert ac.figures(str(tmp_path))["flat_dev_pct"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_ac_post_keeps_the_sign_of_q(tmp_path, sign):
    print(f"G = 64 as 128 pF beside a conductance of sign {sign:+d}, Q = {sign * 20:+d}")
    farad = 128e-12
    conductance = sign * 2 * math.pi * 10e3 * farad / 20
    sweeps = flat_sweeps()
    sweeps[64] = [(hz, complex(conductance, 2 * math.pi * hz * farad)) for hz, _ in sweeps[64]]
    write_run(tmp_path, "ac", sweeps=sweeps)
    results = ac.figures(str(tmp_path))
    assert results["ceq_g64_pf"] == pytest.approx(128, rel=1e-6)
    assert results["q_g64"] == pytest.approx(sign * 20, rel=1e-6)

    # A negative resistance at X must fail the locked row, never pass on |Q|
    with open(LIMITS, "rb") as handle:
        row = next(spec for spec in tomllib.load(handle)["spec"] if spec["name"] == "q_g64")
    assert row["figure"] == "ac.q_g64"
    assert (results["q_g64"] >= row["min"]) == (sign > 0)


@pytest.mark.parametrize("fault", ["repeated", "falling"])
def test_ac_post_sweep_that_does_not_rise_fails(tmp_path, fault):
    print(f"G = 32 sweep with a {fault} frequency")
    sweeps = ideal_sweeps()
    rows = sweeps[32]
    if fault == "repeated":
        sweeps[32] = rows[:21] + rows[20:]
    else:
        sweeps[32] = rows[:5] + [rows[6], rows[5]] + rows[7:]
    write_run(tmp_path, "ac", sweeps=sweeps)
    results = ac.figures(str(tmp_path))
    assert re.search("appears twice" if fault == "repeated" else "sweep falls", results["ceq_g32_pf"])
    assert isinstance(results["q_g32"], str) and isinstance(results["ratio_32_16"], str)
    assert isinstance(results["ceq_g16_pf"], float)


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


@pytest.mark.parametrize("gain", [16, 64])
@pytest.mark.parametrize("rail", ["VSS", "VDD"])
def test_dc_post_voids_a_code_with_n_at_a_rail(tmp_path, gain, rail):
    print(f"every dc point present, N at {rail} at G = {gain}")
    offset = -VREF if rail == "VSS" else VDD - VREF
    write_run(tmp_path, "dc", offsets={gain: offset}, dc_points=dc_rows())
    results = dc.figures(str(tmp_path))
    voided = [f"ix_g{gain}_ua"] + (["iq_g64_ua"] if gain == 64 else [])
    for name in voided:
        assert isinstance(results[name], str) and "over 0.2 V" in results[name], name
    expected = dict(zip((8, 16, 32, 64), (-0.01, -0.04, -0.1, -0.25)))
    for other in (8, 16, 32, 64):
        if other != gain:
            assert results[f"ix_g{other}_ua"] == pytest.approx(expected[other])
    if gain != 64:
        assert results["iq_g64_ua"] == pytest.approx(114)


@pytest.mark.parametrize("first", [True, False])
def test_dc_post_two_lines_for_one_code_fail(tmp_path, first):
    extra = "point g32 supply_ua 90.0000 x_ua 0.5"
    print(f"a second G = 32 line {'before' if first else 'after'} the bench's")
    rows = dc_rows()
    rows.insert(2 if first else 3, extra)
    write_run(tmp_path, "dc", dc_points=rows)
    with pytest.raises(MeasureError, match="point g32 appears twice"):
        dc.figures(str(tmp_path))


def test_dc_post_garbled_line_fails(tmp_path):
    write_run(tmp_path, "dc", dc_points=dc_rows()[:3] + ["point g64 supply_ua 1l4 x_ua 0"])
    with pytest.raises(MeasureError):
        dc.figures(str(tmp_path))


# Prediction table

def sizing_predictions():
    with open(SIZES, "rb") as handle:
        return tomllib.load(handle)["predicted"]


def bench_figures():
    """Figures as the dc and ac posts print them at the typical corner."""
    dc_figures = {"iq_g64_ua": 115.4, "ix_g8_ua": -0.01, "ix_g16_ua": -0.04, "ix_g32_ua": -0.1,
                  "ix_g64_ua": -0.25}
    ac_figures = {f"ceq_g{gain}_pf": 1.99 * gain for gain in GAINS}
    ac_figures.update(q_g64=16.46, cp_fit_pf=0.34)
    return dc_figures, ac_figures


def test_prediction_rows_take_the_sizing_figures():
    print(f"prediction rows against {SIZES}")
    assert os.path.samefile(predictions.SIZES, SIZES)
    predicted = sizing_predictions()
    dc_figures, ac_figures = bench_figures()
    table = {name: rest for name, *rest in predictions.rows(predicted, dc_figures, ac_figures, -0.68, 2.36)}
    assert table["C_eq, G = 64"] == ["pF", predicted["ceq_pf_tt_27"]["g64"], ac_figures["ceq_g64_pf"]]
    assert table["Q, G = 64"] == ["", predicted["q_g64"]["tt_27"], 16.46]
    assert table["ix, G = 32, nominal"] == ["uA", None, -0.1]


@pytest.mark.parametrize("source, keys", [("ac", ("q_g64",)), ("dc", ("ix_g32_ua",)),
                                          ("predicted", ("cp_pf_estimate",)),
                                          ("predicted", ("q_g64", "tt_27"))],
                         ids=["ac q_g64", "dc ix_g32_ua", "sizing cp_pf_estimate", "sizing q_g64.tt_27"])
def test_prediction_rows_missing_entry_fails(source, keys):
    named = ".".join(keys)
    print(f"prediction rows without {source} {named}")
    tables = dict(zip(("dc", "ac"), bench_figures()), predicted=copy.deepcopy(sizing_predictions()))
    parent = tables[source]
    for key in keys[:-1]:
        parent = parent[key]
    del parent[keys[-1]]
    with pytest.raises(MeasureError, match=re.escape(f"has no {named}")):
        predictions.rows(tables["predicted"], tables["dc"], tables["ac"], -0.68, 2.36)


def test_prediction_text_difference_cells():
    print("Difference cells of the prediction table")
    table = [("Iq, G = 64", "uA", 112.52, 115.4), ("C_eq, G = 64", "pF", 128.418, 121.9),
             ("ix, G = 64, nominal", "uA", None, -0.25)]
    lines = predictions.text(table, {"iq_g64": ((115.4, "tt_27"), (145.2, "ss_125"))}, "0000000").splitlines()

    # 115.4 / 112.52 = 1.0256 and 121.9 / 128.418 = 0.9492
    assert "| Iq, G = 64 | uA | 112.5 | 115.4 | +2.6% |" in lines
    assert "| C_eq, G = 64 | pF | 128.4 | 121.9 | -5.1% |" in lines
    assert "| ix, G = 64, nominal | uA | none | -0.25 | |" in lines


def test_prediction_text_zero_prediction_fails():
    with pytest.raises(MeasureError, match="predicts zero"):
        predictions.text([("Cp, intercept of C_eq against G", "pF", 0.0, 0.34)], {}, "0000000")


def write_post(folder, lines):
    path = folder / "ac" / predictions.CORNER
    path.mkdir(parents=True)
    (path / "post.log").write_text("\n".join(lines + ["ac post: 2 figures read, 0 failed"]) + "\n")


def test_post_figures_read(tmp_path):
    write_post(tmp_path, ["q_g64 = 16.46", "ratio_16_8 = 1.9785"])
    assert predictions.post_figures(str(tmp_path), "ac") == {"q_g64": 16.46, "ratio_16_8": 1.9785}


@pytest.mark.parametrize("lines, message", [
    (["q_g64 = failed (|V(N) - VREF| = 0.900 V at G = 64, over 0.2 V)"], "q_g64 failed .*over 0.2 V"),
    (["q_g64 = 16.46", "q_g64 = 17.0"], "printed twice"),
    (["q_g64 = 16.4.6"], "not a number"),
])
def test_post_figures_refuse(tmp_path, lines, message):
    write_post(tmp_path, lines)
    with pytest.raises(MeasureError, match=message):
        predictions.post_figures(str(tmp_path), "ac")
    with pytest.raises(MeasureError, match="missing"):
        predictions.post_figures(str(tmp_path / "none"), "ac")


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
    with pytest.raises(MeasureError, match="missing"):
        predictions.spread(str(tmp_path), "ix_g64_3sigma")
    write_values(tmp_path, [("ix_g64_3sigma", 6.39)])
    with pytest.raises(MeasureError):
        predictions.spread(str(tmp_path), "ix_g64_3sigma")
    write_values(tmp_path, [("ix_g64_3sigma", 6.39), ("ix_g64_3sigma", "6.3x")])
    with pytest.raises(MeasureError, match="not a number"):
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


def write_ac_table(path, gains=(8, 64), zero=0.15e-6, square=3.0e-15, points=41):
    """An ac table from 1 to 100 kHz at 20 points a decade with Re(Y) = zero + square f^2."""
    lines = ["bench ac"]
    for gain in gains:
        lines.append(f"point g{gain}")
        for step in range(points):
            hz = 10 ** (3 + step / 20)
            lines.append(f" {hz:.10e}  {zero + square * hz ** 2:.10e}  {1e-10 * hz:.10e}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_real_part_split_recovers_both_parts(tmp_path):
    path = write_ac_table(tmp_path / "ac_points.txt")
    zero, square = predictions.real_part_split(path)
    print(f"0.15 uS and 0.3 uS at 10 kHz read as {zero:.6f} and {square:.6f}")
    assert zero == pytest.approx(0.15, rel=1e-6)
    assert square == pytest.approx(0.30, rel=1e-6)


@pytest.mark.parametrize("gains, points, message", [((8,), 41, "no table for G = 64"),
                                                    ((64,), 20, "20 Hz|sweep ends")],
                         ids=["no G = 64", "sweep cut short"])
def test_real_part_split_refuses_a_short_table(tmp_path, gains, points, message):
    path = write_ac_table(tmp_path / "ac_points.txt", gains=gains, points=points)
    with pytest.raises(MeasureError, match=message):
        predictions.real_part_split(path)


def test_real_part_split_refuses_a_garbled_row(tmp_path):
    path = write_ac_table(tmp_path / "ac_points.txt")
    text = (tmp_path / "ac_points.txt").read_text().replace("point g64\n 1.0", "point g64\n x.0")
    (tmp_path / "ac_points.txt").write_text(text)
    with pytest.raises(MeasureError):
        predictions.real_part_split(path)
