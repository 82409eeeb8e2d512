"""Lengths in names and netlists, and cell size limits."""

import re

import pytest

from curmulti.primitives import guard_ring, mim_cap, nfet, params, res_high_po
from curmulti.primitives.layout import COORDINATE_LIMIT, SHAPE_LIMIT, Drawing
from curmulti.primitives.params import ParameterError
from tests import helpers


# Exact lengths
@pytest.mark.parametrize("value_nm, text, part", [
    (4000, "4", "4p0"), (420, "0.42", "0p42"), (150, "0.15", "0p15"), (7500, "7.5", "7p5"),
    (28175, "28.175", "28p175"), (1000005, "1000.005", "1000p005"),
    (1025205, "1025.205", "1025p205"), (2147483645, "2147483.645", "2147483p645"),
    (0, "0", "0p0"), (-505, "-0.505", "-0p505"),
])
def test_lengths_written_exactly(value_nm, text, part):
    assert params.um(value_nm) == text
    assert params.name_part(value_nm) == part


@pytest.mark.parametrize("value", [4.0, 4.5, "4", None, True])
def test_length_not_in_whole_nm_refused(value):
    with pytest.raises(TypeError):
        params.um(value)


def test_long_resistor_keeps_its_digits(tmp_path):
    # A 1000.005 um body must not be written, or named, as the 1000 um one
    long = res_high_po.write(0.35, 1000.005, 1, 1, outdir=str(tmp_path))
    short = res_high_po.write(0.35, 1000, 1, 1, outdir=str(tmp_path))
    print(f"wrote {long} and {short}")
    assert (long, short) == ("rhpo_w0p35_l1000p005_s1_m1", "rhpo_w0p35_l1000p0_s1_m1")
    text = (tmp_path / "netlist" / f"{long}.spice").read_text()
    assert re.search(r"^XR0 R0 R1 B \S+ w=0\.35 l=1000\.005$", text, re.M)


def test_wide_transistor_keeps_its_digits(tmp_path):
    # 41 fingers of 25.005 um, 1025.205 um in all
    name = nfet.write(1025.205, 0.15, 41, 1, outdir=str(tmp_path))
    assert name == "nfet_w1025p205_l0p15_f41_m1"
    text = (tmp_path / "netlist" / f"{name}.spice").read_text()
    assert " w=1025.205 l=0.15 nf=41 m=1" in text


# Extent and shape count
@pytest.mark.parametrize("write, values, sizes", [
    (mim_cap.write, dict(w=3e6, l=3e6, multiplier=1), "w, l, multiplier"),
    (res_high_po.write, dict(w=0.35, l=3e6, segments=1, multiplier=1),
     "w, l, segments, multiplier"),
    (helpers.bind(guard_ring.write_around, "p"), dict(width=3e6, length=4, rows=1),
     "width, length, rows"),
    (nfet.write, dict(w=1, l=20, fingers=2, multiplier=100000), "w, l, fingers, multiplier"),
])
def test_cell_past_coordinate_range_refused(tmp_path, write, values, sizes):
    message = helpers.refused(write, tmp_path, **values)
    print(message)
    assert message.startswith(f"{sizes}: the cell reaches ")
    assert "past the 1073741.823 um coordinate limit" in message


def test_long_model_length_refused(tmp_path):
    message = helpers.refused(nfet.write, tmp_path, w=1, l=100, fingers=2, multiplier=100000)
    assert message.startswith("l:") and "model.lmax" in message


def test_resistor_at_coordinate_limit(tmp_path):
    # The top bus ends 2.485 um over the body: 2 um of slot, the head's met1 0.045 um past it,
    # 0.14 um of met1 space and the 0.3 um bus. A body of 1073739.335 um therefore reaches
    # 1073741.82 um, inside the 1073741.823 um limit, and one 5 nm longer reaches 1073741.825 um.
    name = res_high_po.write(0.35, 1073739.335, 1, 1, outdir=str(tmp_path))
    _, top, _ = helpers.read_cell(tmp_path, name)
    print(f"{name}: top edge at {top.bbox().top} nm")
    assert top.bbox().top == 1073741820 <= COORDINATE_LIMIT
    message = helpers.refused(res_high_po.write, tmp_path / "past", w=0.35, l=1073739.34,
                              segments=1, multiplier=1)
    assert "the cell reaches 1073741.825 um" in message


def test_too_many_vias_refused(tmp_path):
    # A 100 mm square unit would need about 6e10 via3 cuts
    message = helpers.refused(mim_cap.write, tmp_path, w=100000, l=100000, multiplier=1)
    print(message)
    assert message == (f"w, l, multiplier: the cell needs more than {SHAPE_LIMIT} shapes, "
                       f"the most that one cell may hold")


def test_shape_limit_exactly():
    # Fill a drawing to the limit with pins and labels, which count like any shape
    assert SHAPE_LIMIT == 200000
    drawing = Drawing("limit", "w, l")
    for index in range(SHAPE_LIMIT // 2):
        drawing.port(f"P{index}", (index * 10, 0, index * 10 + 5, 5))
    assert drawing.count == SHAPE_LIMIT
    with pytest.raises(ParameterError, match=r"^w, l: the cell needs more than 200000 shapes"):
        drawing.box("met1", 0, 10, 5, 15)


@pytest.mark.parametrize("edge, passed", [
    (COORDINATE_LIMIT - 3, True), (COORDINATE_LIMIT + 2, False),
    (-COORDINATE_LIMIT + 3, True), (-COORDINATE_LIMIT - 2, False),
])
def test_coordinate_limit_exactly(edge, passed):
    # The grid puts the nearest edges 3 nm inside and 2 nm past the limit, on either side
    assert COORDINATE_LIMIT == 1073741823
    drawing = Drawing("edge", "width")
    low, high = sorted((edge, 0))
    if passed:
        drawing.box("met1", low, 0, high, 5)
        assert drawing.cell.bbox().width() == abs(edge)
    else:
        with pytest.raises(ParameterError, match=r"^width: the cell reaches -?1073741\.825 um"):
            drawing.box("met1", low, 0, high, 5)
        assert drawing.cell.bbox().empty()


def test_merge_counts_and_bounds():
    # A copied drawing's shapes count again, and a move past the range is refused
    part = Drawing("part")
    part.box("met1", 0, 0, 100, 100)
    whole = Drawing("whole", "width")
    whole.merge(part, 1000, 0)
    assert whole.count == 1
    with pytest.raises(ParameterError, match="^width: "):
        whole.merge(part, COORDINATE_LIMIT - 50, 0)
