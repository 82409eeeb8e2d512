"""MOS primitive tests."""

import re

import klayout.db as kdb
import pytest

from curmulti import tech
from curmulti.primitives import matrix, mos, nfet, pfet
from curmulti.primitives.params import ParameterError
from tests import helpers

GENERATORS = [nfet, pfet]
GOOD = dict(w=4, l=0.5, fingers=2, multiplier=2)


def refused(module, tmp_path, **changes):
    return helpers.refused(module.write, tmp_path, **dict(GOOD, **changes))


def accepted(module, tmp_path, **changes):
    return helpers.accepted(module.write, tmp_path, **dict(GOOD, **changes))


def netlist_device(path):
    with open(path) as handle:
        lines = [line for line in handle if line.startswith("XM")]
    assert len(lines) == 1
    fields = dict(re.findall(r"(\w+)=(\S+)", lines[0]))
    return lines[0].split()[5], fields


# Limits: one value just past, one just inside
@pytest.mark.parametrize("module", GENERATORS)
@pytest.mark.parametrize("changes, rule", [
    (dict(w=0.415, fingers=1, multiplier=1), "difftap.2"),
    (dict(w=0.83, fingers=2), "difftap.2"),
    (dict(l=0.145), "poly.1a"),
    (dict(l=20.205), "model.lmax"),
    (dict(l=100), "model.lmax"),
    (dict(w=100.005, fingers=1), "model.wmax"),
    (dict(fingers=0), "under 1"),
    (dict(multiplier=0), "under 1"),
    (dict(w=0.421), "grid"),
    (dict(l=0.1525), "grid"),
    (dict(w=1.0, fingers=3), "split"),
])
def test_past_limit_refused(module, tmp_path, changes, rule):
    message = refused(module, tmp_path, **changes)
    assert rule in message


@pytest.mark.parametrize("module", GENERATORS)
@pytest.mark.parametrize("changes", [
    dict(w=0.42, l=0.15, fingers=1, multiplier=1),
    dict(w=0.84, fingers=2),
    dict(l=20.2),
    dict(w=100, fingers=4, multiplier=1),
    dict(fingers=1),
    dict(multiplier=1),
])
def test_inside_limit_accepted(module, tmp_path, changes):
    accepted(module, tmp_path, **changes)


# Finger limit of the tap stripes
LATCHUP = [(nfet, "LU.2"), (pfet, "LU.3")]


@pytest.mark.parametrize("module, rule", LATCHUP)
@pytest.mark.parametrize("changes", [
    dict(w=28.18, fingers=1, multiplier=1),
    dict(w=56.36, fingers=2),
    dict(w=100, fingers=1, multiplier=1),
])
def test_finger_past_tap_reach_refused(module, rule, tmp_path, changes):
    message = refused(module, tmp_path, **changes)
    assert message.startswith("w:") and rule in message


@pytest.mark.parametrize("module", GENERATORS)
@pytest.mark.parametrize("changes", [
    dict(w=28.175, fingers=1, multiplier=1),
    dict(w=56.35, fingers=2),
    dict(w=14.305, fingers=1),
    dict(w=14.31, fingers=1),
])
def test_finger_inside_tap_reach_accepted(module, tmp_path, changes):
    accepted(module, tmp_path, **changes)


def test_finger_limits_by_hand():
    # Magic grows each tap contact by 14.915 um. The contacts below the row end 0.61 um under the
    # diffusion, and those above it start 1.045 um over the finger's top, so one stripe reaches
    # a 14.305 um finger and two reach 2 * 14.915 - 0.61 - 1.045 = 28.175 um.
    for device in ("nfet_01v8", "pfet_01v8"):
        assert mos.finger_limits(device) == (14305, 28175)


@pytest.mark.parametrize("module", GENERATORS)
@pytest.mark.parametrize("w, stripes", [(14.305, 1), (14.31, 2), (28.175, 2)])
def test_tap_stripes_on_gds(module, tmp_path, w, stripes):
    name = module.write(w, 0.15, 1, 1, outdir=str(tmp_path))
    _, _, region = helpers.read_cell(tmp_path, name)
    assert region("tap").count() == stripes


@pytest.mark.parametrize("module", GENERATORS)
def test_tap_contacts_measured_on_gds(module, tmp_path):
    # Take the limits again from the drawn contacts of a two-stripe cell
    finger = 20000
    name = module.write(finger / 1000, 0.15, 1, 1, outdir=str(tmp_path))
    _, _, region = helpers.read_cell(tmp_path, name)
    contacts = region("licon1") & region("tap")
    below = max(box.top for box in (c.bbox() for c in contacts.each()) if box.top < 0)
    above = min(box.bottom for box in (c.bbox() for c in contacts.each()) if box.bottom > finger)
    reach = tech.nm(mos.latchup_rule(module.DEVICE))
    assert mos.finger_limits(module.DEVICE) == (below + reach,
                                                 2 * reach + below - (above - finger))


