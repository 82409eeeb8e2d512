"""Contact and via stack tests."""

import pytest

from curmulti.primitives import layout
from curmulti.primitives.layout import Drawing


def boxes(drawing, key):
    return sorted((shape.box.left, shape.box.bottom, shape.box.right, shape.box.top)
                  for shape in drawing.cell.shapes(drawing.layer(key)).each())


def test_via_stack_by_hand():
    # Stack met1 to met4 on the origin, each pad's longer side along x:
    #   via1 0.15 um, met1 0.32 by 0.26 um (0.085 and 0.055 um round it, 0.0832 um2 > m1.6)
    #   met2 0.37 by 0.28 um, set by via2's 0.085 and 0.04 um
    #   via2 0.2 um, met3 0.38 by 0.33 um round via2 and via3, stretched to 0.73 um for m3.6
    #   via3 0.2 um, met4 0.33 um square, stretched to 0.73 um for m4.4a
    drawing = Drawing("stack")
    pads = layout.via_stack(drawing, 0, 0, "met1", "met4")
    print(f"pads: {pads}")
    assert pads == {"met1": (-160, -130, 160, 130), "met2": (-185, -140, 185, 140),
                    "met3": (-365, -165, 365, 165), "met4": (-365, -165, 365, 165)}
    assert boxes(drawing, "via") == [(-75, -75, 75, 75)]
    assert boxes(drawing, "via2") == [(-100, -100, 100, 100)]
    assert boxes(drawing, "via3") == [(-100, -100, 100, 100)]
    assert drawing.count == 7


def test_via_stack_pads_chosen_and_turned():
    drawing = Drawing("pad")
    pads = layout.via_stack(drawing, 1000, 2000, "met1", "met2", pads=("met1",), vertical=True)
    assert pads == {"met1": (870, 1840, 1130, 2160)}
    assert boxes(drawing, "met2") == []
    assert boxes(drawing, "via") == [(925, 1925, 1075, 2075)]


@pytest.mark.parametrize("low, high", [("met2", "met1"), ("met1", "met5"), ("li1", "met2")])
def test_via_stack_bad_metals_refused(low, high):
    with pytest.raises(ValueError):
        layout.via_stack(Drawing("bad"), 0, 0, low, high)


def test_contact_stack_by_hand():
    # A 2 um tap stripe: licons 0.17 um at a 0.34 um pitch with 0.12 um kept at the ends
    # (5 fit: 4 x 0.34 + 0.17 = 1.53 um, centred 0.115 um further in), li 0.08 um past the
    # end cuts, mcons 0.17 um at a 0.36 um pitch over the 1.53 um span (4 fit, 1.25 um,
    # centred 0.14 um in), and met1 0.06 um past the end mcons and 0.03 um each side
    drawing = Drawing("stripe")
    metal = layout.contact_stack(drawing, 0, 2000, 120, 120)
    assert [box[0] for box in boxes(drawing, "licon1")] == [235, 575, 915, 1255, 1595]
    assert boxes(drawing, "li1") == [(155, 120, 1845, 290)]
    assert [box[0] for box in boxes(drawing, "mcon")] == [375, 735, 1095, 1455]
    assert metal == (315, 90, 1685, 320) and boxes(drawing, "met1") == [metal]
