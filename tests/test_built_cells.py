"""Guard-ring check over a build folder."""

import os

import klayout.db as kdb

from curmulti import build as builder
from curmulti import tech
from curmulti.checks import built_cells
from curmulti.primitives import guard_ring, mirror_array, nfet


def build(tmp_path):
    folder = str(tmp_path)
    names = [mirror_array.write("nfet_01v8", 0.42, 0.15, 1, "ABBA", outdir=folder),
             guard_ring.write_around("n", 5, 4, 2, outdir=folder),
             nfet.write(4, 0.5, 2, 1, outdir=folder)]
    print(f"built {', '.join(names)}")
    return names


def test_clean_build_passes(tmp_path):
    build(tmp_path)
    assert built_cells.run(str(tmp_path)) == 0


def test_ring_without_list_fails(tmp_path, capsys):
    names = build(tmp_path)
    os.remove(tmp_path / "regions" / f"{names[1]}.toml")
    assert built_cells.run(str(tmp_path)) == 1
    assert f"{names[1]}: a ring but no region list" in capsys.readouterr().out


def test_open_ring_without_list_fails(tmp_path, capsys):
    # Cut a 0.4 um gap in the bottom of the ring cell's ring and drop its region list
    names = build(tmp_path)
    os.remove(tmp_path / "regions" / f"{names[1]}.toml")
    path = tmp_path / "gds" / f"{names[1]}.gds"
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    layer = layout.layer(*tech.LAYERS["tap"])
    taps = kdb.Region(top.shapes(layer)).merged()
    box = taps.bbox()
    middle = box.center().x
    cut = taps - kdb.Region(kdb.Box(middle - 200, box.bottom, middle + 200, box.bottom + 1000))
    assert all(polygon.holes() == 0 for polygon in cut.each())
    top.shapes(layer).clear()
    top.shapes(layer).insert(cut)
    layout.write(str(path))

    assert built_cells.run(str(tmp_path)) == 1
    assert f"{names[1]}: a ring but no region list" in capsys.readouterr().out


def test_list_without_layout_fails(tmp_path, capsys):
    names = build(tmp_path)
    os.remove(tmp_path / "gds" / f"{names[0]}.gds")
    assert built_cells.run(str(tmp_path)) == 1
    assert f"{names[0]}: region list but no GDS" in capsys.readouterr().out


def test_empty_build_fails(tmp_path):
    assert built_cells.run(str(tmp_path)) == 1
    assert built_cells.main([str(tmp_path)]) == 1


def test_garbled_layout_without_list_fails(tmp_path, capsys):
    build(tmp_path)
    (tmp_path / "gds" / "garbled.gds").write_bytes(b"not a GDS file")
    assert built_cells.run(str(tmp_path)) == 1
    assert "garbled: error:" in capsys.readouterr().out


def test_spacing_just_past_drawn_fails(tmp_path, capsys):
    # The array's ring stands exactly 0.63 um from its diffusion; ask for 1 nm more
    names = build(tmp_path)
    path = tmp_path / "regions" / f"{names[0]}.toml"
    text = path.read_text()
    assert "spacing = 0.63\n" in text
    path.write_text(text.replace("spacing = 0.63\n", "spacing = 0.631\n"))
    assert built_cells.run(str(tmp_path)) == 1
    misses = [line for line in capsys.readouterr().out.splitlines() if line.endswith(": miss")]
    assert misses == [f"{names[0]}/array: clearance 0.63 um to 6 diff islands in the ring "
                      f"(designed 0.631): miss"]


def test_untied_dummy_of_a_drawn_array_caught(tmp_path, capsys):
    # Cut the met1 strips that tie the left dummy of a drawn ABBA mirror to its tap
    names = build(tmp_path)
    path = tmp_path / "gds" / f"{names[0]}.gds"
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    diffs = sorted(kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"])))
                   .merged().each(), key=lambda polygon: polygon.bbox().left)
    dummy = diffs[0].bbox()
    metal = top.shapes(layout.layer(*tech.LAYERS["met1"]))
    strips = [shape for shape in metal.each()
              if dummy.left <= shape.box.left and shape.box.right <= dummy.right]
    assert strips
    for shape in strips:
        metal.erase(shape)
    layout.write(str(path))
    print(f"{names[0]}: cut {len(strips)} met1 strips of the left dummy")

    assert built_cells.run(str(tmp_path)) == 1
    assert "left end at x" in capsys.readouterr().out


def test_build_starts_from_empty_folders(tmp_path, capsys):
    # Leave a stale cell from a generator that no longer writes it
    for folder, suffix in (("gds", "gds"), ("netlist", "spice"), ("regions", "toml")):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / f"stale.{suffix}").write_text("stale\n")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "report.json").write_text("{}\n")
    assert builder.main(["build", str(tmp_path)]) == 0
    capsys.readouterr()
    for folder in ("gds", "netlist", "regions"):
        assert not list((tmp_path / folder).glob("stale.*")), f"stale file left in {folder}"
    assert (tmp_path / "signoff" / "report.json").is_file()
    assert built_cells.run(str(tmp_path)) == 0


def test_cell_past_boolean_reach_fails(tmp_path, capsys):
    # A cell out to 2^30 nm can't be searched for a ring, so it fails as unreadable
    build(tmp_path)
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell("far")
    top.shapes(layout.layer(*tech.LAYERS["met1"])).insert(kdb.Box(2 ** 30 - 1000, 0, 2 ** 30, 200))
    layout.write(str(tmp_path / "gds" / "far.gds"))
    assert built_cells.run(str(tmp_path)) == 1
    assert "far: error:" in capsys.readouterr().out