@pytest.mark.parametrize("module", GENERATORS)
def test_body_strap_joins_both_stripes(module, tmp_path):
    name = module.write(28.175, 0.15, 1, 1, outdir=str(tmp_path))
    layout, top, region = helpers.read_cell(tmp_path, name)
    labels = [shape.text for shape in top.shapes(layout.layer(*tech.LAYERS["met1.label"])).each()
              if shape.is_text() and shape.text.string == "B"]
    assert len(labels) == 1
    spot = labels[0].trans.disp
    body = [polygon for polygon in region("met1").each() if polygon.inside(spot)]
    assert len(body) == 1
    tap_mcons = region("mcon") & region("tap")
    reached = tap_mcons.interacting(kdb.Region(body[0]))
    assert reached.count() == tap_mcons.count() > 0
    assert {box.bottom < 0 for box in (m.bbox() for m in reached.each())} == {True, False}


# Garbled and missing parameters
@pytest.mark.parametrize("module", GENERATORS)
@pytest.mark.parametrize("name, value", [
    ("w", "4"), ("w", "abc"), ("l", None), ("l", float("nan")), ("w", float("inf")),
    ("fingers", 2.0), ("fingers", "2"), ("multiplier", True), ("multiplier", 1.5),
])
def test_garbled_refused(module, tmp_path, name, value):
    message = refused(module, tmp_path, **{name: value})
    assert message.startswith(f"{name}:")


@pytest.mark.parametrize("module", GENERATORS)
@pytest.mark.parametrize("missing", ["w", "l", "fingers", "multiplier"])
def test_missing_refused(module, tmp_path, missing):
    values = {name: value for name, value in GOOD.items() if name != missing}
    assert helpers.refused(module.write, tmp_path, **values) == f"{missing}: missing"


def test_unknown_kit_name_refused(tmp_path):
    with pytest.raises(ParameterError, match="nokit"):
        mos.write("nokit", outdir=str(tmp_path), **GOOD)
    assert helpers.files_in(tmp_path) == []


# Netlist written from the parameters
@pytest.mark.parametrize("module, device", [(nfet, "nfet_01v8"), (pfet, "pfet_01v8")])
@pytest.mark.parametrize("w, l, fingers, multiplier", [
    (0.42, 0.15, 1, 1), (4, 2, 1, 1), (4, 0.5, 2, 2), (7.5, 1.25, 3, 4),
])
def test_netlist_matches_parameters(module, device, tmp_path, w, l, fingers, multiplier):
    name = module.write(w, l, fingers, multiplier, outdir=str(tmp_path))
    model, fields = netlist_device(tmp_path / "netlist" / f"{name}.spice")
    assert model == tech.DEVICES[device]
    assert float(fields["w"]) == pytest.approx(w)
    assert float(fields["l"]) == pytest.approx(l)
    assert int(fields["nf"]) == fingers
    assert int(fields["m"]) == multiplier


def test_cell_names_carry_parameters(tmp_path):
    assert nfet.write(4, 0.5, 2, 1, outdir=str(tmp_path)) == "nfet_w4p0_l0p5_f2_m1"
    assert pfet.write(0.42, 0.15, 1, 3, outdir=str(tmp_path)) == "pfet_w0p42_l0p15_f1_m3"


# Gates counted on the GDS against a hand count
def test_gate_count_and_width_on_gds(tmp_path):
    # nfet_w3p0_l0p15_f3_m2: 3 fingers of 1 um in each of 2 copies, so 6 gates and 6 um
    name = nfet.write(3, 0.15, 3, 2, outdir=str(tmp_path))
    layout, _, region = helpers.read_cell(tmp_path, name)
    gates = (region("poly") & region("diff")).merged()
    assert gates.count() == 6
    total_um = sum(gate.bbox().height() for gate in gates.each()) * layout.dbu
    assert total_um == pytest.approx(6.0)
    assert all(gate.bbox().width() == 150 for gate in gates.each())


# Size matrix
def test_matrix_has_required_cells():
    for module in GENERATORS:
        rows = [row for row in matrix.MOS if row[0] is module]
        assert len(rows) >= 3
        assert (module, 0.42, 0.15, 1, 1) in rows
        assert any(row[3] > 1 and row[4] > 1 for row in rows)

        # Hold the widest finger and the one-stripe limit in the matrix
        fingers = {round(row[1] * 1000) // row[3] for row in rows}
        one, two = mos.finger_limits(module.DEVICE)
        assert one in fingers and two in fingers
