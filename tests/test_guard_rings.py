"""Guard-ring check tests."""

import math
import subprocess
import sys

import klayout.db as kdb
import pytest

from curmulti import tech
from curmulti.checks import guard_rings
from curmulti.checks.guard_rings import CheckError
from tests.cases import guard_cases

TOPICS = {"devices", "ring", "implant", "supply", "clearance", "dummies"}


def echo(item):
    print("  " + item.line())


def run(tmp_path, case):
    gds, regions, _ = guard_cases.write_case(tmp_path, case)
    print(f"{case}: checking {gds.name}")
    return guard_rings.check(gds, regions, echo=echo)


def missed(result):
    return {item.topic for item in result.misses}


def item(result, topic):
    found = [entry for entry in result.items if entry.topic == topic]
    assert len(found) == 1, f"expected one {topic} item, found {len(found)}"
    return found[0]


def exit_status(tmp_path, case):
    gds, regions, _ = guard_cases.write_case(tmp_path, case)
    return guard_rings.main([str(gds), str(regions)])


# Clean cases
@pytest.mark.parametrize("case, supply", [("clean_p", "B"), ("clean_n", "VDD")])
def test_clean_case_passes(tmp_path, case, supply):
    result = run(tmp_path, case)
    assert result.passed, [entry.line() for entry in result.misses]
    region = result.regions[0]
    assert region.ring == "closed"
    assert region.labels == [supply]
    assert [(row.islands, row.passed) for row in region.rows] == [(4, True), (3, True)]
    assert region.clearance_um == pytest.approx(0.765, abs=1e-9)
    assert {entry.topic for entry in region.items} == TOPICS
    assert item(result, "gates").status == "pass"
    assert exit_status(tmp_path, case) == 0


def test_command_line(tmp_path):
    for case, status, misses in (("clean_p", 0, 0), ("short", 1, 1)):
        gds, regions, _ = guard_cases.write_case(tmp_path, case)
        completed = subprocess.run([sys.executable, "-m", "curmulti.checks.guard_rings",
                                    str(gds), str(regions)], capture_output=True, text=True)
        print(completed.stdout)
        assert completed.returncode == status
        assert completed.stdout.splitlines()[-1] == f"guard rings: 1 regions, {misses} misses"
    completed = subprocess.run([sys.executable, "-m", "curmulti.checks.guard_rings",
                                str(tmp_path / "none.gds"), str(regions)],
                               capture_output=True, text=True)
    print(completed.stdout)
    assert completed.returncode == 2
    assert completed.stdout.splitlines()[-1].startswith("guard rings: error:")


# Planted faults
@pytest.mark.parametrize("case, topics, topic, words", [
    ("no_ring", {"ring", "implant", "supply", "clearance", "dummies"}, "ring", ["no ring"]),
    ("open_ring", {"ring", "implant", "supply", "clearance", "dummies"}, "ring",
     ["ring not closed"]),
    ("wrong_implant_p", {"implant"}, "implant", ["not under psdm", "touches nsdm"]),
    ("wrong_implant_n", {"implant"}, "implant", ["not under nsdm", "touches psdm"]),
    ("n_ring_no_well", {"implant"}, "implant", ["N+ ring not wholly inside nwell"]),
    ("p_ring_in_well", {"implant"}, "implant", ["P+ ring overlaps nwell"]),
    ("too_close", {"clearance"}, "clearance", ["clearance 0.5 um ", "(designed 0.63)"]),
    ("stray_diff", {"clearance"}, "clearance", ["clearance 0.1 um ", "(designed 0.63)"]),
    ("short", {"supply"}, "supply", ["ring labels B, D1", "shorted to D1"]),
    ("untied_ring", {"supply"}, "supply", ["ring labels none", "(not tied to B)"]),
    ("label_apart", {"supply"}, "supply", ["ring labels none", "(not tied to B)"]),
    ("no_gate", {"devices", "dummies"}, "devices", ["0 gates on 7 diff islands"]),
])
def test_planted_fault_caught(tmp_path, case, topics, topic, words):
    result = run(tmp_path, case)
    assert missed(result) == topics
    text = [entry.text for entry in result.misses if entry.topic == topic]
    assert len(text) == 1
    for word in words:
        assert word in text[0]
    assert exit_status(tmp_path, case) == 1


