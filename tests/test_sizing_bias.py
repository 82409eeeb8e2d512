"""Bias of the sizes file against ngspice."""

import os
import tomllib

import pytest

from curmulti import spice
from curmulti.sizing import __main__ as run
from curmulti.sizing import characterise, corners

CASE = os.path.join(os.path.dirname(__file__), "cases", "bias_point.spice")

# Drain, gate, source and body of each bias device; a resistor runs from its first net to its second
NETS = {
    "MB1": "n1 n1 0 0", "MB2": "pg n1 nr 0", "RB": "nr 0",
    "MB3": "pg pg vdd vdd", "MB4": "n1m pg vdd vdd",
    "MVS": "vref pg vdd vdd", "MVR": "vref vref vs 0", "RVR": "vs 0",
    "MCPB": "vcp vcp vdd vdd", "MCPS": "vcp n1 0 0",
    "MCNB": "vcn vcn 0 0", "MCNS": "vcn pg vdd vdd",
    "MPD": "pd pl vdd vdd", "MPDC": "pl vcp pd vdd", "MND": "nd nl 0 0", "MNDC": "nl vcn nd 0",
    "MPX": "ux pl vdd vdd", "MPXC": "xp vcp ux vdd", "MNX": "vx nl 0 0", "MNXC": "xn vcn vx 0",
}
# One unit of the X-side arrays
SINGLE = ("MPX", "MPXC", "MNX", "MNXC")
GROUPS = {"reference": ("MB1", "MB2", "RB", "MB3", "MB4"), "vref": ("MVS", "MVR", "RVR"),
          "cascode": ("MCPB", "MCPS", "MCNB", "MCNS"),
          "lines": ("MPD", "MPDC", "MND", "MNDC", "MPX", "MPXC", "MNX", "MNXC")}


def instances(name, row):
    """Instance lines of one device of the sizes file, the multiplier repeated."""
    nets = NETS[name].split()
    if row["kind"] == "res_high_po":
        chain = [nets[0]] + [f"{name.lower()}_{index}" for index in range(1, row["segments"])] + [nets[1]]
        return [f"X{name}_{index} {chain[index]} {chain[index + 1]} 0 sky130_fd_pr__res_high_po "
                f"w={row['w']} l={row['l']}" for index in range(row["segments"])]
    return [f"X{name}_{index} {' '.join(nets)} sky130_fd_pr__{row['kind']} w={row['w']} l={row['l']} "
            f"nf={row['fingers']}" for index in range(1 if name in SINGLE else row["multiplier"])]


def deck():
    with open(run.SIZES, "rb") as handle:
        sizes = tomllib.load(handle)
    values = {"models": "\n".join(corners.model_lines(corners.spec()[0])),
              "branch": f"{sizes['predicted']['reference_ua_tt_27']:.6g}"}
    for group, names in GROUPS.items():
        values[group] = "\n".join(line for name in names for line in instances(name, sizes["device"][name]))
    with open(CASE) as handle:
        text = handle.read()
    for key, value in values.items():
        text = text.replace("{" + key + "}", value)
    return text, sizes["predicted"]


def simulate(tmp_path, text):
    stdout, errors, output = spice.run("bias_point", text, str(tmp_path))
    assert not errors, output
    return characterise.figures(stdout)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    text, predicted = deck()
    print("simulating the bias devices of the sizes file at tt_27")
    return simulate(tmp_path_factory.mktemp("bias"), text), predicted


def test_reference_runs(simulated):
    # A reference at zero current would read as a pass of nothing
    figures, _ = simulated
    assert figures["i(viref)"] > 0.5e-6, figures


def test_reference_current_against_the_sizing(simulated):
    figures, predicted = simulated
    current = figures["i(viref)"] * 1e6
    print(f"reference {current:.3f} uA simulated, {predicted['reference_ua_tt_27']:.3f} uA predicted")
    assert current == pytest.approx(predicted["reference_ua_tt_27"], rel=0.15)


@pytest.mark.parametrize("node", ["vref", "vcp", "vcn"])
def test_bias_voltages_against_the_sizing(simulated, node):
    figures, predicted = simulated
    value, expected = figures[f"v({node})"], predicted[f"{node}_v_tt_27"]
    print(f"{node} {value:.3f} V simulated, {expected:.3f} V predicted")
    assert value == pytest.approx(expected, abs=0.06)


def test_unit_current_against_the_sizing(simulated):
    figures, predicted = simulated
    for half in ("i(vxp)", "i(vxn)"):
        current = figures[half] * 1e6
        print(f"{half} {current:.3f} uA simulated, {predicted['unit_ua_tt_27']:.3f} uA predicted")
        assert current == pytest.approx(predicted["unit_ua_tt_27"], rel=0.10)


def test_output_conductance_against_the_sizing(simulated):
    # One unit's gX over 50 mV at X (current into X, so minus the source's), against the G = 64 figure over 63 units
    figures, predicted = simulated
    conductance = -figures["unit_gx"] * 1e6
    expected = predicted["gx_us_g64"]["tt_27"] / 63
    print(f"unit gX {conductance * 1e3:.3f} nS simulated, {expected * 1e3:.3f} nS predicted")
    assert conductance == pytest.approx(expected, rel=0.4)
