"""Core benches outside sign-off."""

import os
import shutil
import subprocess

import pytest

from curmulti.blocks import netlist
from curmulti.measure import ac, dc
from curmulti.sizing import corners

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """The benches as xschem writes them, with the typical corner's models in front."""
    outdir = tmp_path_factory.mktemp("benches")
    netlist.benches(str(outdir))
    typical = corners.spec()[0]
    assert typical.name == "tt_27"
    header = corners.model_lines(typical) + [f".param vdd={typical.vdd}", f".temp {typical.temp}"]
    found = {}
    for bench in ("dc", "ac"):
        lines = open(outdir / "bench" / f"{bench}.spice").read().replace("$ROOT", ROOT).splitlines()
        found[bench] = lines[:1] + header + lines[1:]
    return found


def run(decks, bench, folder, extra=()):
    """Run a bench with extra lines at X in its own folder; return the post's figures."""
    assert shutil.which("ngspice"), "ngspice not found"
    folder.mkdir()
    deck = decks[bench]
    (folder / "bench.spice").write_text("\n".join(deck[:1] + list(extra) + deck[1:]) + "\n")
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "bench.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       check=True, timeout=600)
    figures = {"ac": ac, "dc": dc}[bench].figures(str(folder))
    assert all(isinstance(value, float) for value in figures.values()), figures
    return figures


def test_one_megohm_at_x_adds_its_current_into_x(decks, tmp_path):
    print("dc bench at tt_27, bare and with 1 MOhm from X to VSS")
    bare = run(decks, "dc", tmp_path / "bare")
    loaded = run(decks, "dc", tmp_path / "loaded", ["radded x 0 1meg"])

    # X sits at vdd/2, so the resistor draws 0.9 uA more out of the source, into X
    for gain in (8, 16, 32, 64):
        assert loaded[f"ix_g{gain}_ua"] - bare[f"ix_g{gain}_ua"] == pytest.approx(0.9, abs=0.01)
    assert loaded["iq_g64_ua"] == pytest.approx(bare["iq_g64_ua"], rel=1e-3)
    assert 50 < bare["iq_g64_ua"] < 200


def test_one_picofarad_at_x_shifts_ratio_16_8(decks, tmp_path):
    print("ac bench at tt_27, bare and with 1 pF added at X")
    bare = run(decks, "ac", tmp_path / "bare")
    loaded = run(decks, "ac", tmp_path / "loaded", ["cadded x 0 1p"])

    # The added capacitance sits beside G*C, so it adds to every C_eq and to the fitted Cp
    for gain in (8, 64):
        assert loaded[f"ceq_g{gain}_pf"] - bare[f"ceq_g{gain}_pf"] == pytest.approx(1.0, abs=0.01)
    assert loaded["cp_fit_pf"] - bare["cp_fit_pf"] == pytest.approx(1.0, abs=0.02)
    hand = (bare["ceq_g16_pf"] + 1) / (bare["ceq_g8_pf"] + 1)
    assert loaded["ratio_16_8"] == pytest.approx(hand, rel=1e-3)
    shift = loaded["ratio_16_8"] / bare["ratio_16_8"] - 1
    print(f"ratio_16_8 {bare['ratio_16_8']:.4f} -> {loaded['ratio_16_8']:.4f}, {shift * 100:+.2f}%")
    assert shift == pytest.approx(-0.029, abs=0.003)
