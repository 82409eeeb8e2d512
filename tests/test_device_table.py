"""Device table, its reader and its load check."""

import csv
import math
import os
import subprocess
import sys

import pytest

from curmulti import spice
from curmulti.sizing import characterise, corners, devices

CASES = os.path.join(os.path.dirname(__file__), "cases")
SAMPLE = os.path.join(CASES, "sizes_sample.toml")
CHECK_DECK = os.path.join(CASES, "device_check.spice")
ROOT = os.path.dirname(os.path.dirname(__file__))
THERMAL_VOLTAGE = 0.025852   # kT/q at 27 C, V

NAMES = [corner.name for corner in corners.everything()]


@pytest.fixture(scope="module")
def table():
    return devices.read()


@pytest.fixture(scope="module")
def passives():
    return devices.read_passives()


def run_module(*arguments):
    """Run the characterisation command and echo its progress."""
    result = subprocess.run([sys.executable, "-m", "curmulti.sizing.characterise", *arguments],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def read_csv(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    return lines[0], list(csv.DictReader(lines[1:]))


def rewrite(source, target, change):
    """Copy a table with one change made to its lines."""
    with open(source) as handle:
        lines = handle.read().splitlines()
    with open(target, "w") as handle:
        handle.write("\n".join(change(lines)) + "\n")
    return str(target)


# Corners

def test_corners_follow_the_limits_file():
    spec = corners.spec()
    print(f"spec corners: {[corner.name for corner in spec]}")
    assert len(spec) == 15
    assert spec[0] == corners.Corner("tt_27", "tt", 1.8, 27.0)
    assert [corner.name for corner in corners.crossings()] == [
        "ss_m40_1v62", "ff_125_1v62", "sf_m40_1v62", "ss_m40_rclow", "ff_125_rchigh"]
    assert NAMES == [corner.name for corner in spec + corners.crossings()]


def test_corners_refuse_a_broken_limits_file(tmp_path):
    with pytest.raises(corners.CornerError, match="no such limits file"):
        corners.spec(str(tmp_path / "missing.toml"))
    broken = tmp_path / "limits.toml"
    broken.write_text('[[corner]]\nname = "tt_27"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(corners.CornerError, match="tt_27 has no vdd"):
        corners.spec(str(broken))


def test_passive_corners_write_out_the_kit_section(monkeypatch):
    # Check that typical transistors with low passives give exactly the kit's own ll section
    library = corners.library()
    folder = os.path.dirname(library)
    lines = corners.model_lines(corners.Corner("low", "tt", 1.8, 27.0, "low", "low"))
    kit = [line for line in corners.section(library, "ll")
           if line.strip() and not line.startswith("*")]
    kit = [f".include {os.path.join(folder, line.split()[1])}" if line.startswith(".include")
           else line for line in kit]
    assert lines == kit + [".temp 27", ".param vdd=1.8"]
    assert corners.model_lines(corners.spec()[0]) == [f".lib {library} tt", ".temp 27",
                                                      ".param vdd=1.8"]

    # Check that a pairing the kit lacks, and a kit that is not there, are refused
    with pytest.raises(corners.CornerError, match="res_typical__cap_low"):
        corners.model_lines(corners.Corner("odd", "tt", 1.8, 27.0, "typ", "low"))
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(corners.CornerError, match="no combined model library"):
        corners.model_lines(corners.spec()[0])


# Committed tables

def test_table_covers_every_corner_and_point(table, passives):
    assert table.corners == NAMES
    assert passives.corners == NAMES
    for name in NAMES:
        for device, length, vsb in characterise.biases():
            for density in characterise.DENSITIES:
                point = table.at(device, name, length, density, vsb)
                assert all(math.isfinite(value) for value in point)
    print(f"{len(NAMES)} corners, {len(characterise.biases())} curves of "
          f"{len(characterise.DENSITIES)} densities each")


def test_table_figures_are_sane():
    _, rows = read_csv(devices.DEFAULT_TABLE)
    for row in rows:
        where = (f"{row['corner']} {row['device']} l={row['l_um']} vsb={row['vsb']} "
                 f"d={row['density_ua']}")
        value = {key: float(row[key]) for key in devices.COLUMNS if key not in devices.TEXT}
        target = value["density_ua"] * value["w_um"] / value["l_um"]
        assert value["id_ua"] == pytest.approx(target, rel=characterise.CURRENT_TOLERANCE), where

        # pfet_01v8 needs more than 1.6 V above 5 uA, up to the 2.5 V end of the sweep
        top = 1.6 if value["density_ua"] <= 5 else characterise.SWEEP[1]
        assert 0.2 < value["vgs"] < top, where
        assert 0.2 < value["vth"] < 1.4, where
        assert 0.02 < value["vdsat"] < 1.2, where
        assert 0.5 < value["gm_id"] < 40, where
        assert 0.3 < value["va"] < 200, where
        assert 2 < value["cgg_ff_um2"] < value["cgg0_ff_um2"] < 10, where

    # Check that vgs rises with density, and gm/Id falls above weak inversion
    curves = {}
    for row in rows:
        curves.setdefault((row["corner"], row["device"], row["l_um"], row["vsb"]), []).append(row)
    for key, curve in curves.items():
        vgs = [float(row["vgs"]) for row in curve]
        gm_id = [float(row["gm_id"]) for row in curve if float(row["density_ua"]) >= 0.1]
        assert vgs == sorted(vgs) and len(set(vgs)) == len(vgs), key
        assert gm_id == sorted(gm_id, reverse=True), key
    print(f"{len(rows)} rows in range, {len(curves)} curves in order")


def test_passives_are_sane(passives):
    for name in NAMES:
        resistances = [passives.res_high_po_kohm(name, width)
                       for width in characterise.RESISTOR_WIDTHS]
        assert 8 < resistances[0] < 15, name
        assert resistances == sorted(resistances, reverse=True), name
        assert 1.6 < passives.mim_ff_um2(name) < 2.6, name

    # Check the crossings' passives move the way their corner says
    narrow = {name: passives.res_high_po_kohm(name, 0.35)
              for name in ("ss_m40", "ss_m40_rclow", "ff_125", "ff_125_rchigh")}
    assert narrow["ss_m40_rclow"] < narrow["ss_m40"]
    assert narrow["ff_125_rchigh"] > narrow["ff_125"]
    assert (passives.mim_ff_um2("ss_m40_rclow") < passives.mim_ff_um2("tt_27")
            < passives.mim_ff_um2("ff_125_rchigh"))
    with pytest.raises(devices.TableError, match="no row"):
        passives.res_high_po_kohm("tt_27", 2.85)
    print(f"tt_27: {passives.res_high_po_kohm('tt_27', 0.35)} kohm, "
          f"{passives.mim_ff_um2('tt_27'):.4f} fF/um2")


# Reader

BROKEN = {
    "missing comment": (lambda lines: lines[1:], "line 1"),
    "garbled number": (lambda lines: lines[:5] + [lines[5].replace(",1.8,", ",1..8,", 1)]
                       + lines[6:], "line 6"),
    "not a number": (lambda lines: lines[:5] + [",".join(lines[5].split(",")[:-2]
                                                         + ["nan", lines[5].split(",")[-1]])]
                     + lines[6:], "line 6"),
    "missing column": (lambda lines: [lines[0]] + [line.rsplit(",", 1)[0]
                                                   for line in lines[1:]], "line 2"),
    "extra column": (lambda lines: [lines[0], lines[1] + ",spare"]
                     + [line + ",0" for line in lines[2:]], "line 2"),
    "missing corner": (lambda lines: [line for line in lines
                                      if not line.startswith("ff_125_rchigh,")],
                       "corner ff_125_rchigh"),
}


@pytest.mark.parametrize("fault", BROKEN)
def test_reader_refuses_a_broken_table(tmp_path, fault):
    change, where = BROKEN[fault]
    path = rewrite(devices.DEFAULT_TABLE, tmp_path / "device_table.csv", change)
    with pytest.raises(devices.TableError) as caught:
        devices.read(path)
    print(f"{fault}: {caught.value}")
    assert where in str(caught.value)

    passives = rewrite(devices.DEFAULT_PASSIVES, tmp_path / "passive_table.csv", change)
    with pytest.raises(devices.TableError) as caught:
        devices.read_passives(passives)
    assert where in str(caught.value)


def test_reader_refuses_a_missing_file(tmp_path):
    for read in (devices.read, devices.read_passives):
        with pytest.raises(devices.TableError, match="no such table"):
            read(str(tmp_path / "none.csv"))


def test_interpolation(table):
    _, rows = read_csv(devices.DEFAULT_TABLE)
    curve = [row for row in rows if (row["corner"], row["device"], row["l_um"], row["vsb"])
             == ("tt_27", "nfet_01v8", "2", "0")]
    low, high = curve[6], curve[7]

    # Check a density on a row returns that row
    point = table.at("nfet_01v8", "tt_27", 2, float(low["density_ua"]))
    assert point == devices.Point(*(float(low[name]) for name in devices.FIGURES))

    # Check a density between rows lies between them, at the log-weighted place
    density = math.sqrt(float(low["density_ua"]) * float(high["density_ua"]))
    point = table.at("nfet_01v8", "tt_27", 2, density)
    for name, value in zip(devices.FIGURES, point):
        assert value == pytest.approx((float(low[name]) + float(high[name])) / 2), name
    print(f"density {density:.4f} uA: {point}")

    # Check the table never extrapolates or guesses a length or bias
    for density in (0.0099, 20.01):
        with pytest.raises(devices.TableError, match="outside"):
            table.at("nfet_01v8", "tt_27", 2, density)
    with pytest.raises(devices.TableError, match="no rows"):
        table.at("nfet_01v8", "tt_27", 3, 1)
    with pytest.raises(devices.TableError, match="no rows"):
        table.at("pfet_01v8", "tt_27", 2, 1, vsb=0.3)
    with pytest.raises(devices.TableError, match="no rows"):
        table.at("nfet_01v8", "nokit_27", 2, 1)


# Freshness and second methods

def test_table_is_fresh(tmp_path):
    table, passives = tmp_path / "device_table.csv", tmp_path / "passive_table.csv"
    result = run_module("--corners", "tt_27", "--jobs", "1", "--out", str(table),
                        "--passives", str(passives))
    assert result.returncode == 0

    for fresh_path, committed_path, key in (
            (table, devices.DEFAULT_TABLE, ("device", "l_um", "vsb", "density_ua")),
            (passives, devices.DEFAULT_PASSIVES, ("device", "w_um"))):
        comment, fresh = read_csv(fresh_path)
        _, committed = read_csv(committed_path)
        assert comment == devices.COMMENT
        committed = {tuple(row[name] for name in key): row for row in committed
                     if row["corner"] == "tt_27"}
        assert len(fresh) == len(committed)
        for row in fresh:
            old = committed[tuple(row[name] for name in key)]
            for name, value in row.items():
                if name in devices.TEXT:
                    assert value == old[name]
                else:
                    assert float(value) == pytest.approx(float(old[name]), rel=5e-3, abs=1e-12), \
                        (key, name)
        print(f"{len(fresh)} rows of tt_27 match the committed table within 0.5%")


def test_second_methods(tmp_path, table):
    # nfet_01v8 and pfet_01v8, W/L = 4/2, at 1 uA, the mirror units' region
    length, density = 2.0, 1.0
    nfet = table.at("nfet_01v8", "tt_27", length, density)
    pfet = table.at("pfet_01v8", "tt_27", length, density)
    values = {"models": "\n".join(corners.model_lines(corners.spec()[0])),
              "width": f"{characterise.WIDTH:g}", "length": f"{length:g}",
              "vgs_n": f"{nfet.vgs:.6f}", "vgs_p": f"{pfet.vgs:.6f}",
              "vgs_n_low": f"{nfet.vgs - 0.001:.6f}", "vgs_n_high": f"{nfet.vgs + 0.001:.6f}",
              "vgs_p_low": f"{pfet.vgs - 0.001:.6f}", "vgs_p_high": f"{pfet.vgs + 0.001:.6f}"}
    with open(CHECK_DECK) as handle:
        deck = handle.read()
    for key, value in values.items():
        deck = deck.replace("{" + key + "}", value)
    output, errors, _ = spice.run("device_check", deck, str(tmp_path))
    assert not errors, errors
    found = characterise.figures(output)
    print(f"ngspice: {found}")
    assert len(found) == 14, found

    area = characterise.WIDTH * length
    for side, point in (("n", nfet), ("p", pfet)):
        current = found[f"{side}_drain_45"]
        assert current == pytest.approx(density * characterise.WIDTH / length * 1e-6, rel=0.01)

        # Compare gm/Id with the slope of the DC sweep, 1 mV either side
        slope = (found[f"{side}_gate_high"] - found[f"{side}_gate_low"]) / 0.002
        assert point.gm_id == pytest.approx(slope / current, rel=0.02), side

        # Compare the Early voltage with the change of Id from vds 0.40 to 0.50 V
        conductance = (found[f"{side}_drain_50"] - found[f"{side}_drain_40"]) / 0.1
        assert point.va == pytest.approx(current / conductance, rel=0.1), side

        # Compare both gate capacitances with the gate current at 1 MHz
        assert point.cgg_ff_um2 == pytest.approx(found[f"{side}_cgg"] * 1e15 / area, rel=0.02)
        assert point.cgg0_ff_um2 == pytest.approx(found[f"{side}_cgg0"] * 1e15 / area, rel=0.02)
        print(f"{side}fet: gm/Id {point.gm_id:.3f} against {slope / current:.3f}, va "
              f"{point.va:.3f} against {current / conductance:.3f} V")


def test_vdsat_matches_a_hand_figure(table):
    # In strong inversion on a long channel, vdsat = (vgs - vth + 2kT/q) / n, with the slope
    # factor n = 1 / (gm/Id * kT/q) of the same curve in weak inversion. At tt_27, nfet_01v8
    # with L = 4 um: n = 1 / (24.85 * 0.02585) = 1.56 at 0.01 uA, and at 20 uA
    # (0.961 - 0.538 + 0.052) / 1.56 = 0.30 V, where the model gives 0.35 V.
    weak = table.at("nfet_01v8", "tt_27", 4, 0.01)
    strong = table.at("nfet_01v8", "tt_27", 4, 20)
    slope = 1 / (weak.gm_id * THERMAL_VOLTAGE)
    hand = (strong.vgs - strong.vth + 2 * THERMAL_VOLTAGE) / slope
    print(f"n = {slope:.3f}, hand vdsat {hand:.3f} V, table {strong.vdsat:.3f} V")
    assert strong.vdsat == pytest.approx(hand, rel=0.25)


# Load check

def test_load_check_finds_the_failing_sizes(tmp_path):
    out = tmp_path / "load_check.csv"
    result = run_module("--check", SAMPLE, "--corners", "ss_27,tt_27", "--out", str(out))
    assert result.returncode == 1
    comment, rows = read_csv(out)
    assert comment.startswith("# Generated by python3 -m curmulti.sizing.characterise --check")
    verdicts = {(row["corner"], row["kind"], row["w"], row["l"]): row["result"] for row in rows}
    assert len(verdicts) == 6
    for corner in ("ss_27", "tt_27"):
        assert verdicts[(corner, "nfet_01v8", "4", "2")] == "ok"
        assert "could not find a valid modelname" in verdicts[(corner, "nfet_01v8", "4", "20.205")]
    assert "Pclm" in verdicts[("ss_27", "pfet_01v8", "0.42", "20")]
    assert verdicts[("tt_27", "pfet_01v8", "0.42", "20")] == "ok"


def test_load_check_passes_good_sizes_and_refuses_none(tmp_path):
    good = tmp_path / "good.toml"
    good.write_text('[device.unit]\nkind = "nfet_01v8"\nw = 4.0\nl = 2.0\nfingers = 1\n'
                    'multiplier = 65\n')
    result = run_module("--check", str(good), "--corners", "tt_27", "--out",
                        str(tmp_path / "good.csv"))
    assert result.returncode == 0
    _, rows = read_csv(tmp_path / "good.csv")
    assert [row["result"] for row in rows] == ["ok"]

    empty = tmp_path / "empty.toml"
    empty.write_text('[device.cap]\nkind = "cap_mim_m3_1"\nw = 16.0\nl = 16.0\nmultiplier = 1\n')
    result = run_module("--check", str(empty), "--corners", "tt_27", "--out",
                        str(tmp_path / "empty.csv"))
    assert result.returncode != 0
    assert "no nfet_01v8 or pfet_01v8 device" in result.stdout + result.stderr
