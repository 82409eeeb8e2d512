"""Follower loop with source capacitance."""

import math
import os
import re
import shutil
import subprocess
import time
import tomllib

import pytest

from curmulti.measure import predictions, vectfit, xdrive
from curmulti.measure.readings import OCTAVE_GAINS, MeasureError, number

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
CASE = os.path.join(os.path.dirname(__file__), "cases", "follower_sources.spice")
SIZES = os.path.join(ROOT, "curmulti", "sizing", "sizes.toml")
NETLIST = os.path.join("build", "netlist", "curmulti.spice")
RUNS = os.path.join("build", "signoff", "curmulti.sim.xdrive", "spec", "xdrive")
SUBCIRCUIT = "gm_cell"
CORNERS = ("fs_m40", "tt_27")
PREDICTION = "follower_mode_tt_27"

# Capacitance of the case on each follower source, fF, as the sizing's prediction must assume
SOURCE_FF = 50.0

# Least damping of every octave code at fs_m40 with the case
LEAST_DAMPING = 0.5

# Largest relative distance in frequency, and difference in damping, of a judged pole from the prediction
MODE_FREQUENCY = 0.10
MODE_DAMPING = 0.05


def fields(line):
    return line.lower().split()


def copy_project(destination, source=ROOT):
    """Copy the working tree, leaving out .git and build/signoff."""
    left_out = {".": {".git"}, "build": {"signoff"}}

    def ignored(folder, names):
        return [name for name in names if name in left_out.get(os.path.relpath(folder, source), set())]

    shutil.copytree(source, destination, ignore=ignored, symlinks=True)
    return str(destination)


