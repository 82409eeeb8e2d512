"""Mirror array primitive tests."""

from fractions import Fraction

import pytest

from curmulti import tech
from curmulti.primitives import matrix, mirror_array, unit_array
from curmulti.primitives.params import ParameterError
from tests import helpers

DEVICES = ["nfet_01v8", "pfet_01v8"]
GOOD = dict(w=4, l=0.5, fingers=2, pattern="ABBA")


def refused(device, tmp_path, **changes):
    write = helpers.bind(mirror_array.write, device)
    return helpers.refused(write, tmp_path, **dict(GOOD, **changes))


def accepted(device, tmp_path, **changes):
    write = helpers.bind(mirror_array.write, device)
    return helpers.accepted(write, tmp_path, **dict(GOOD, **changes))


# Limits: one value just past, one just inside
@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("changes, start, rule", [
    (dict(w=0.415, fingers=1), "w:", "difftap.2"),
    (dict(l=0.145), "l:", "poly.1a"),
    (dict(w=14.31, fingers=1), "w:", "LU."),
    (dict(w=28.62, fingers=2), "w:", "LU."),
    (dict(w=4.0025), "w:", "grid"),
    (dict(fingers=0), "fingers:", "under 1"),
])
def test_past_limit_refused(device, tmp_path, changes, start, rule):
    message = refused(device, tmp_path, **changes)
    assert message.startswith(start) and rule in message


@pytest.mark.parametrize("device, rule", [("nfet_01v8", "LU.2"), ("pfet_01v8", "LU.3")])
@pytest.mark.parametrize("w", [14.31, 30])
def test_finger_past_one_stripe_names_its_reach(device, rule, tmp_path, w):
    # An array row has one tap stripe, so the limit is its 14.305 um reach, not the 28.175 um
    # that two stripes of a lone MOS cell allow
    message = refused(device, tmp_path, w=w, fingers=1)
    print(message)
    assert message == (f"w: {w:g} um fingers are over the 14.305 um that {rule} allows "
                       f"with one tap stripe a row")


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("changes", [
    dict(w=0.42, l=0.15, fingers=1), dict(w=14.305, fingers=1), dict(w=28.61, fingers=2),
    dict(pattern="ABBA"), dict(pattern="AB/BA"), dict(pattern="AABACAA"),
])
def test_inside_limit_accepted(device, tmp_path, changes):
    accepted(device, tmp_path, **changes)


# Common centroid: a group of two or more exactly, a single unit within one pitch
@pytest.mark.parametrize("pattern, group", [
    ("ABB", "B"), ("AAB", "A"), ("ABAAACA", "B"), ("BAAC", "B"), ("B/A/A/C", "B"),
    ("AB/AB", "A"),
])
def test_off_centroid_refused(tmp_path, pattern, group):
    message = refused("nfet_01v8", tmp_path, pattern=pattern)
    assert message.startswith(f"pattern: group {group} ") and "common centroid" in message


@pytest.mark.parametrize("pattern", ["AB", "A/B", "ABC", "AB/CD"])
def test_lone_units_only_refused(tmp_path, pattern):
    message = refused("nfet_01v8", tmp_path, pattern=pattern)
    assert message.startswith("pattern:") and "no group of two or more units" in message


def test_centroid_offsets_by_hand():
    # CDDDC/DBABD/CDDDC: C holds the corners, B flanks A at the centre, D fills the rest
    offsets = unit_array.centroid_offsets(["CDDDC", "DBABD", "CDDDC"])
    assert offsets == {letter: (0, 0) for letter in "ABCD"}

    # The design's array puts R one pitch left of the centre and N one pitch right
    offsets = unit_array.centroid_offsets(matrix.DESIGN_PATTERN.split("/"))
    assert offsets["R"] == (-1, 0) and offsets["N"] == (1, 0)
    assert all(offsets[letter] == (0, 0) for letter in "ABCD")

    # BAAC: B at column 0 and C at column 3 of a centre at 1.5; the top row is level 1
    offsets = unit_array.centroid_offsets(["BAAC"])
    assert offsets["B"] == (Fraction(-3, 2), 0) and offsets["C"] == (Fraction(3, 2), 0)
    assert unit_array.centroid_offsets(["AB", "BB"])["A"] == (Fraction(-1, 2), Fraction(1, 2))


