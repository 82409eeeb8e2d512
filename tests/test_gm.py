"""gm bench post, on synthetic runs and once on the kit."""

import os
import re
import tomllib

import numpy as np
import pytest

from curmulti import spice
from curmulti.blocks import netlist
from curmulti.measure import gm
from curmulti.measure.readings import MeasureError
from curmulti.sizing import corners, devices, design

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
VDD = 1.8
VREF = 0.93
PREDICTED_UA = 5.0
FREQUENCY = 10e3
STEP = 50e-9


def write_run(folder, branch_ua=5.0, gm_us=70.0, third=0.0, skew=0.0, swap=False, op_extra=(), points=None):
    """A gm run folder: an operating point near VREF and two periods of both branches.

    third adds a third harmonic to the differential output (a share of its fundamental), and skew
    a second harmonic to branch A alone, which makes its positive peak larger than its negative.
    """
    op = ["bench gm", f"vdd = {VDD}", f"vref = {VREF}", f"ina = {VREF}", f"inb = {VREF}", "xgm.sa = 0.26",
          f"vpl#branch = {branch_ua * 1e-6:.6g}", f"vnl#branch = {branch_ua * 0.97e-6:.6g}", *op_extra]
    (folder / "op_points.txt").write_text("\n".join(op) + "\n")
    if points is None:
        times = np.arange(4001) * STEP
        phase = 2 * np.pi * FREQUENCY * times
        drive = 0.1 * np.sin(phase)
        half = gm_us * 1e-6 * (drive + third * 0.1 * np.sin(3 * phase)) / 2
        a = branch_ua * 1e-6 - half + skew * branch_ua * 1e-6 * np.cos(2 * phase)
        b = branch_ua * 1e-6 + half
        if swap:
            a, b = b, a
        rows = [" time v(ina) v(inb) i(vpl) i(vnl)"]
        rows += [f" {t:.8e} {VREF + d / 2:.10e} {VREF - d / 2:.10e} {x:.10e} {y:.10e}"
                 for t, d, x, y in zip(times, drive, a, b)]
        points = "\n".join(rows) + "\n"
    (folder / "gm_points.txt").write_text(points)
    return str(folder)


def read(folder):
    return gm.figures(folder, predicted_ua=PREDICTED_UA)


def test_known_transconductance_thd_and_modulation(tmp_path):
    found = read(write_run(tmp_path, gm_us=70.0, third=0.01))
    print(found)
    assert found["gm_us"] == pytest.approx(70.0, rel=1e-4)
    assert found["gm_thd_db"] == pytest.approx(-40.0, abs=0.05)

    # Each branch swings by gm * 0.1 V / 2 = 3.5 uA over 5 uA, less the third harmonic at the peak
    assert found["branch_mod_b"] == pytest.approx(0.7 * (1 - 0.01), rel=1e-6)


def test_swapped_outputs_read_a_negative_gm(tmp_path):
    assert read(write_run(tmp_path, swap=True))["gm_us"] == pytest.approx(-70.0, rel=1e-4)


@pytest.mark.parametrize("skew", [0.05, -0.05], ids=["negative peak larger", "positive peak larger"])
def test_modulation_takes_the_larger_peak_either_way(tmp_path, skew):
    # cos(2 wt) is -1 at both peaks of sin(wt), so a positive skew deepens the trough and a negative one
    # raises the crest, each to 0.75
    found = read(write_run(tmp_path, skew=skew))
    print(f"skew {skew}: branch A {found['branch_mod_a']:.4f}, branch B {found['branch_mod_b']:.4f}")
    assert found["branch_mod_a"] == pytest.approx(0.7 + abs(skew), abs=0.01)
    assert found["branch_mod_b"] == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("gm_us, cut", [(99.8, False), (100.2, True)], ids=["just under 1", "just past 1"])
def test_branch_at_cut_off_fails_the_thd_reading(tmp_path, gm_us, cut):
    # Each branch swings by gm * 0.05 V over 5 uA, so 100 uS reaches a modulation of 1
    found = read(write_run(tmp_path, gm_us=gm_us))
    print(found)
    assert isinstance(found["gm_thd_db"], str) == cut
    if cut:
        assert "cut off" in found["gm_thd_db"]


@pytest.mark.parametrize("branch_ua, fails", [(2.6, False), (2.4, True), (9.9, False), (10.4, True)],
                         ids=["just above the floor", "just below the floor", "just under the ceiling",
                              "just over the ceiling"])
def test_branch_at_rest_outside_its_band_fails(tmp_path, branch_ua, fails):
    # Branch B at rest sits at 0.97 of A, so its current bounds the floor and A's the ceiling
    folder = write_run(tmp_path, branch_ua=branch_ua, gm_us=10.0)
    if fails:
        with pytest.raises(MeasureError, match="at rest carries"):
            read(folder)
    else:
        read(folder)