def add_case(netlist_path, case=CASE, subcircuit=SUBCIRCUIT):
    """Insert the case's lines into one subcircuit of a netlist, just before its .ends."""
    if not os.path.isfile(netlist_path):
        raise ValueError(f"{netlist_path}: missing; run make build first")
    with open(case) as handle:
        added = [line.rstrip() for line in handle if line.strip()]
    with open(netlist_path) as handle:
        lines = handle.read().splitlines()

    # Find the subcircuit and its end
    starts = [index for index, line in enumerate(lines) if fields(line)[:2] == [".subckt", subcircuit]]
    if not starts:
        raise ValueError(f"{netlist_path}: .subckt {subcircuit} not found")
    if len(starts) > 1:
        raise ValueError(f"{netlist_path}: .subckt {subcircuit} is defined {len(starts)} times")
    ends = [index for index in range(starts[0] + 1, len(lines)) if fields(lines[index])[:1] == [".ends"]]
    if not ends:
        raise ValueError(f"{netlist_path}: .subckt {subcircuit} has no .ends")

    # Refuse a second insertion, which would repeat the instance names
    present = {fields(line)[0] for line in lines[starts[0] + 1:ends[0]] if fields(line)}
    again = [line for line in added if not line.startswith("*") and fields(line)[0] in present]
    if again:
        raise ValueError(f"{netlist_path}: .subckt {subcircuit} already holds {'; '.join(again)}")

    lines[ends[0]:ends[0]] = added
    with open(netlist_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return added


def project_with_sources(destination):
    """A copy of the project whose gm_cell holds the case's capacitors."""
    project = copy_project(destination)
    add_case(os.path.join(project, NETLIST))
    return project


def predicted_mode(path=SIZES):
    """The sizing's follower mode at tt_27 with the case's capacitance, as MHz and damping."""
    with open(path, "rb") as handle:
        sizes = tomllib.load(handle)
    what = f"{path} [predicted]"
    predicted = predictions.entry(sizes, path, "predicted")
    mhz, damping, source_ff = (number(predictions.entry(predicted, what, PREDICTION, key), f"{what} {PREDICTION}.{key}")
                               for key in ("mhz", "damping", "source_ff"))
    if source_ff != SOURCE_FF:
        raise MeasureError(f"{what}: {PREDICTION} assumes {source_ff:g} fF on each follower source, "
                           f"not the case's {SOURCE_FF:g} fF")
    return mhz, damping


def matching_poles(poles, mhz, damping):
    """The complex poles within MODE_FREQUENCY and MODE_DAMPING of a predicted mode."""
    return [pole for pole in poles if pole.imag > 0
            and abs(abs(pole) / vectfit.TWO_PI / 1e6 / mhz - 1) <= MODE_FREQUENCY
            and abs(vectfit.damping(pole) - damping) <= MODE_DAMPING]


def finished(returncode, output):
    """Whether signoff sim judged every octave row, with a missed limit as its only fault.

    signoff sim exits 1 when a row misses the specification's limit, and these tests set their own bars,
    so such a run is read. A row that signoff could not judge refuses the run.
    """
    verdicts = dict(re.findall(r"^row xdrive_g(\d+), (met|missed) on the schematic: ", output, re.MULTILINE))
    if sorted(verdicts) != sorted(str(gain) for gain in OCTAVE_GAINS):
        return False
    return returncode == 0 or (returncode == 1 and "missed" in verdicts.values())


def judged_poles(run_folder, gain):
    """The poles that the xdrive post judges at one code, from the table as figures() reads it."""
    rows = xdrive.table(*xdrive.read_run(run_folder), gain)
    return xdrive.modes([hz for hz, _ in rows], [value for _, value in rows]).judged


# Netlist with the case

SMALL_NETLIST = [
    ".subckt cap_array X N VSS", "XCMAIN N X sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=4 m=4", ".ends",
    ".subckt gm_cell VDD VSS VREF N PG PL NL", "XMSA SA DA VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4", ".ends",
    ".subckt bias VDD VSS VDDS VREF PG VCP VCN", "XMVR VREF VREF VS VSS sky130_fd_pr__nfet_01v8 L=1 W=10", ".ends",
    ".end",
]


def test_netlist_without_gm_cell_fails(tmp_path):
    print("a netlist of cap_array and bias only")
    netlist = tmp_path / "curmulti.spice"
    netlist.write_text("\n".join(SMALL_NETLIST[:3] + SMALL_NETLIST[6:]) + "\n")
    with pytest.raises(ValueError, match=".subckt gm_cell not found"):
        add_case(str(netlist))


def test_case_lands_once_inside_gm_cell(tmp_path):
    print(f"copying {ROOT} without .git and build/signoff, then adding {CASE}")
    project = project_with_sources(tmp_path / "project")
    assert not os.path.exists(os.path.join(project, ".git"))
    assert not os.path.exists(os.path.join(project, "build", "signoff"))
    with open(os.path.join(project, NETLIST)) as handle:
        lines = handle.read().splitlines()
    with open(CASE) as handle:
        added = [line.rstrip() for line in handle if line.strip()]
    start = next(index for index, line in enumerate(lines) if fields(line)[:2] == [".subckt", "gm_cell"])
    end = next(index for index in range(start, len(lines)) if fields(lines[index])[:1] == [".ends"])
    print(f".subckt gm_cell spans lines {start + 1} to {end + 1}, which end with {lines[end - len(added):end]}")
    assert len([line for line in added if not line.startswith("*")]) == 2
    for line in added:
        assert lines.count(line) == 1, line
    assert lines[end - len(added):end] == added


def test_case_added_twice_fails(tmp_path):
    print("adding the case to a netlist that already holds it")
    netlist = tmp_path / "curmulti.spice"
    netlist.write_text("\n".join(SMALL_NETLIST) + "\n")
    add_case(str(netlist))
    with pytest.raises(ValueError, match="already holds CSA SA VSS 50f; CSB SB VSS 50f"):
        add_case(str(netlist))


# Comparison with the sizing

SIZES_TEXT = "[predicted]\nfollower_mode_tt_27 = {mhz = 93.8, damping = 0.839, source_ff = 50.0}\n"


def pole_at(mhz, damping):
    return vectfit.TWO_PI * mhz * 1e6 * complex(-damping, math.sqrt(1 - damping ** 2))


@pytest.mark.parametrize("scale, shift, expected", [
    (1.11, 0.0, False), (1.09, 0.0, True), (0.89, 0.0, False), (0.91, 0.0, True),
    (1.0, 0.06, False), (1.0, -0.06, False), (1.0, 0.04, True), (1.0, -0.04, True),
], ids=["11% up", "9% up", "11% down", "9% down", "damping 0.06 up", "damping 0.06 down",
        "damping 0.04 up", "damping 0.04 down"])
def test_mode_limits(tmp_path, scale, shift, expected):
    (tmp_path / "sizes.toml").write_text(SIZES_TEXT)
    mhz, damping = predicted_mode(str(tmp_path / "sizes.toml"))
    pole = pole_at(mhz * scale, damping + shift)
    print(f"{mhz:g} MHz ({damping:g}) against {xdrive.describe(pole)}")
    assert bool(matching_poles([pole, pole.conjugate(), -vectfit.TWO_PI * mhz * 1e6], mhz, damping)) is expected


@pytest.mark.parametrize("text, reason", [
    ("[predicted]\ncp_pf_estimate = 0.59475\n", "has no follower_mode_tt_27"),
    (SIZES_TEXT.replace("damping = 0.839, ", ""), "has no follower_mode_tt_27.damping"),
    (SIZES_TEXT.replace("50.0", "100.0"), "assumes 100 fF"),
    ("[device.CMAIN]\nw = 15.65\n", "has no predicted"),
], ids=["no mode", "no damping", "other capacitance", "no predicted table"])
def test_prediction_missing_fails(tmp_path, text, reason):
    print(f"sizes file without a usable {PREDICTION}: {reason}")
    (tmp_path / "sizes.toml").write_text(text)
    with pytest.raises(MeasureError, match=reason):
        predicted_mode(str(tmp_path / "sizes.toml"))


# Bench runs with the case

def summary(verdicts):
    lines = ["xdrive fs_m40: zeta_g8=0.3, zeta_g16=0.3, zeta_g32=0.3, zeta_g64=0.3"]
    lines += [f"row xdrive_g{gain}, {verdict} on the schematic: 0.3 (at least 0.4) at fs_m40"
              for gain, verdict in zip(OCTAVE_GAINS, verdicts) if verdict]
    return "\n".join(lines + ["Not a sign-off. Schematic of curmulti"]) + "\n"


@pytest.mark.parametrize("returncode, verdicts, expected", [
    (0, ["met"] * 4, True), (1, ["met", "missed", "met", "met"], True), (1, ["met"] * 4, False),
    (1, ["met", "failed", "met", "met"], False), (0, ["met", "met", "met", None], False),
], ids=["all met", "one missed", "exit 1 with all met", "one failed", "one row absent"])
def test_run_is_read_only_when_every_row_is_judged(returncode, verdicts, expected):
    print(f"signoff sim exit {returncode}, rows {verdicts}")
    assert finished(returncode, summary(verdicts)) is expected


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Run the xdrive bench on a copy with the case at fs_m40 and tt_27; return each run folder."""
    assert os.path.samefile(predictions.ROOT, ROOT), \
        f"curmulti is imported from {predictions.ROOT}, not {ROOT}; set PYTHONPATH to {ROOT}"
    base = tmp_path_factory.mktemp("follower")
    project = project_with_sources(base / "project")
    print(f"project copied to {project} with {CASE} in .subckt {SUBCIRCUIT}")

    # Run both corners side by side
    command = ["signoff", "sim", predictions.CONFIG, "xdrive", "--corner", ",".join(CORNERS), "--schematic",
               "--samples", "0", "-j", "2"]
    print(" ".join(command))
    start = time.monotonic()
    result = subprocess.run(command, cwd=project, capture_output=True, text=True)
    print(f"xdrive at {' and '.join(CORNERS)} took {time.monotonic() - start:.0f} s")
    assert finished(result.returncode, result.stdout), \
        f"{' '.join(command)} exited {result.returncode}\n{result.stdout}{result.stderr}"
    found = {}
    for corner in CORNERS:
        print("\n".join(line for line in result.stdout.splitlines() if line.startswith(f"xdrive {corner}")))
        found[corner] = os.path.join(project, RUNS, corner)
        assert os.path.isfile(os.path.join(found[corner], "xdrive_points.txt")), f"{found[corner]}: no xdrive_points.txt"
    return found


def test_fs_m40_damps_every_code(runs):
    print(f"xdrive post at fs_m40 with {SOURCE_FF:g} fF on each follower source")
    results = xdrive.figures(runs["fs_m40"])
    for gain in OCTAVE_GAINS:
        print(f"G = {gain}: least damping {results[f'zeta_g{gain}']}")
    failed = {name: value for name, value in results.items() if isinstance(value, str)}
    assert not failed
    for gain in OCTAVE_GAINS:
        assert results[f"zeta_g{gain}"] >= LEAST_DAMPING, gain


@pytest.mark.parametrize("gain", OCTAVE_GAINS)
def test_follower_mode_at_tt_27_is_predicted(runs, gain):
    mhz, damping = predicted_mode()
    poles = judged_poles(runs["tt_27"], gain)
    print(f"G = {gain}: sizing {mhz:.4g} MHz ({damping:.3f}), judged {xdrive.upper_half(poles)}")
    assert matching_poles(poles, mhz, damping), \
        f"no judged pole within {MODE_FREQUENCY:.0%} and {MODE_DAMPING} of {mhz:.4g} MHz ({damping:.3f})"