def test_design_pattern_counts():
    text = matrix.DESIGN_PATTERN.replace("/", "")
    counts = {letter: text.count(letter) for letter in sorted(set(text))}
    assert counts == dict(A=7, B=8, C=16, D=32, N=1, R=1)


# Garbled and missing parameters
@pytest.mark.parametrize("name, value", [
    ("w", "4"), ("l", None), ("l", float("nan")), ("fingers", 2.0), ("fingers", True),
    ("pattern", None), ("pattern", 5), ("pattern", ""), ("pattern", "ab"), ("pattern", "A B"),
    ("pattern", "AB/"), ("pattern", "AB/ABA"), ("pattern", "AA"), ("pattern", ["AB"]),
])
def test_garbled_refused(tmp_path, name, value):
    message = refused("nfet_01v8", tmp_path, **{name: value})
    assert message.startswith(f"{name}:")


@pytest.mark.parametrize("missing", ["w", "l", "fingers", "pattern"])
def test_missing_refused(tmp_path, missing):
    values = {name: value for name, value in GOOD.items() if name != missing}
    message = helpers.refused(helpers.bind(mirror_array.write, "nfet_01v8"), tmp_path, **values)
    assert message.startswith(f"{missing}:")


def test_unknown_kit_name_refused(tmp_path):
    with pytest.raises(ParameterError, match="nokit"):
        mirror_array.write("nokit", outdir=str(tmp_path), **GOOD)
    assert helpers.files_in(tmp_path) == []


# Netlist written from the parameters
@pytest.mark.parametrize("device", DEVICES)
def test_netlist_units_and_dummies(device, tmp_path):
    name = mirror_array.write(device, 4, 0.5, 2, "CDDDC/DBABD/CDDDC", outdir=str(tmp_path))
    lines = (tmp_path / "netlist" / f"{name}.spice").read_text().splitlines()
    assert lines[1] == f".subckt {name} DA DB DC DD G S B"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert all(fields[5:] == [tech.DEVICES[device], "w=4", "l=0.5", "nf=2", "m=1"]
               for fields in devices)
    units = [fields[1] for fields in devices if fields[0].startswith("XM")]
    assert {net: units.count(net) for net in set(units)} == dict(DA=1, DB=2, DC=4, DD=8)
    assert all(fields[2:4] == ["G", "S"] for fields in devices if fields[0].startswith("XM"))

    # Two dummies a row, every terminal on the body
    dummies = [fields for fields in devices if fields[0].startswith("XD")]
    assert len(dummies) == 6 and all(fields[1:5] == ["B"] * 4 for fields in dummies)
    print(f"{name}: {len(units)} units, {len(dummies)} dummies")


def test_cell_names_carry_parameters(tmp_path):
    assert (mirror_array.write("pfet_01v8", 4, 0.5, 2, "ABBA/BAAB", outdir=str(tmp_path))
            == "mirp_w4p0_l0p5_f2_ABBA_BAAB")


def test_regions_written(tmp_path):
    name = mirror_array.write("nfet_01v8", 0.42, 0.15, 1, "ABBA", outdir=str(tmp_path))
    text = (tmp_path / "regions" / f"{name}.toml").read_text()
    assert f'cell = "{name}"' in text and 'kind = "p"' in text and "dummies = true" in text
    assert "spacing = 0.63\n" in text


# Rows and dummies counted on the GDS against a hand count
def test_units_on_gds(tmp_path):
    # AB/BA with 2 fingers a unit: 2 rows of 2 units and 2 dummies, so 8 diffusions of 2 gates
    name = mirror_array.write("nfet_01v8", 4, 0.5, 2, "AB/BA", outdir=str(tmp_path))
    layout, _, region = helpers.read_cell(tmp_path, name)
    assert region("diff").count() == 8
    gates = (region("poly") & region("diff")).merged()
    assert gates.count() == 16
    assert all(gate.bbox().width() == 500 and gate.bbox().height() == 2000
               for gate in gates.each())
    assert len({diff.bbox().bottom for diff in region("diff").each()}) == 2


# Size matrix
def test_matrix_has_required_cells():
    rows = matrix.MIRRORS
    assert len(rows) >= 3
    assert any(row[4] == "ABBA" for row in rows)
    assert any(len(set(row[4].replace("/", ""))) >= 4 for row in rows)
    assert {row[0] for row in rows if row[4] == matrix.DESIGN_PATTERN} == set(DEVICES)
    assert ("nfet_01v8", 0.42, 0.15, 1, "ABBA") in rows
