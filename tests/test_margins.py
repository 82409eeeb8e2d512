"""Saturation-margin check."""

import os
import re

import pytest

from curmulti.blocks import netlist
from curmulti.checks import margins
from curmulti.measure.guard import Guard
from curmulti.measure.readings import OCTAVE_GAINS, MeasureError
from curmulti.sizing import corners, devices as table

NFET = margins.Device("xbank", "xmnx_a_0", "nfet_01v8", "xdut.xbank.una", "0", "a")
PFET = margins.Device("xbank", "xmpx_a_0", "pfet_01v8", "xdut.xbank.upa", "vdd", "a")

# Units on at each octave code: 7 + 8 + 16 + 32 of each of four kinds, besides the 10 gm_cell
# devices and the 24 gate-line and N copy devices
JUDGED = {8: 62, 16: 94, 32: 158, 64: 286}


def reading(device, vds, vdsat, gain=8):
    return margins.Reading(device, gain, vds, vdsat, 1e-6)


# Judging

@pytest.mark.parametrize("vdsat, passes", [(0.1499, True), (0.1501, False)])
def test_limit(vdsat, passes):
    least, under = margins.judge([reading(NFET, 0.2, vdsat)])
    print(f"margin {least.margin:.4f} V, {'pass' if not under else 'fail'}")
    assert (not under) is passes


@pytest.mark.parametrize("order", [1, -1])
def test_least_named(order):
    low, high = reading(PFET, 0.30, 0.22, gain=64), reading(NFET, 0.30, 0.12, gain=16)
    least, under = margins.judge([low, high][::order])
    assert least is low and not under
    assert least.device.path == "xbank.xmpx_a_0" and least.gain == 64
    assert least.margin == pytest.approx(0.08)


def test_nfet_margin():
    assert reading(NFET, 0.25, 0.08).margin == pytest.approx(0.17)


@pytest.mark.parametrize("sign", [1, -1])
def test_pfet_margin_either_sign(sign):
    # ngspice 45 reports the kit's pfet vds and vdsat positive; the pfet convention signs them negative
    assert reading(PFET, sign * 0.25, sign * 0.08).margin == pytest.approx(0.17)


def test_pfet_out_of_saturation_fails():
    least, under = margins.judge([reading(PFET, -0.10, -0.13)])
    assert least.margin == pytest.approx(-0.03) and under == [least]


def test_no_readings_fails():
    with pytest.raises(MeasureError, match="no readings"):
        margins.judge([])


# Reading a run folder

def write_run(folder, guard=0.001):
    """Write the run.log and op_points.txt of a run over NFET and PFET."""
    log, points = [], ["bench margins"]
    for gain in OCTAVE_GAINS:
        log.append(f"guard_g{gain} = {guard}")
        points += [f"point g{gain}", "vdd = 1.8", "x = 0.9", f"xdut.n = {0.93 + guard}",
                   "xdut.vref = 0.93",
                   "xdut.xbank.una = 0.2", "xdut.xbank.upa = 1.5", "vdd#branch = -1e-4"]
        for index, figures in enumerate([(0.2, 0.08, 1e-6), (0.3, 0.12, -1e-6)]):
            for quantity, value in zip(margins.QUANTITIES, figures):
                log.append(f"{quantity}_{gain}_{index} = {value:e}")
    (folder / "run.log").write_text("\n".join(log) + "\n")
    (folder / "op_points.txt").write_text("\n".join(points) + "\n")


def test_reads_a_run(tmp_path):
    write_run(tmp_path)
    readings = margins.corner_readings(str(tmp_path), [NFET, PFET], 1.8)
    assert len(readings) == 2 * len(OCTAVE_GAINS)
    least, under = margins.judge(readings)
    assert least.device is NFET and least.margin == pytest.approx(0.12) and not under


def drop(name):
    def edit(text):
        return "".join(line for line in text.splitlines(True) if not line.startswith(name))
    return edit


def put(name, value):
    def edit(text):
        return re.sub(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.MULTILINE)
    return edit