@pytest.mark.parametrize("case, state", [
    ("no_ring", "no ring"), ("no_ring_stripe", "no ring"), ("open_ring", "not closed"),
])
def test_ring_state_reported(tmp_path, case, state):
    # A body tap stripe between the rows is neither a ring nor a piece of one
    result = run(tmp_path, case)
    assert result.regions[0].ring == state
    assert result.regions[0].clearance_um is None and result.least_region is None


@pytest.mark.parametrize("case, row, end, reasons", [
    ("no_dummy", 1, "right", ["gate off the ring's net", "source or drain off the ring's net"]),
    ("dummy_gate_off", 2, "right", ["gate off the ring's net"]),
    ("dummy_drain_off", 1, "left", ["source or drain off the ring's net"]),
])
def test_missing_dummy_caught(tmp_path, case, row, end, reasons):
    # The drain-off dummy has its gate and source tied, so a check that let the gate join
    # the source and drain would pass it
    result = run(tmp_path, case)
    assert missed(result) == {"dummies"}
    rows = result.regions[0].rows
    assert [entry.islands for entry in rows] == [4, 3]
    for entry in rows:
        if entry.index != row:
            assert entry.passed
            continue
        other = "left" if end == "right" else "right"
        assert getattr(entry, other) == ""
        assert getattr(entry, end) == ", ".join(reasons)
    misses = [entry.text for entry in result.misses]
    assert len(misses) == 1 and misses[0].startswith(f"row {row} ")
    assert f"{end} end at x" in misses[0]
    assert exit_status(tmp_path, case) == 1


def test_dummies_not_asked(tmp_path):
    gds, regions, entries = guard_cases.write_case(tmp_path, "no_dummy")
    guard_cases.write_regions(regions, [dict(entries[0], dummies=False)])
    print("no_dummy: dummies not asked")
    result = guard_rings.check(gds, regions, echo=echo)
    assert result.passed
    assert item(result, "dummies").status == "not asked"
    assert result.regions[0].rows == []


# Search for the pieces of an open ring
@pytest.mark.parametrize("case, state, words", [
    ("open_ring_in_reach", "not closed", "ring not closed, tap on all four sides within 10 um"),
    ("open_ring_out_of_reach", "no ring", "no ring, tap on 3 of 4 sides within 10 um"),
])
def test_search_margin(tmp_path, case, state, words):
    # The box's left edge is at x = -0.1 um, so its left window runs from -10.1 to -0.1 um.
    # The ring's left side ends at x = -10.099 um, 1 nm into the window, or at -10.1 um,
    # where it only touches the window. Tap that only touches gives an empty Region & and
    # must not count as a side.
    result = run(tmp_path, case)
    assert result.regions[0].ring == state
    assert item(result, "ring").text.startswith(words)
    assert missed(result) == {"ring", "implant", "supply", "clearance", "dummies"}
    assert exit_status(tmp_path, case) == 1


# Choice between rings around the same devices
@pytest.mark.parametrize("case, labels, implant, clearance", [
    ("p_in_n_as_p", ["B"], "P+ ring under psdm, clear of nsdm, outside nwell", 0.765),
    ("p_in_n_as_n", ["VDD"], "N+ ring under nsdm, clear of psdm, inside nwell", 2.0),
    ("p_in_p", ["B"], "P+ ring under psdm, clear of nsdm, outside nwell", 0.765),
])
def test_ring_choice(tmp_path, case, labels, implant, clearance):
    # A second ring stands 0.825 um outside the first, so its left side is 2.0 um from the
    # diff against 0.765 um for the inner ring. The clearance shows which ring was judged.
    # An N+ ring listed as n must be chosen over the inner P+ ring, and of two P+ rings
    # the inner one.
    result = run(tmp_path, case)
    assert result.passed, [entry.line() for entry in result.misses]
    region = result.regions[0]
    assert region.labels == labels
    assert item(result, "implant").text == implant
    assert region.clearance_um == pytest.approx(clearance, abs=1e-9)
    assert exit_status(tmp_path, case) == 0


# Spacing limit and least clearance
@pytest.mark.parametrize("case, status", [("at_spacing", "pass"), ("under_spacing", "miss")])
def test_spacing_limit(tmp_path, case, status):
    # The ring's left side stands 0.63 um and 0.629 um from the diff, against 0.63 um listed
    result = run(tmp_path, case)
    assert item(result, "clearance").status == status
    assert result.passed == (status == "pass")


