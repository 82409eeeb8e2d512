"""Group centroids measured on a mirror array's GDS."""

import klayout.db as kdb
import pytest

from curmulti import tech
from curmulti.primitives import matrix, mirror_array
from tests import helpers

CONDUCTORS = ["diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3"]
STACK = list(zip(CONDUCTORS[3:], CONDUCTORS[4:]))


def gate_groups(folder, name):
    """Return each gate's centre (nm) with the names of the nets beside it, read from the GDS."""
    layout, top, region = helpers.read_cell(folder, name)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {key: l2n.make_layer(layout.layer(*tech.LAYERS[key]), key) for key in CONDUCTORS}

    # Join the layers, source and drain pieces apart from the gates
    sd = layers["diff"] - layers["poly"]
    l2n.register(sd, "sd")
    for key in ("tap", "poly"):
        l2n.connect(layers[key], layers["licon1"])
    l2n.connect(sd)
    l2n.connect(sd, layers["licon1"])
    for lower, upper in STACK:
        l2n.connect(layers[lower], layers[upper])
    for key in CONDUCTORS:
        l2n.connect(layers[key])
    l2n.extract_netlist()

    # Name the nets by their labels
    names = {}
    for metal in ("met1", "met3"):
        for spot_name, spots in helpers.labels(layout, top, metal).items():
            for spot in spots:
                net = l2n.probe_net(layers[metal], kdb.Point(spot.x, spot.y))
                names[net.cluster_id] = spot_name

    # Read the nets on both sides of every gate
    found = []
    for gate in (region("poly") & region("diff")).merged().each():
        box = gate.bbox()
        middle = box.center().y
        sides = set()
        for x in (box.left - 1, box.right + 1):
            net = l2n.probe_net(sd, kdb.Point(x, middle))
            sides.add(names.get(net.cluster_id, "?") if net else "?")
        found.append((box.center(), sides))
    return found


def centroid_offsets_um(folder, name):
    """Return each drain group's centroid less the centroid of every active gate, in um."""
    groups = {}
    for centre, sides in gate_groups(folder, name):
        if sides == {"B"}:
            groups.setdefault("dummy", []).append(centre)
            continue
        drains = [side for side in sides if side.startswith("D")]
        assert len(drains) == 1 and sides - set(drains) == {"S"}, sides
        groups.setdefault(drains[0], []).append(centre)
    active = [centre for group, centres in groups.items() if group != "dummy"
              for centre in centres]

    def mean(points):
        return (sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))
    middle = mean(active)
    offsets = {group: tuple((value - base) / 1000 for value, base in zip(mean(centres), middle))
               for group, centres in groups.items() if group != "dummy"}
    counts = {group: len(centres) for group, centres in groups.items()}
    return offsets, counts


def test_design_array_centroids(tmp_path):
    # Hand count of the design's pattern: R one unit left of the centre, N one unit right,
    # A, B, C and D on it. One unit of 4/2 with one finger takes 2 * 0.285 (contact column
    # and diffusion end) + 2 (gate) + 0.27 (difftap.3) = 2.84 um along the row.
    name = mirror_array.write("nfet_01v8", 4, 2, 1, matrix.DESIGN_PATTERN, outdir=str(tmp_path))
    offsets, counts = centroid_offsets_um(tmp_path, name)
    print(f"{name}: {counts}")
    assert counts == dict(DR=1, DN=1, DA=7, DB=8, DC=16, DD=32, dummy=10)
    expected = dict(DR=(-2.84, 0), DN=(2.84, 0), DA=(0, 0), DB=(0, 0), DC=(0, 0), DD=(0, 0))
    for group, (right, up) in expected.items():
        print(f"{group}: {offsets[group][0]:+.4f} um right, {offsets[group][1]:+.4f} um up")
        assert offsets[group] == pytest.approx((right, up), abs=0.001)


def test_lone_units_beside_centre(tmp_path):
    # AABACAA of the smallest unit: 2 * 0.285 + 0.15 + 0.27 = 0.99 um a unit, B one unit
    # left of the centre and C one unit right of it
    name = mirror_array.write("pfet_01v8", 0.42, 0.15, 1, "AABACAA", outdir=str(tmp_path))
    offsets, counts = centroid_offsets_um(tmp_path, name)
    assert counts == dict(DA=5, DB=1, DC=1, dummy=2)
    assert offsets["DA"] == pytest.approx((0, 0), abs=0.001)
    assert offsets["DB"] == pytest.approx((-0.99, 0), abs=0.001)
    assert offsets["DC"] == pytest.approx((0.99, 0), abs=0.001)


def test_two_finger_rows_centroids(tmp_path):
    # CDDDC/DBABD/CDDDC with two fingers a unit: every group on the centre
    name = mirror_array.write("nfet_01v8", 4, 0.5, 2, "CDDDC/DBABD/CDDDC", outdir=str(tmp_path))
    offsets, counts = centroid_offsets_um(tmp_path, name)
    assert counts == dict(DA=2, DB=4, DC=8, DD=16, dummy=12)
    for group in ("DA", "DB", "DC", "DD"):
        assert offsets[group] == pytest.approx((0, 0), abs=0.001)


def test_lone_units_above_and_below_centre(tmp_path):
    # ABA/AAA/ACA of the smallest unit, four tracks a row (G, DA, DB, DC). Above the 0.42 um
    # diffusion the highest via pad ends at 0.575 (first track) + 3 * 0.44 (track pitch)
    # + 0.075 + 0.15 + 0.085 (via in its track and its met1 end) = 2.205 um, and the next
    # row's tap metal starts 0.14 um higher, 0.09 um over its tap, so the tap starts at
    # 2.255 um. A row's tap starts 0.9 um under its diffusion. Rows are therefore
    # 0.42 + 2.255 + 0.9 = 3.575 um apart, with B one row over the centre and C one under.
    name = mirror_array.write("pfet_01v8", 0.42, 0.15, 1, "ABA/AAA/ACA", outdir=str(tmp_path))
    offsets, counts = centroid_offsets_um(tmp_path, name)
    assert counts == dict(DA=7, DB=1, DC=1, dummy=6)
    assert offsets["DA"] == pytest.approx((0, 0), abs=0.001)
    assert offsets["DB"] == pytest.approx((0, 3.575), abs=0.001)
    assert offsets["DC"] == pytest.approx((0, -3.575), abs=0.001)
