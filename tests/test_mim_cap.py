"""MIM capacitor primitive tests."""

import re

import klayout.db as kdb
import pytest

from curmulti import tech
from curmulti.primitives import matrix, mim_cap
from tests import helpers

GOOD = dict(w=4, l=5, multiplier=2)


def refused(tmp_path, **changes):
    return helpers.refused(mim_cap.write, tmp_path, **dict(GOOD, **changes))


def accepted(tmp_path, **changes):
    return helpers.accepted(mim_cap.write, tmp_path, **dict(GOOD, **changes))


# Limits: one value just past, one just inside
@pytest.mark.parametrize("changes, start, rule", [
    (dict(w=0.995), "w:", "capm.1"),
    (dict(l=0.995), "l:", "capm.1"),
    (dict(w=1, l=20.005), "l:", "capm.6"),
    (dict(w=20.005, l=1), "w:", "capm.6"),
    (dict(multiplier=0), "multiplier:", "under 1"),
    (dict(w=1.0025), "w:", "grid"),
])
def test_past_limit_refused(tmp_path, changes, start, rule):
    message = refused(tmp_path, **changes)
    assert message.startswith(start) and rule in message


@pytest.mark.parametrize("changes", [
    dict(w=1, l=1, multiplier=1),
    dict(w=1, l=20),
    dict(w=20, l=1),
    dict(w=1.005, l=20.1),
    dict(multiplier=1),
])
def test_inside_limit_accepted(tmp_path, changes):
    accepted(tmp_path, **changes)


# Garbled and missing parameters
@pytest.mark.parametrize("name, value", [
    ("w", "4"), ("l", None), ("l", float("nan")), ("w", float("inf")), ("w", -2),
    ("multiplier", 1.5), ("multiplier", True), ("multiplier", "2"),
])
def test_garbled_refused(tmp_path, name, value):
    assert refused(tmp_path, **{name: value}).startswith(f"{name}:")


@pytest.mark.parametrize("missing", ["w", "l", "multiplier"])
def test_missing_refused(tmp_path, missing):
    values = {name: value for name, value in GOOD.items() if name != missing}
    assert helpers.refused(mim_cap.write, tmp_path, **values) == f"{missing}: missing"


# Netlist written from the parameters, top plate first
def test_netlist_matches_parameters(tmp_path):
    name = mim_cap.write(5, 7.5, 3, outdir=str(tmp_path))
    assert name == "mim_w5p0_l7p5_m3"
    text = (tmp_path / "netlist" / f"{name}.spice").read_text()
    assert f".subckt {name} TOP BOT" in text
    lines = [line for line in text.splitlines() if line.startswith("XC")]
    assert len(lines) == 1
    assert lines[0].split()[1:4] == ["TOP", "BOT", tech.DEVICES["cap_mim_m3_1"]]
    assert dict(re.findall(r"(\w+)=(\S+)", lines[0])) == {"w": "5", "l": "7.5", "m": "3"}


# Drawn units and plates
@pytest.mark.parametrize("w, l, multiplier", [(1, 1, 1), (8, 8, 4), (5, 7.5, 3)])
def test_units_on_gds(tmp_path, w, l, multiplier):
    name = mim_cap.write(w, l, multiplier, outdir=str(tmp_path))
    _, _, region = helpers.read_cell(tmp_path, name)
    units = list(region("capm").each())
    assert len(units) == multiplier
    assert {(unit.bbox().width(), unit.bbox().height()) for unit in units} == {
        (round(w * 1000), round(l * 1000))}

    # Hold every unit's top plate and vias, and one plate each on met3 and met4
    assert region("met3").count() == 1 and region("met4").count() == 1
    assert (region("capm") - region("met3")).is_empty()
    assert (region("via3") - region("capm")).is_empty()
    assert region("via3").interacting(region("met4")).count() == region("via3").count()


def test_top_plate_left_off_a_missing_unit(tmp_path):
    # Three units fill three places of a 2 by 2 grid; met4 stays off the fourth
    name = mim_cap.write(5, 5, 3, outdir=str(tmp_path))
    _, _, region = helpers.read_cell(tmp_path, name)
    assert mim_cap.grid(3) == (2, 2)
    empty = kdb.Region(kdb.Box(5000 + 840, 5000 + 840, 10840, 10840))
    assert (region("met4") & empty).is_empty()
    assert not (region("met3") & empty).is_empty()


def test_ports_on_their_plates(tmp_path):
    name = mim_cap.write(8, 8, 4, outdir=str(tmp_path))
    layout, top, region = helpers.read_cell(tmp_path, name)
    top_spot = helpers.labels(layout, top, "met4")["TOP"]
    bottom_spot = helpers.labels(layout, top, "met3")["BOT"]
    assert len(top_spot) == 1 and len(bottom_spot) == 1
    spot = kdb.Region(kdb.Box(top_spot[0], top_spot[0]).enlarged(1, 1))
    assert not (spot & region("met4")).is_empty()

    # Put the bottom plate's pin on met3 that no capm covers
    spot = kdb.Region(kdb.Box(bottom_spot[0], bottom_spot[0]).enlarged(1, 1))
    assert (spot & region("capm")).is_empty() and not (spot & region("met3")).is_empty()


# Capacitance against a hand calculation
def test_capacitance_by_hand(tmp_path):
    # mim_w16p0_l16p0_m1: the capm measures 16 um by 16 um, 256 um2. The model takes
    # 16 - 0.025 = 15.975 um a side, so 2 fF/um2 * 15.975^2 = 510.40 fF of area and
    # 0.19 fF/um * 4 * 15.975 = 12.14 fF of perimeter, 522.54 fF in all, over 0.5 pF.
    name = mim_cap.write(16, 16, 1, outdir=str(tmp_path))
    layout, _, region = helpers.read_cell(tmp_path, name)
    assert region("capm").area() * layout.dbu ** 2 == pytest.approx(256.0)
    assert mim_cap.capacitance(16000, 16000, 1) == pytest.approx(522.54, abs=0.01)
    assert mim_cap.capacitance(16000, 16000, 1) > 500


@pytest.mark.parametrize("w, l, multiplier, femtofarads", [
    # Four 8 um units: 2 * 7.975^2 = 127.20 fF of area and 0.19 * 4 * 7.975 = 6.06 fF of
    # perimeter each, 533.04 fF in all
    (8000, 8000, 4, 533.04),
    # One 8 um by 4 um unit, in both orders: 2 * 7.975 * 3.975 = 63.40 fF and
    # 0.19 * 2 * 11.95 = 4.54 fF, 67.94 fF
    (8000, 4000, 1, 67.94),
    (4000, 8000, 1, 67.94),
])
def test_capacitance_of_units_by_hand(w, l, multiplier, femtofarads):
    assert mim_cap.capacitance(w, l, multiplier) == pytest.approx(femtofarads, abs=0.01)


# Size matrix
def test_matrix_spans_smallest_to_half_picofarad():
    sizes = [(round(w * 1000), round(l * 1000), m) for w, l, m in matrix.MIM]
    assert len(sizes) >= 3
    least = tech.nm("capm.1")
    assert (least, least, 1) in sizes
    assert any(m == 1 and mim_cap.capacitance(w, l, 1) >= 500 for w, l, m in sizes)
