"""Devices against the kit's models in ngspice."""

import os
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from curmulti import spice, tech
from curmulti.primitives import mim_cap, res_high_po

CASES = os.path.join(os.path.dirname(__file__), "cases")
CASE = os.path.join(CASES, "passives_tt.spice")
LENGTH_CASE = os.path.join(CASES, "length_limit.spice")
MODEL_ERROR = "could not find a valid modelname"

# Drain, gate, source and body of a diode-connected device
TERMINALS = {"nfet_01v8": "vdd vdd 0 0", "pfet_01v8": "0 0 vdd vdd"}


def read_figures(output):
    figures = {}
    for line in output.splitlines():
        found = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def run_deck(tmp_path):
    with open(CASE) as handle:
        deck = handle.read().replace("{pdk_root}", os.environ["PDK_ROOT"])
    stdout, errors, output = spice.run("passives_tt", deck, str(tmp_path))
    assert not errors, output
    return read_figures(stdout)


def run_length(tmp_path, device, length_nm):
    folder = tmp_path / f"{device}_l{length_nm}"
    folder.mkdir()
    values = {"pdk_root": os.environ["PDK_ROOT"], "terminals": TERMINALS[device],
              "device": tech.DEVICES[device], "length": f"{length_nm / 1000:.3f}"}
    with open(LENGTH_CASE) as handle:
        deck = handle.read()
    for key, value in values.items():
        deck = deck.replace("{" + key + "}", value)
    return spice.run("length_limit", deck, str(folder))


def test_hand_figures_match_ngspice(tmp_path):
    # Simulate once at the models' nominal 30 C, where the temperature terms vanish
    mim_cap.write(16, 16, 1, outdir=str(tmp_path))
    res_high_po.write(0.35, 20, 2, 3, outdir=str(tmp_path))
    res_high_po.write(5.73, 2, 1, 3, outdir=str(tmp_path))
    figures = run_deck(tmp_path)
    print(f"ngspice: {figures}")
    assert len(figures) == 3, f"expected three printed figures, got {figures}"

    narrow, wide, capacitance = figures.values()
    assert narrow == pytest.approx(res_high_po.resistance(350, 20000, 2, 3), rel=2e-3)
    assert wide == pytest.approx(res_high_po.resistance(5730, 2000, 1, 3), rel=2e-3)
    assert capacitance == pytest.approx(mim_cap.capacitance(16000, 16000, 1), rel=2e-3)


def test_length_limit_is_the_last_model_bin(tmp_path):
    limit_nm = round(tech.MODEL_LIMITS["model.lmax"] * 1000)
    assert limit_nm % tech.GRID_NM == 0, f"model.lmax of {limit_nm} nm is off the grid"
    over_nm = limit_nm + tech.GRID_NM
    cases = [(device, length_nm) for device in TERMINALS for length_nm in (limit_nm, over_nm)]

    # Give each device and length its own ngspice, because the first bad model ends a run
    with ThreadPoolExecutor(len(cases)) as pool:
        results = list(pool.map(lambda case: run_length(tmp_path, *case), cases))

    for (device, length_nm), (stdout, errors, output) in zip(cases, results):
        figures = read_figures(stdout)
        length = length_nm / 1000

        # Check the device at the limit loads and conducts
        if length_nm == limit_nm:
            print(f"{device} at {length:.3f} um: {figures}")
            assert not errors, output
            assert MODEL_ERROR not in output, output
            assert list(figures) == ["current"], output
            assert figures["current"] > 0, output
            continue

        # Check the next step fails on the model bin of this very device and length
        found = re.search(r"^\s*m\.x1\.m(\S+)\s.*?\sl=\s*(\S+).*\n" + MODEL_ERROR,
                          output, re.MULTILINE)
        print(f"{device} at {length:.3f} um: {'no model' if found else 'unexpected output'}")
        assert found, output
        assert found.group(1) == tech.DEVICES[device], output
        assert float(found.group(2)) == pytest.approx(length, abs=1e-6), output
        assert not figures, output
