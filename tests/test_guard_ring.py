"""Guard ring primitive tests."""

import os

import klayout.db as kdb
import pytest

from curmulti import tech
from curmulti.primitives import guard_ring, matrix
from curmulti.primitives.params import ParameterError
from tests import helpers

GOOD = dict(width=5, length=4, rows=2)
KINDS = ["p", "n"]


def draw_bare(kind, folder, **values):
    """Draw a bare ring and write its GDS under folder for the tests to read."""
    name, drawing = guard_ring.bare(kind, **values)
    drawing.write(os.path.join(str(folder), "gds", f"{name}.gds"))
    return name


def refused(kind, tmp_path, **changes):
    values = dict(GOOD, **changes)
    with pytest.raises(ParameterError) as caught:
        guard_ring.bare(kind, **values)
    message = helpers.refused(helpers.bind(guard_ring.write_around, kind), tmp_path, **values)
    assert message == str(caught.value)
    return message


# Limits: one value just past, one just inside
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("changes, start, rule", [
    (dict(width=0.625), "width:", "psd.2"),
    (dict(length=0.625), "length:", "psd.2"),
    (dict(width=0.6325), "width:", "grid"),
    (dict(rows=0), "rows:", "under 1"),
])
def test_past_limit_refused(kind, tmp_path, changes, start, rule):
    message = refused(kind, tmp_path, **changes)
    assert message.startswith(start) and rule in message


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("changes", [
    dict(width=0.63, length=0.63, rows=1), dict(rows=1), dict(rows=4),
])
def test_inside_limit_accepted(kind, tmp_path, changes):
    name = draw_bare(kind, tmp_path, **dict(GOOD, **changes))
    assert (tmp_path / "gds" / f"{name}.gds").is_file()


# The smallest MOS, by hand: nfet_w0p42_l0p15_f1_m1 spans 1.495 um (the 0.525 um gate pad,
# the 0.72 um diffusion with 0.285 um either side of its 0.15 um gate, and the tap implant's
# 0.125 um at both ends) and stands 2.32 um tall (the tap implant 1.025 um under the 0.42 um
# diffusion, the drain bus's top 0.875 um over it). The pfet's n-well takes 0.18 um instead of
# 0.125 um at the left, right and bottom, so 1.605 um by 2.375 um. The ring keeps 0.505 um
# (psd.5a + psd.2) clear on every side.
DEVICE_SIZES = {"p": (1.495, 2.32), "n": (1.605, 2.375)}


@pytest.mark.parametrize("kind, width, length", [("p", 2.505, 3.33), ("n", 2.615, 3.385)])
def test_opening_past_device_refused(kind, width, length, tmp_path):
    across, up = DEVICE_SIZES[kind]
    assert (width, length) == pytest.approx((across + 2 * 0.505, up + 2 * 0.505), abs=1e-9)
    for short, values in (("width", (width - 0.005, length)), ("length", (width, length - 0.005))):
        with pytest.raises(ParameterError, match=f"^{short}: .*psd.2"):
            guard_ring.write_around(kind, *values, 1, outdir=str(tmp_path))
        assert helpers.files_in(tmp_path) == []
    name = guard_ring.write_around(kind, width, length, 1, outdir=str(tmp_path))
    assert (tmp_path / "gds" / f"{name}.gds").is_file()


# Garbled and missing parameters
@pytest.mark.parametrize("name, value", [
    ("width", "5"), ("width", None), ("length", float("nan")), ("length", -4),
    ("rows", 1.0), ("rows", True), ("rows", "2"),
])
def test_garbled_refused(tmp_path, name, value):
    assert refused("p", tmp_path, **{name: value}).startswith(f"{name}:")


@pytest.mark.parametrize("kind", ["nokit", None, "P", ""])
def test_unknown_kind_refused(tmp_path, kind):
    with pytest.raises(ParameterError, match="^kind:"):
        guard_ring.write_around(kind, outdir=str(tmp_path), **GOOD)
    assert helpers.files_in(tmp_path) == []


@pytest.mark.parametrize("missing", ["width", "length", "rows"])
def test_missing_refused(tmp_path, missing):
    values = {name: value for name, value in GOOD.items() if name != missing}
    write = helpers.bind(guard_ring.write_around, "n")
    assert helpers.refused(write, tmp_path, **values) == f"{missing}: missing"


