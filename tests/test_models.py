"""Passives against the kit's models in ngspice."""

import os
import re
import subprocess

import pytest

from curmulti.primitives import mim_cap, res_high_po

CASE = os.path.join(os.path.dirname(__file__), "cases", "passives_tt.spice")


def run_deck(tmp_path):
    with open(CASE) as handle:
        deck = handle.read().replace("{pdk_root}", os.environ["PDK_ROOT"])
    (tmp_path / "passives_tt.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "passives_tt.spice"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        found = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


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