@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
def test_least_clearance_in_either_order(tmp_path, order):
    gds, regions, entries = guard_cases.write_case(tmp_path, "two_rings")
    by_name = {entry["name"]: entry for entry in entries}
    guard_cases.write_regions(regions, [by_name[name] for name in order])
    print(f"two_rings: regions listed {', '.join(order)}")
    result = guard_rings.check(gds, regions, echo=echo)
    assert result.passed
    clearances = {region.name: region.clearance_um for region in result.regions}
    assert clearances == pytest.approx({"near": 0.7, "far": 0.765}, abs=1e-9)
    assert result.least_region == "two_rings/near"
    assert result.least_um == pytest.approx(0.7, abs=1e-9)


def test_clearance_by_hand(tmp_path):
    # A tap stub rises from the ring's bottom side to y = -0.6 um between x = 1.4 and 1.5 um.
    # The first island's lower right corner is at (1.1, 0), so the least clearance runs
    # corner to corner: sqrt(0.3^2 + 0.6^2) = sqrt(0.45) = 0.670820 um. The left side stands
    # 0.765 um off and the bottom side 1.5 um, so neither is nearer.
    result = run(tmp_path, "stub")
    clearance = result.regions[0].clearance_um
    print(f"stub: reported {clearance:.6f} um, by hand {math.sqrt(0.45):.6f} um")
    assert clearance == pytest.approx(math.sqrt(0.3 ** 2 + 0.6 ** 2), abs=0.001)
    assert item(result, "clearance").status == "pass"


