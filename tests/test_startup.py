"""startup bench post, on a hand case and on written runs."""

import re

import pytest

from curmulti import spice
from curmulti.blocks import netlist
from curmulti.measure import startup
from curmulti.measure.readings import MeasureError

SUPPLY_UA = 20.0
BRANCHES = 4.0

# Ideal bias cell for the hand case: 18 uA from VDD and 9 nA from VDDS, whatever the supply.
# iref_ratio = 18 / 20 = 0.9, release_ratio = 9 nA / (18 uA / 4) = 0.002.
IDEAL = """.subckt bias VDD VSS VDDS VREF PG VCP VCN
IMAIN VDD VSS 18u
ISTART VDDS VSS 9n
RVREF VREF VSS 1meg
RPG PG VSS 1meg
RVCP VCP VSS 1meg
RVCN VCN VSS 1meg
.ends
"""

# The same with the two supply pins swapped inside the cell
SWAPPED = IDEAL.replace("IMAIN VDD VSS", "IMAIN VDDS VSS").replace("ISTART VDDS VSS", "ISTART VDD VSS")


@pytest.fixture(scope="module")
def bench_lines(tmp_path_factory):
    """The startup bench as xschem writes it, up to the end of its control script."""
    outdir = tmp_path_factory.mktemp("startup_bench")
    netlist.benches(str(outdir))
    lines = (outdir / "bench" / "startup.spice").read_text().splitlines()
    return lines[:lines.index(".endc") + 1]


def hand_case(bench_lines, folder, cell):
    """Run the bench's own deck with an ideal bias cell; return its figures."""
    deck = "\n".join([bench_lines[0], ".param vdd=1.8", *bench_lines[1:], cell, ".end"]) + "\n"
    print("running the startup deck on an ideal bias cell")
    _, errors, output = spice.run("startup_ideal", deck, str(folder))
    assert not errors, output
    return startup.figures(str(folder), supply_ua=SUPPLY_UA, branches=BRANCHES)


def test_hand_case_reads_its_ratios(bench_lines, tmp_path):
    found = hand_case(bench_lines, tmp_path, IDEAL)
    named = dict(found)
    for wave in startup.WAVES:
        print(f"{wave}: iref {named[f'iref_ratio_{wave}']:.5f}, release {named[f'release_ratio_{wave}']:.6f}")
        assert named[f"iref_ratio_{wave}"] == pytest.approx(0.9, rel=1e-4)
        assert named[f"release_ratio_{wave}"] == pytest.approx(0.002, rel=1e-3)
    assert [value for name, value in found if name == "iref_ratio"] == pytest.approx([0.9] * 4, rel=1e-4)


def test_swapped_pins_fail(bench_lines, tmp_path):
    found = hand_case(bench_lines, tmp_path, SWAPPED)
    iref = [value for name, value in found if name == "iref_ratio"]
    release = [value for name, value in found if name == "release_ratio"]
    print(f"swapped: iref {iref[0]:.3g}, release {release[0]}")
    assert all(value < 0.5 for value in iref)
    assert all(isinstance(value, str) and "not running" in value for value in release)


def write_run(folder, readings=None, text=None):
    """A startup run folder with one line a waveform; readings override (level, supply, main, start)."""
    readings = readings or {}
    lines = ["bench startup"]
    for wave in startup.WAVES:
        level, supply, main, start = readings.get(wave, (1.8, 1.8, 18e-6, 9e-9))
        lines.append(f"wave {wave} read_s 0.001 level_v {level} supply_v {supply} main_a {main} start_a {start}")
    (folder / "startup_points.txt").write_text(text if text is not None else "\n".join(lines) + "\n")
    return str(folder)


def read(folder):
    return dict(startup.figures(folder, supply_ua=SUPPLY_UA, branches=BRANCHES))


@pytest.mark.parametrize("supply, settled", [(1.7991, True), (1.7989, False), (1.8011, False)],
                         ids=["0.9 mV low", "1.1 mV low", "1.1 mV high"])
def test_supply_off_vdd_fails(tmp_path, supply, settled):
    found = read(write_run(tmp_path, {"dip": (1.8, supply, 18e-6, 9e-9)}))
    assert isinstance(found["iref_ratio_dip"], str) != settled
    assert isinstance(found["release_ratio_dip"], str) != settled
    assert found["iref_ratio_ramp_10us"] == pytest.approx(0.9)


@pytest.mark.parametrize("main, running", [(10.02e-6, True), (9.98e-6, False)],
                         ids=["just above half", "just below half"])
def test_release_is_read_only_at_a_running_reference(tmp_path, main, running):
    found = read(write_run(tmp_path, {"ramp_1ms": (1.8, 1.8, main, 9e-9)}))
    assert found["iref_ratio_ramp_1ms"] == pytest.approx(main / 20e-6)
    assert isinstance(found["release_ratio_ramp_1ms"], str) != running


def test_release_just_either_side_of_the_limit(tmp_path):
    # 45 nA over 18 uA / 4 is exactly 1%
    found = read(write_run(tmp_path, {"ramp_10us": (1.8, 1.8, 18e-6, 44.9e-9), "dip": (1.8, 1.8, 18e-6, 45.1e-9)}))
    assert found["release_ratio_ramp_10us"] < 0.01 < found["release_ratio_dip"]


def test_start_current_out_of_its_pin_fails(tmp_path):
    found = read(write_run(tmp_path, {"ramp_100ms": (1.8, 1.8, 18e-6, -9e-9)}))
    assert "flows out of the pin" in found["release_ratio_ramp_100ms"]


def test_each_wave_printed_under_the_row_name(tmp_path):
    found = startup.figures(write_run(tmp_path), supply_ua=SUPPLY_UA, branches=BRANCHES)
    assert [name for name, _ in found].count("iref_ratio") == 4
    assert [name for name, _ in found].count("release_ratio") == 4


def test_predicted_values_from_the_sizes_file():
    supply, branches = startup.predicted()
    print(f"bias supply {supply:.3f} uA, {branches:.3f} branches of the reference")
    assert 10 < supply < 40 and branches == pytest.approx(4.0, rel=1e-3)


GOOD = "wave {} read_s 0.001 level_v 1.8 supply_v 1.8 main_a 1.8e-05 start_a 9e-09"


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("bench dc\n", "does not begin with 'bench startup'"),
    ("bench startup\n" + "\n".join(GOOD.format(w) for w in startup.WAVES[:3]) + "\n", "no reading for dip"),
    ("bench startup\n" + "\n".join(GOOD.format(w) for w in (*startup.WAVES, "dip")) + "\n", "dip appears twice"),
    ("bench startup\n" + "\n".join(GOOD.format(w) for w in (*startup.WAVES, "ramp_1s")) + "\n", "unknown waveform"),
    ("bench startup\n" + GOOD.format("dip").replace("1.8e-05", "garbled") + "\n", "'garbled' is not a number"),
    ("bench startup\n" + GOOD.format("dip").replace(" start_a 9e-09", "") + "\n", "unparsed line"),
], ids=["missing", "other bench", "missing wave", "wave twice", "unknown wave", "garbled value", "short line"])
def test_missing_or_garbled_output_fails(tmp_path, text, message):
    if text is None:
        folder = str(tmp_path)
    else:
        folder = write_run(tmp_path, text=text)
    with pytest.raises(MeasureError, match=re.escape(message) if "'" not in message else message):
        read(folder)