def test_bare_ring_is_never_written(tmp_path):
    # A bare ring holds no device, so neither sign-off nor the layout check could pass it
    name, drawing = guard_ring.bare("n", 5, 4, 1)
    assert name == "ringn_w5p0_l4p0_r1" and drawing.name == name
    assert not hasattr(guard_ring, "write")
    assert helpers.files_in(tmp_path) == []


# Drawn ring
@pytest.mark.parametrize("kind", KINDS)
def test_ring_closed_around_its_opening(kind, tmp_path):
    # ringK_w5p0_l4p0_r2: two rows of 0.17 um contacts at a 0.36 um pitch, 0.12 um of tap
    # outside them, so the band is 0.17 + 0.36 + 0.24 = 0.77 um wide. The opening encloses
    # 5 * 4 = 20 um2, and the tap covers 6.54 * 5.54 - 20 = 16.2316 um2.
    name = draw_bare(kind, tmp_path, width=5, length=4, rows=2)
    layout, top, region = helpers.read_cell(tmp_path, name)
    tap = region("tap")
    assert tap.count() == 1
    ring = next(tap.each())
    assert ring.holes() == 1
    assert kdb.Polygon(list(ring.each_point_hole(0))).area() * layout.dbu ** 2 == pytest.approx(20.0)
    assert tap.area() * layout.dbu ** 2 == pytest.approx(16.2316)
    assert guard_ring.band(2) == 770

    # Close li and met1 too, and label the ring on met1
    for key in ("li1", "met1"):
        assert region(key).count() == 1 and next(region(key).each()).holes() == 1
    port = "VSS" if kind == "p" else "VDD"
    assert list(helpers.labels(layout, top, "met1")) == [port]


def test_contact_count_by_hand(tmp_path):
    # ringp_w5p0_l4p0_r1: each bar is 5.82 um long and holds 16 licons at a 0.34 um pitch
    # and 16 mcons at 0.36 um; each side holds 11 of each over the 4 um between the bars.
    name = draw_bare("p", tmp_path, width=5, length=4, rows=1)
    _, _, region = helpers.read_cell(tmp_path, name)
    assert region("licon1").count() == 2 * 16 + 2 * 11
    assert region("mcon").count() == 2 * 16 + 2 * 11


@pytest.mark.parametrize("kind, implant, well", [("p", "psdm", False), ("n", "nsdm", True)])
def test_implant_and_well(kind, implant, well, tmp_path):
    name = draw_bare(kind, tmp_path, width=5, length=4, rows=1)
    _, _, region = helpers.read_cell(tmp_path, name)
    opening = kdb.Region(kdb.Box(0, 0, 5000, 4000))
    enclosure = tech.nm("psd.5a")
    assert (region("tap") - region(implant).sized(-enclosure)).is_empty()
    assert (region(implant) & opening).area() == 5000 * 4000 - 4750 * 3750
    other = "nsdm" if implant == "psdm" else "psdm"
    assert region(other).is_empty()
    if well:
        assert (opening - region("nwell")).is_empty()
        assert (region("tap") - region("nwell").sized(-tech.nm("difftap.10"))).is_empty()
    else:
        assert region("nwell").is_empty()


# Ring around the smallest MOS primitive
@pytest.mark.parametrize("kind, port, device", [
    ("p", "VSS", "sky130_fd_pr__nfet_01v8"), ("n", "VDD", "sky130_fd_pr__pfet_01v8"),
])
def test_ring_around_device(kind, port, device, tmp_path):
    name = guard_ring.write_around(kind, 5, 4, 2, outdir=str(tmp_path))
    layout, top, region = helpers.read_cell(tmp_path, name)
    assert sorted(helpers.labels(layout, top, "met1")) == sorted(["D", "G", "S", port])

    # Keep the device's diffusion and poly inside the opening
    opening = kdb.Region(kdb.Box(0, 0, 5000, 4000))
    assert (region("diff") - opening).is_empty() and (region("poly") - opening).is_empty()
    assert region("tap").count() == 2

    text = (tmp_path / "netlist" / f"{name}.spice").read_text()
    assert f".subckt {name} D G S {port}" in text
    assert f"XM0 D G S {port} {device} w=0.42 l=0.15 nf=1 m=1" in text


# Size matrix
def test_matrix_runs_tight_to_large():
    for kind in KINDS:
        rows = [(round(w * 1000), round(l * 1000), r) for k, w, l, r in matrix.RINGS if k == kind]
        assert len(rows) >= 3
        assert (*guard_ring.least_opening(kind), 1) in rows
        assert max(w * l for w, l, _ in rows) >= 100 * 10 ** 6