CASES = {
    "empty log": ("run.log", lambda text: "", "no guard line"),
    "empty points": ("op_points.txt", lambda text: "", "does not begin"),
    "non-number": ("run.log", put("vdsat_16_1", "0.12x"), "vdsat_16_1: '0.12x' is not a number"),
    "no value": ("run.log", put("vds_64_1", ""), "vds_64_1: '' is not a number"),
    "nan": ("run.log", put("vds_8_0", "nan"), "vds_8_0: nan is not finite"),
    "device missing": ("run.log", drop("vds_32_1 ="), "no vds of xbank.xmpx_a_0 at G = 32"),
    "printed twice": ("run.log", lambda text: text + "id_8_0 = 1e-6\n", "printed twice"),
    "node missing": ("op_points.txt", drop("xdut.xbank.upa"), "no node xdut.xbank.upa"),
    "stale vds": ("op_points.txt", put("xdut.xbank.una", "0.25"), "nodes are 0.2500 V apart"),
    "supply": ("op_points.txt", put("vdd", "1.62"), "V\\(vdd\\) = 1.6200"),
    "x high": ("op_points.txt", put("x", "0.9011"), "V\\(x\\) = 0.9011 V at G = 8, expected 0.9 V"),
    "x low": ("op_points.txt", put("x", "0.8989"), "V\\(x\\) = 0.8989 V at G = 8, expected 0.9 V"),
    "no current": ("run.log", put("id_64_0", "1e-9"), "carries 1e-09 A at G = 64, no signal"),
}


@pytest.mark.parametrize("case", CASES)
def test_refuses(tmp_path, case):
    name, edit, message = CASES[case]
    write_run(tmp_path)
    path = tmp_path / name
    path.write_text(edit(path.read_text()))
    with pytest.raises(MeasureError, match=message):
        margins.corner_readings(str(tmp_path), [NFET, PFET], 1.8)


@pytest.mark.parametrize("level", ["0.8991", "0.9009"])
def test_x_within_tolerance_read(tmp_path, level):
    write_run(tmp_path)
    path = tmp_path / "op_points.txt"
    path.write_text(put("x", level)(path.read_text()))
    readings = margins.corner_readings(str(tmp_path), [NFET, PFET], 1.8)
    print(f"V(x) = {level} V: {len(readings)} readings")
    assert len(readings) == 2 * len(OCTAVE_GAINS)


def test_guard_failure_refuses(tmp_path):
    write_run(tmp_path, guard=0.25)
    with pytest.raises(MeasureError, match="refused.*over 0.2 V"):
        margins.corner_readings(str(tmp_path), [NFET, PFET], 1.8)


def test_off_group_with_current_refuses(tmp_path):
    write_run(tmp_path)
    off = margins.Device("xbank", "xmnx_b_0", "nfet_01v8", "xdut.xbank.una", "0", "b")
    with pytest.raises(MeasureError, match="group B is off"):
        margins.corner_readings(str(tmp_path), [off, PFET], 1.8)


# The built netlist

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    outdir = tmp_path_factory.mktemp("margins")
    print("netlisting the blocks with xschem")
    netlist.blocks(str(outdir))
    text = (outdir / "netlist" / "curmulti.spice").read_text()
    return outdir, text, margins.signal_devices(text)


def test_signal_path(built):
    _, _, devices = built
    names = {device.path for device in devices}
    assert len(devices) == JUDGED[64]
    assert {"xgm.xmia", "xgm.xmqc", "xbank.xmpnc", "xbank.xmndc_4", "xbank.xmnxc_d_31"} <= names
    assert not [name for name in names if re.search(r"\.xm(sp|up|sn|gs|gb|dn|ip|in)\d", name)]
    assert not [name for name in names if name.startswith("xbias.")]


@pytest.mark.parametrize("old, new, message", [
    ("XMIA DA", "XMIA[0] DA", "brackets"),
    ("XMPN PN", "XMPQ PN", "neither a signal-path nor a switch"),
    ("XMPX_B_7 UPB", "*XMPX_B_7 UPB", "group B: 7 xmpx devices"),
])
def test_netlist_refused(built, old, new, message):
    _, text, _ = built
    assert old in text
    with pytest.raises(MeasureError, match=re.escape(message)):
        margins.signal_devices(text.replace(old, new))


# One real run

@pytest.fixture(scope="module")
def typical(built):
    outdir, text, devices = built
    corner = next(corner for corner in corners.spec() if corner.name == "tt_27")
    print("simulating the margins at tt_27")
    result = margins.run_corner(corner, str(outdir), text, devices)
    print(result.line())
    return result, text


def test_typical_passes(typical):
    result, _ = typical
    assert not result.failure, result.failure
    assert result.least.margin > margins.LIMIT_V and not result.under


def test_off_groups_left_out(typical):
    result, _ = typical
    counts = {gain: sum(1 for reading in result.readings if reading.gain == gain)
              for gain in OCTAVE_GAINS}
    assert counts == JUDGED


