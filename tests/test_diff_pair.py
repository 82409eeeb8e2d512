"""Differential pair primitive tests."""

import pytest

from curmulti import tech
from curmulti.primitives import diff_pair, matrix, unit_array
from curmulti.primitives.params import ParameterError
from tests import helpers

DEVICES = ["nfet_01v8", "pfet_01v8"]
GOOD = dict(w=4, l=0.5, fingers=1, multiplier=2, form="row")


def refused(device, tmp_path, **changes):
    write = helpers.bind(diff_pair.write, device)
    return helpers.refused(write, tmp_path, **dict(GOOD, **changes))


def accepted(device, tmp_path, **changes):
    write = helpers.bind(diff_pair.write, device)
    return helpers.accepted(write, tmp_path, **dict(GOOD, **changes))


# Limits: one value just past, one just inside
@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("changes, start, rule", [
    (dict(w=0.415), "w:", "difftap.2"),
    (dict(l=0.145), "l:", "poly.1a"),
    (dict(w=14.31), "w:", "LU."),
    (dict(multiplier=0), "multiplier:", "under 1"),
    (dict(multiplier=1), "multiplier:", "odd"),
    (dict(multiplier=3, form="cross"), "multiplier:", "odd"),
])
def test_past_limit_refused(device, tmp_path, changes, start, rule):
    message = refused(device, tmp_path, **changes)
    assert message.startswith(start) and rule in message


@pytest.mark.parametrize("device, rule", [("nfet_01v8", "LU.2"), ("pfet_01v8", "LU.3")])
def test_finger_past_one_stripe_names_its_reach(device, rule, tmp_path):
    message = refused(device, tmp_path, w=30)
    assert message == (f"w: 30 um fingers are over the 14.305 um that {rule} allows "
                       f"with one tap stripe a row")


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("changes", [
    dict(w=0.42, l=0.15), dict(w=14.305), dict(multiplier=4), dict(form="cross"),
    dict(multiplier=6, form="cross"),
])
def test_inside_limit_accepted(device, tmp_path, changes):
    accepted(device, tmp_path, **changes)


def test_patterns_by_hand():
    assert diff_pair.pattern(2, "row") == ["ABBA"]
    assert diff_pair.pattern(4, "row") == ["ABBAABBA"]
    assert diff_pair.pattern(4, "cross") == ["ABAB", "BABA"]
    for multiplier in (2, 4, 6):
        for form in diff_pair.FORMS:
            offsets = unit_array.centroid_offsets(diff_pair.pattern(multiplier, form))
            assert offsets == {"A": (0, 0), "B": (0, 0)}


# Garbled and missing parameters
@pytest.mark.parametrize("name, value", [
    ("w", "4"), ("l", None), ("fingers", 1.0), ("multiplier", "2"), ("multiplier", True),
    ("form", None), ("form", "ROW"), ("form", "abba"), ("form", 2),
])
def test_garbled_refused(tmp_path, name, value):
    assert refused("nfet_01v8", tmp_path, **{name: value}).startswith(f"{name}:")


@pytest.mark.parametrize("missing", list(GOOD))
def test_missing_refused(tmp_path, missing):
    values = {name: value for name, value in GOOD.items() if name != missing}
    assert helpers.refused(helpers.bind(diff_pair.write, "nfet_01v8"), tmp_path, **values).startswith(f"{missing}:")


def test_unknown_kit_name_refused(tmp_path):
    with pytest.raises(ParameterError, match="nokit"):
        diff_pair.write("nokit", outdir=str(tmp_path), **GOOD)
    assert helpers.files_in(tmp_path) == []


# Netlist written from the parameters
@pytest.mark.parametrize("form, rows", [("row", 1), ("cross", 2)])
def test_netlist_units_and_dummies(tmp_path, form, rows):
    name = diff_pair.write("pfet_01v8", 4, 0.5, 1, 4, form, outdir=str(tmp_path))
    assert name == f"dpp_w4p0_l0p5_f1_m4_{form}"
    lines = (tmp_path / "netlist" / f"{name}.spice").read_text().splitlines()
    assert lines[1] == f".subckt {name} DA DB GA GB S B"
    devices = [line.split() for line in lines if line.startswith("X")]
    units = [fields[1:5] for fields in devices if fields[0].startswith("XM")]
    assert units.count(["DA", "GA", "S", "B"]) == 4 and units.count(["DB", "GB", "S", "B"]) == 4
    dummies = [fields[1:5] for fields in devices if fields[0].startswith("XD")]
    assert dummies == [["B"] * 4] * (2 * rows)
    assert all(fields[5] == tech.DEVICES["pfet_01v8"] for fields in devices)


# Size matrix
def test_matrix_has_required_cells():
    rows = matrix.PAIRS
    assert len(rows) >= 3
    assert {row[0] for row in rows} == set(DEVICES)
    assert {row[5] for row in rows} == set(diff_pair.FORMS)
    assert ("nfet_01v8", 0.42, 0.15, 1, 2, "row") in rows
