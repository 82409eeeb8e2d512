"""Poly resistor primitive tests."""

import re

import klayout.db as kdb
import pytest

from curmulti import tech
from curmulti.primitives import matrix, res_high_po
from tests import helpers

GOOD = dict(w=0.69, l=4, segments=2, multiplier=2)

# Slots in each head, by width (rpm.1g to rpm.1k)
SLOTS = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}


def refused(tmp_path, **changes):
    return helpers.refused(res_high_po.write, tmp_path, **dict(GOOD, **changes))


def accepted(tmp_path, **changes):
    return helpers.accepted(res_high_po.write, tmp_path, **dict(GOOD, **changes))


# Limits: one value just past, one just inside
@pytest.mark.parametrize("changes, start, rule", [
    (dict(w=0.345), "w:", "rpm.1b"),
    (dict(w=0.355), "w:", "rpm.1b"),
    (dict(w=5.735), "w:", "rpm.1b"),
    (dict(w=1.0), "w:", "rpm.1b"),
    (dict(l=0.505), "l:", "P+ poly.1a"),
    (dict(l=0.5125), "l:", "grid"),
    (dict(segments=0), "segments:", "under 1"),
    (dict(multiplier=0), "multiplier:", "under 1"),
])
def test_past_limit_refused(tmp_path, changes, start, rule):
    message = refused(tmp_path, **changes)
    assert message.startswith(start) and rule in message


@pytest.mark.parametrize("changes", [
    dict(w=0.35, l=0.51, segments=1, multiplier=1),
    dict(w=1.41), dict(w=2.85), dict(w=5.73),
    dict(segments=1), dict(multiplier=1),
])
def test_inside_limit_accepted(tmp_path, changes):
    accepted(tmp_path, **changes)


# Garbled and missing parameters
@pytest.mark.parametrize("name, value", [
    ("w", "0.35"), ("w", None), ("l", float("nan")), ("l", float("inf")), ("l", -4),
    ("segments", 2.0), ("segments", "2"), ("multiplier", True), ("multiplier", 1.5),
])
def test_garbled_refused(tmp_path, name, value):
    assert refused(tmp_path, **{name: value}).startswith(f"{name}:")


@pytest.mark.parametrize("missing", ["w", "l", "segments", "multiplier"])
def test_missing_refused(tmp_path, missing):
    values = {name: value for name, value in GOOD.items() if name != missing}
    assert helpers.refused(res_high_po.write, tmp_path, **values) == f"{missing}: missing"


# Netlist written from the parameters: chains of bodies in parallel
def test_netlist_chains(tmp_path):
    name = res_high_po.write(1.41, 10, 3, 2, outdir=str(tmp_path))
    assert name == "rhpo_w1p41_l10p0_s3_m2"
    text = (tmp_path / "netlist" / f"{name}.spice").read_text()
    assert f".subckt {name} R0 R1 B" in text
    bodies = [line.split() for line in text.splitlines() if line.startswith("XR")]
    assert len(bodies) == 6
    for fields in bodies:
        assert fields[3:5] == ["B", tech.DEVICES["res_high_po"]]
        assert dict(re.findall(r"(\w+)=(\S+)", " ".join(fields))) == {"w": "1.41", "l": "10"}

    # Walk each chain from R0 to R1
    links = {}
    for fields in bodies:
        links.setdefault(fields[1], []).append(fields[2])
    assert len(links["R0"]) == 2
    for node in links["R0"]:
        steps = 1
        while node != "R1":
            assert len(links[node]) == 1
            node = links[node][0]
            steps += 1
        assert steps == 3


# Drawn bodies, heads and wiring
@pytest.mark.parametrize("w", sorted(SLOTS))
def test_slots_in_each_head(tmp_path, w):
    name = res_high_po.write(w, 2, 1, 1, outdir=str(tmp_path))
    _, _, region = helpers.read_cell(tmp_path, name)
    slots = region("licon1") & region("poly")
    assert slots.count() == 2 * SLOTS[w]
    assert {(slot.bbox().width(), slot.bbox().height()) for slot in slots.each()} == {(190, 2000)}


@pytest.mark.parametrize("w, l, segments, multiplier", [
    (0.35, 0.51, 1, 1), (0.69, 5, 2, 1), (1.41, 10, 3, 2), (0.35, 20, 2, 3), (5.73, 2, 1, 3),
])
def test_bodies_and_joins_on_gds(tmp_path, w, l, segments, multiplier):
    name = res_high_po.write(w, l, segments, multiplier, outdir=str(tmp_path))
    layout, top, region = helpers.read_cell(tmp_path, name)

    # Mark each body between its slots' front edges
    bodies = list(region("polyres").each())
    assert len(bodies) == segments * multiplier
    assert {(body.bbox().width(), body.bbox().height()) for body in bodies} == {
        (round(w * 1000), round(l * 1000))}
    slots = region("licon1") & region("poly")
    for body in bodies:
        assert slots.interacting(kdb.Region(body.bbox().enlarged(0, 1))).count() == 2 * SLOTS[w]

    # Count the met1 nets: R0, R1, B and the joins inside each chain
    metal = list(region("met1").each())
    assert len(metal) == multiplier * (segments - 1) + 3
    heads = (region("li1") & region("poly").sized(1)).merged()
    spots = {text: spot for text, (spot,) in helpers.labels(layout, top, "met1").items()}
    for piece in metal:
        reached = heads.interacting(kdb.Region(piece)).count()
        inside = [text for text, spot in spots.items() if piece.inside(spot)]
        if inside in (["R0"], ["R1"]):
            assert reached == multiplier
        elif inside == ["B"]:
            assert reached == 0
        else:
            assert inside == [] and reached == 2


# Resistance against a hand calculation
def test_resistance_by_hand(tmp_path):
    # rhpo_w0p35_l20p0_s2_m3: each body is 20 um by 0.35 um, 57.14 squares as drawn. The
    # model narrows it to 0.35 - 0.001 - 0.0672 * 0.34 = 0.32615 um and lengthens it to
    # 20.247 um, so 317.3885 ohm * 20.247 / 0.32615 = 19702.9 ohm, and one head adds
    # 345.8312 ohm / (0.32615 + 0.1558) = 717.6 ohm. Two bodies in series, three in
    # parallel: 2 * 20420.5 / 3 = 13613.7 ohm.
    name = res_high_po.write(0.35, 20, 2, 3, outdir=str(tmp_path))
    _, _, region = helpers.read_cell(tmp_path, name)
    for body in region("polyres").each():
        assert body.bbox().height() / body.bbox().width() == pytest.approx(57.14, abs=0.01)
    assert res_high_po.resistance(350, 20000, 1, 1) == pytest.approx(20420.5, abs=0.5)
    assert res_high_po.resistance(350, 20000, 2, 3) == pytest.approx(13613.7, abs=0.5)


def test_resistance_wide_body():
    # A 5.73 um body is not narrowed: 317.3885 * 2.247 / 5.729 + 345.8312 / 5.8848 = 183.25 ohm
    assert res_high_po.resistance(5730, 2000, 1, 1) == pytest.approx(183.25, abs=0.01)


# Size matrix
def test_matrix_holds_smallest_and_series():
    rows = [(round(w * 1000), round(l * 1000), s, m) for w, l, s, m in matrix.RES]
    assert len(rows) >= 3
    assert (350, res_high_po.L_MIN, 1, 1) in rows
    assert any(s == 1 for _, _, s, _ in rows) and any(s >= 3 for _, _, s, _ in rows)
    assert {w for w, _, _, _ in rows} == {round(w * 1000) for w in tech.RESISTOR_WIDTHS}