@pytest.mark.parametrize("path", ["xbank.xmnx_a_0", "xbank.xmpx_a_0"])
def test_vdsat_against_device_table(typical, path):
    result, text = typical
    found = next(reading for reading in result.readings
                 if reading.device.path == path and reading.gain == 8)
    name = path.split(".")[1]
    size = re.search(rf"^{name} .* L=(\S+) W=(\S+)", text, re.MULTILINE | re.IGNORECASE)
    length, width = float(size.group(1)), float(size.group(2))

    # The unit's source sits on its body, as the table's vsb = 0 curve
    density = abs(found.current) * 1e6 * length / width
    point = table.read().at(found.device.kind, "tt_27", length, density)
    print(f"{path}: vdsat {found.vdsat:.4f} V at {density:.3f} uA, table {point.vdsat:.4f} V")
    assert abs(found.vdsat) == pytest.approx(point.vdsat, rel=0.2)
    assert found.margin == pytest.approx(abs(found.vds) - point.vdsat, abs=0.2 * point.vdsat)


def test_typical_holds_x_at_half_supply(built, typical):
    # X is held at vdd/2, which is 0.9 V on the 1.8 V supply of tt_27
    outdir, _, _ = built
    points = Guard(str(outdir / "margins" / "tt_27"), "margins").points
    assert sorted(points) == [8, 16, 32, 64]
    for gain, nodes in sorted(points.items()):
        print(f"G = {gain}: V(vdd) = {nodes['vdd']:.4f} V, V(x) = {nodes['x']:.4f} V")
        assert nodes["vdd"] == pytest.approx(1.8, abs=1e-3)
        assert nodes["x"] == pytest.approx(0.9, abs=1e-3)


# The verdict over corners

@pytest.fixture
def staged(built, tmp_path, monkeypatch):
    """A build folder of the real netlist whose runs read the margins that the test sets."""
    _, text, _ = built
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "curmulti.spice").write_text(text)
    levels, results = {}, {}

    # Stand in for ngspice, with each corner's NFET margin from levels and its PFET at 0.2 V
    def readings(folder, devices, vdd):
        margin = levels[os.path.basename(folder)]
        return [reading(PFET, 0.3, 0.1), reading(NFET, 0.2, 0.2 - margin, gain=64)]
    monkeypatch.setattr(margins, "simulate", lambda folder, deck: None)
    monkeypatch.setattr(margins, "corner_readings", readings)

    # Keep each corner's result as main gets it
    run_corner = margins.run_corner

    def kept(corner, *args):
        results[corner.name] = run_corner(corner, *args)
        return results[corner.name]
    monkeypatch.setattr(margins, "run_corner", kept)
    return tmp_path, levels, results


def run_main(outdir, names, capsys):
    status = margins.main([str(outdir)] + [word for name in names for word in ("--corner", name)])
    output = capsys.readouterr().out
    print(output)
    return status, output


@pytest.mark.parametrize("order", [1, -1])
def test_one_reading_under_fails_the_run(staged, capsys, order):
    outdir, levels, results = staged
    names = ["tt_27", "ss_m40", "ff_125"][::order]
    levels.update({"tt_27": 0.0499, "ss_m40": 0.0501, "ff_125": 0.12})
    status, output = run_main(outdir, names, capsys)
    assert status == 1
    assert "margins: FAIL, 1 of 3 corners: tt_27" in output
    assert "margins tt_27: FAIL, least 0.0499 V at xbank.xmnx_a_0, G = 64, under 0.050 V" in output
    assert not results["tt_27"].passed
    assert [reading.margin for reading in results["tt_27"].under] == [pytest.approx(0.0499)]
    assert results["ss_m40"].passed and results["ff_125"].passed

    # Check the summary marks that corner alone
    summary = (outdir / "margins" / "summary.txt").read_text().splitlines()[1:]
    assert [line.split()[-1] for line in summary] == \
        ["FAIL" if name == "tt_27" else "pass" for name in names]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("least, others", [(0.0501, 0.0501), (0.0501, 0.08)])
def test_all_over_passes(staged, capsys, order, least, others):
    outdir, levels, results = staged
    levels.update({"tt_27": others, "ss_m40": others, "ff_125": least})
    status, output = run_main(outdir, ["tt_27", "ss_m40", "ff_125"][::order], capsys)
    assert status == 0
    assert all(result.passed and not result.under for result in results.values())
    assert sorted(results) == ["ff_125", "ss_m40", "tt_27"]
    assert "margins: pass, least 0.0501 V" in output
    if others != least:
        assert "least 0.0501 V at ff_125, xbank.xmnx_a_0, G = 64" in output


def test_default_corners_take_in_the_crossings():
    names = [corner.name for corner in margins.select(None)]
    print(f"default corners: {', '.join(names)}")
    assert names[:15] == [corner.name for corner in corners.spec()]
    assert names[15:] == ["ss_m40_1v62", "ff_125_1v62", "sf_m40_1v62", "ss_m40_rclow",
                          "ff_125_rchigh"]