# Connectivity against KLayout's own extraction
@pytest.mark.parametrize("case", ["clean_p", "clean_n", "short"])
def test_ring_net_matches_extraction(tmp_path, case):
    gds, regions, entries = guard_cases.write_case(tmp_path, case)
    result = guard_rings.check(gds, regions)
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(case)
    extraction = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    names = ["tap", "diff", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2",
             "met3", "via3", "met4"]
    layers = {name: extraction.make_layer(layout.layer(*tech.LAYERS[name]), name)
              for name in names}
    layers["sd"] = layers["diff"] - layers["poly"]
    extraction.register(layers["sd"], "sd")
    chain = ["licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
    for name in ["tap", "sd", "poly"] + chain:
        extraction.connect(layers[name])
    for name in ("tap", "sd", "poly"):
        extraction.connect(layers[name], layers["licon1"])
    for lower, upper in zip(chain, chain[1:]):
        extraction.connect(layers[lower], layers[upper])
    for metal in ("met1", "met2", "met3", "met4"):
        label = f"{metal}.label"
        texts = extraction.make_text_layer(layout.layer(*tech.LAYERS[label]), label)
        extraction.connect(layers[metal], texts)
    extraction.extract_netlist()

    # Probe the ring's met1 at its supply label
    supply = entries[0]["supply"]
    spot = next(shape.text.trans.disp for shape in
                cell.shapes(layout.layer(*tech.LAYERS["met1.label"])).each()
                if shape.is_text() and shape.text.string == supply)
    net = extraction.probe_net(layers["met1"], spot.to_dtype(layout.dbu))
    print(f"{case}: extraction names the ring's net {net.name!r}, the check found "
          f"{result.regions[0].labels}")
    assert sorted(net.name.split(",")) == result.regions[0].labels


# Gates and devices outside the listed regions
@pytest.mark.parametrize("case, status, words", [
    ("gate_on_edge", "pass", "7 gates, all inside a listed region"),
    ("gate_across_edge", "miss", "1 of 7 gates outside every listed region, at (5.95, 0.5) um"),
])
def test_gate_on_region_edge(tmp_path, case, status, words):
    # The box's right edge lies on the right edge of row 1's last gate (x = 6.025 um), or
    # 1 nm inside it
    result = run(tmp_path, case)
    gates = item(result, "gates")
    assert (gates.status, gates.text) == (status, words)
    assert {entry.topic for entry in result.misses} == ({"gates"} if status == "miss" else set())
    assert exit_status(tmp_path, case) == (1 if status == "miss" else 0)


def test_gate_outside_every_region(tmp_path):
    gds, regions, entries = guard_cases.write_case(tmp_path, "two_rings")
    guard_cases.write_regions(regions, entries[:1])
    result = guard_rings.check(gds, regions, echo=echo)
    gates = item(result, "gates")
    assert gates.status == "miss" and gates.text.startswith("7 of 14 gates outside")
    assert guard_rings.main([str(gds), str(regions)]) == 1


def test_region_without_device_misses(tmp_path):
    gds, regions, entries = guard_cases.write_case(tmp_path, "clean_p")
    empty = dict(entries[0], name="empty", box=[40.0, 40.0, 50.0, 50.0])
    guard_cases.write_regions(regions, entries + [empty])
    result = guard_rings.check(gds, regions, echo=echo)
    region = result.regions[1]
    assert not region.passed
    assert [entry.status for entry in region.items if entry.topic == "devices"] == ["miss"]
    assert region.clearance_um is None
    assert result.least_region == "clean_p/array"
    assert guard_rings.main([str(gds), str(regions)]) == 1


# Input the check cannot run on
def refused(gds, regions, capsys):
    with pytest.raises(CheckError) as caught:
        guard_rings.check(gds, regions)
    print(f"refused: {caught.value}")
    assert guard_rings.main([str(gds), str(regions)]) == 2
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith("guard rings: error:")
    return str(caught.value)


def test_missing_gds_refused(tmp_path, capsys):
    _, regions, _ = guard_cases.write_case(tmp_path, "clean_p")
    assert "no such GDS file" in refused(tmp_path / "none.gds", regions, capsys)
    assert "no such GDS file" in refused(tmp_path, regions, capsys)


@pytest.mark.parametrize("garble", ["text", "truncated", "empty"])
def test_garbled_gds_refused(tmp_path, capsys, garble):
    gds, regions, _ = guard_cases.write_case(tmp_path, "clean_p")
    data = gds.read_bytes()
    gds.write_bytes({"text": b"not a stream file\n" * 20, "truncated": data[:len(data) // 2],
                     "empty": b""}[garble])
    assert "unreadable GDS" in refused(gds, regions, capsys)


def test_unknown_cell_refused(tmp_path, capsys):
    gds, regions, entries = guard_cases.write_case(tmp_path, "clean_p")
    guard_cases.write_regions(regions, [dict(entries[0], cell="mirn_nosuch")])
    assert "no cell 'mirn_nosuch'" in refused(gds, regions, capsys)


@pytest.mark.parametrize("text, words", [
    ("", "no region listed"),
    ("region = []\n", "no region listed"),
    ("[[region]\ncell = \"clean_p\n", "unreadable region file"),
    ("[[region]]\ncell = clean_p\n", "unreadable region file"),
    ("regions = 1\n", "unknown key 'regions'"),
    ("region = \"array\"\n", "array of tables"),
    ("region = [1, 2]\n", "not a table"),
])
def test_garbled_region_file_refused(tmp_path, capsys, text, words):
    gds, regions, _ = guard_cases.write_case(tmp_path, "clean_p")
    regions.write_text(text)
    assert words in refused(gds, regions, capsys)


def test_unreadable_region_file_refused(tmp_path, capsys):
    gds, regions, _ = guard_cases.write_case(tmp_path, "clean_p")
    assert "no such region file" in refused(gds, tmp_path / "none.toml", capsys)
    assert "no such region file" in refused(gds, tmp_path, capsys)
    regions.write_bytes(b"[[region]]\ncell = \"\xff\xfe\"\n")
    assert "unreadable region file" in refused(gds, regions, capsys)


@pytest.mark.parametrize("changes, words", [
    (dict(spacing=None), "missing key 'spacing'"),
    (dict(kind=None), "missing key 'kind'"),
    (dict(spaceing=0.63), "unknown key 'spaceing'"),
    (dict(box=[0.0, 0.0, 6.6]), "box must be four numbers"),
    (dict(box=[0.0, 0.0, 6.6, 5.15, 1.0]), "box must be four numbers"),
    (dict(box=[0.0, 0.0, "6.6", 5.15]), "box must be four numbers"),
    (dict(box=[0.0, 0.0, True, 5.15]), "box must be four numbers"),
    (dict(box="0 0 6.6 5.15"), "box must be four numbers"),
    (dict(box=[6.6, 0.0, 0.0, 5.15]), "x0 < x1 and y0 < y1"),
    (dict(box=[0.0, 5.15, 6.6, 5.15]), "x0 < x1 and y0 < y1"),
    (dict(box=[0.0, 0.0, 6.6, 5.1505]), "off the 0.001 um database grid"),
    (dict(box=[0.0, 0.0, 1e12, 5.15]), "beyond the reach of a GDS coordinate"),
    (dict(box=[0.0, 0.0, 2147483.648, 5.15]), "beyond the reach of a GDS coordinate"),
    (dict(box=[-2147483.648, 0.0, 6.6, 5.15]), "beyond the reach of a GDS coordinate"),
    (dict(kind="P"), "kind 'P' is not p or n"),
    (dict(kind="x"), "kind 'x' is not p or n"),
    (dict(kind=1), "kind 1 is not p or n"),
    (dict(spacing="0.63"), "spacing must be a positive number"),
    (dict(spacing=0), "spacing must be a positive number"),
    (dict(spacing=0.6305), "off the 0.001 um database grid"),
    (dict(dummies="yes"), "dummies must be true or false"),
    (dict(supply=""), "supply must be a non-empty string"),
    (dict(name=3), "name must be a non-empty string"),
])
def test_bad_region_refused(tmp_path, capsys, changes, words):
    gds, regions, entries = guard_cases.write_case(tmp_path, "clean_p")
    entry = dict(entries[0])
    for key, value in changes.items():
        if value is None:
            del entry[key]
        else:
            entry[key] = value
    guard_cases.write_regions(regions, [entry])
    assert words in refused(gds, regions, capsys)


def test_duplicate_region_refused(tmp_path, capsys):
    gds, regions, entries = guard_cases.write_case(tmp_path, "clean_p")
    guard_cases.write_regions(regions, entries * 2)
    assert "listed twice" in refused(gds, regions, capsys)


def test_wrong_argument_count_refused(capsys):
    assert guard_rings.main([]) == 2
    assert capsys.readouterr().out.splitlines()[-1].startswith("guard rings: error:")


# Reach of a GDS coordinate
@pytest.mark.parametrize("value, units", [
    (2147483.647, 2147483647), (-2147483.647, -2147483647), (2147483.648, None),
    (-2147483.648, None),
])
def test_whole_units_reach(value, units):
    print(f"whole_units: {value} um")
    if units is None:
        with pytest.raises(CheckError, match="beyond the reach of a GDS coordinate"):
            guard_rings.whole_units(value, tech.DBU_UM, "box")
    else:
        assert guard_rings.whole_units(value, tech.DBU_UM, "box") == units


@pytest.mark.parametrize("case", ["box_at_low_reach", "box_at_high_reach"])
def test_box_at_reach_judged(tmp_path, case):
    # KLayout's boolean operations fail or never return on a box that ends at the largest
    # coordinate, so the check clips each box to its cell first
    result = run(tmp_path, case)
    assert result.passed, [entry.line() for entry in result.misses]
    assert exit_status(tmp_path, case) == 0


@pytest.mark.parametrize("edge, beyond", [(2 ** 30 - 1, False), (2 ** 30, True),
                                          (-(2 ** 30 - 1), False), (-(2 ** 30), True)])
def test_cell_past_boolean_reach(tmp_path, capsys, edge, beyond):
    # Add a met1 strip that takes the clean cell out to the edge given, in database units
    gds, regions, _ = guard_cases.write_case(tmp_path, "clean_p")
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell("clean_p")
    low, high = sorted((edge, edge - 1000 if edge > 0 else edge + 1000))
    top.shapes(layout.layer(*tech.LAYERS["met1"])).insert(kdb.Box(low, 20000, high, 20200))
    layout.write(str(gds))
    print(f"clean_p: met1 out to {edge} nm")
    if beyond:
        assert "beyond what the check's boolean operations take" in refused(gds, regions, capsys)
    else:
        assert guard_rings.check(gds, regions).passed


def test_no_ring_at_reach(tmp_path):
    # The box's left edge is at the lowest coordinate, so the search window left of it
    # reaches past the coordinate range
    result = run(tmp_path, "no_ring_at_reach")
    assert result.regions[0].ring == "no ring"
    assert item(result, "ring").text.startswith("no ring, tap on 0 of 4 sides")
    assert exit_status(tmp_path, "no_ring_at_reach") == 1