@pytest.mark.parametrize("extra, fails", [(("xgm.da = 1.809",), False), (("xgm.da = 1.811",), True),
                                          (("xgm.sb = -0.011",), True)],
                         ids=["9 mV past VDD", "11 mV past VDD", "11 mV below VSS"])
def test_node_past_a_rail_fails(tmp_path, extra, fails):
    folder = write_run(tmp_path, op_extra=extra)
    if fails:
        with pytest.raises(MeasureError, match="outside the rails"):
            read(folder)
    else:
        read(folder)


@pytest.mark.parametrize("change, message", [
    (lambda folder: (folder / "op_points.txt").unlink(), "op_points.txt: missing"),
    (lambda folder: (folder / "gm_points.txt").unlink(), "gm_points.txt: missing"),
    (lambda folder: (folder / "op_points.txt").write_text("bench gm\nvdd = 1.8\nvpl#branch = 5e-6\n"),
     "no branch current vnl#branch"),
    (lambda folder: (folder / "op_points.txt").write_text("bench dc\nvdd = 1.8\n"), "does not begin with 'bench gm'"),
    (lambda folder: (folder / "op_points.txt").write_text("bench gm\nvdd 1.8\n"), "unparsed line"),
    (lambda folder: (folder / "gm_points.txt").write_text(
        "\n".join((folder / "gm_points.txt").read_text().splitlines()[:3000]) + "\n"), "periods, not a whole"),
    (lambda folder: (folder / "gm_points.txt").write_text(
        (folder / "gm_points.txt").read_text().replace("i(vnl)", "i(vx)")), "no column i\\(vnl\\)"),
    (lambda folder: (folder / "gm_points.txt").write_text(
        re.sub(r"\n( 5\.0+e-08 \S+ \S+) \S+", r"\n\1 garbled", (folder / "gm_points.txt").read_text())),
     "'garbled' is not a number"),
], ids=["no op", "no record", "no branch", "other bench", "garbled op", "short record", "missing column",
        "garbled record"])
def test_missing_or_garbled_output_fails(tmp_path, change, message):
    folder = write_run(tmp_path)
    change(tmp_path)
    with pytest.raises(MeasureError, match=message):
        read(folder)


# Once on the kit at tt_27: the post against ngspice's own fourier of the same run, and gm against 2/R

@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    outdir = tmp_path_factory.mktemp("gm_bench")
    netlist.benches(str(outdir))
    typical = corners.spec()[0]
    assert typical.name == "tt_27"
    lines = (outdir / "bench" / "gm.spice").read_text().splitlines()
    fourier = ["let iout = i(vpl) - i(vnl)", "fourier 10k iout"]
    body = "\n".join(lines[1:]).replace("wrdata gm_points.txt", "\n".join(fourier) + "\nwrdata gm_points.txt")
    deck = "\n".join([lines[0], *corners.model_lines(typical), body]) + "\n"
    folder = outdir / "run"
    folder.mkdir()
    print("gm bench at tt_27 with a fourier analysis added")
    _, errors, output = spice.run("gm", deck, str(folder))
    assert not errors, errors
    (folder / "run.log").write_text(output)
    return str(folder), output


def test_thd_agrees_with_ngspice_fourier(kit_run):
    folder, output = kit_run
    found = gm.figures(folder)
    match = re.search(r"THD:\s*(\S+)\s*%", output)
    assert match, "no fourier THD in the log"
    fourier_db = 20 * np.log10(float(match.group(1)) / 100)
    print(f"post {found['gm_thd_db']:.3f} dB, ngspice fourier {fourier_db:.3f} dB")
    assert found["gm_thd_db"] == pytest.approx(fourier_db, abs=0.5)
    assert found["gm_thd_db"] < -40


def test_gm_against_two_over_r(kit_run):
    # Hand value 2/R from the passive table; the followers' body effect (gain near 1/n) keeps the
    # measured value some 10 to 15% below it
    folder, _ = kit_run
    found = gm.figures(folder)
    segment = devices.read_passives().res_high_po_kohm("tt_27", design.RESISTOR_SEGMENT[0])
    hand = 2e3 / (design.DEGENERATION_SEGMENTS * segment)
    print(f"gm {found['gm_us']:.2f} uS, 2/R {hand:.2f} uS, ratio {found['gm_us'] / hand:.3f}")
    assert 0.8 < found["gm_us"] / hand < 0.95


def test_gm_against_the_sizing(kit_run):
    # The sizing holds the followers' gain and each output copy's gain from its drain voltage
    folder, _ = kit_run
    found = gm.figures(folder)
    with open(gm.SIZES, "rb") as handle:
        predicted = tomllib.load(handle)["predicted"]["gm_cell_us_tt_27"]
    print(f"gm {found['gm_us']:.2f} uS, sizing {predicted:.2f} uS, {100 * (found['gm_us'] / predicted - 1):+.2f}%")
    assert found["gm_us"] == pytest.approx(predicted, rel=0.03)
