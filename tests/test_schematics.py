"""Schematics against the sizes file."""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib
from collections import defaultdict

import pytest

from curmulti.blocks import mirror_bank, netlist, sheets, top

CELLS = ("cap_array", "gm_cell", "mirror_bank", "bias")
GROUPS = (("A", None, 7), ("B", "B0", 8), ("C", "B1", 16), ("D", "B2", 32))
KIT = "sky130_fd_pr__"

with open(mirror_bank.SIZES, "rb") as handle:
    SIZES = tomllib.load(handle)["device"]


def instances(text):
    """Each instance line as name, base name, model, nets and parameters."""
    found = []
    for line in text.replace("\n+", " ").splitlines():
        if not line.startswith(("X", "x")):
            continue

        # Keep a quoted expression, such as ad='int((nf+1)/2) * W/nf * 0.29', in one word
        if line.count("'") % 2:
            raise ValueError(f"unbalanced quote: {line}")
        tokens = re.findall(r"[^\s=']+='[^']*'|\S+", line)
        words = [word for word in tokens if "=" not in word]
        values = dict(word.split("=", 1) for word in tokens if "=" in word)
        base = re.sub(r"(_[A-Z])?_\d+$", "", re.sub(r"\[\d+\]$", "", words[0][1:]))
        found.append(dict(name=words[0], base=base, model=words[-1], nets=words[1:-1], values=values))
    return found


def mismatches(text, cell):
    """Differences between one cell's netlist text and its sizes entries."""
    groups = defaultdict(list)
    for row in instances(text):
        groups[row["base"]].append(row)
    wanted = {name: entry for name, entry in SIZES.items() if entry["cell"] == cell}
    found = [f"{name}: in the sizes file but not in the netlist" for name in wanted if name not in groups]
    for base, rows in groups.items():
        entry = wanted.get(base)
        if entry is None:
            found.append(f"{base}: no sizes entry")
            continue

        # Kind, W, L and fingers on every line
        for row in rows:
            values = row["values"]
            checks = [("kind", row["model"].removeprefix(KIT), entry["kind"]),
                      ("W", float(values.get("W", "nan")), entry["w"]),
                      ("L", float(values.get("L", "nan")), entry["l"])]
            if entry["kind"].endswith("fet_01v8"):
                checks.append(("nf", int(values.get("nf", 0)), entry["fingers"]))
            for label, got, want in checks:
                if got != want and not (isinstance(got, float) and math.isclose(got, want)):
                    found.append(f"{row['name']}: {label} {got}, sizes {want}")

        # Count segment lines for resistors, m for the rest
        if entry["kind"] == "res_high_po":
            count, want = len(rows), entry["segments"] * entry["multiplier"]
            found += [f"{row['name']}: a segment with m or mult" for row in rows
                      if {row["values"].get(key, "1") for key in ("m", "mult")} != {"1"}]
        else:
            count, want = sum(int(row["values"].get("m", 1)) for row in rows), entry["multiplier"]
        if count != want:
            found.append(f"{base}: count {count}, sizes {want}")
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    # Let a missing xschem raise here, so that every test errors rather than skips
    folder = tmp_path_factory.mktemp("schematics")
    names = netlist.blocks(str(folder))
    print(f"netlisted {', '.join(names)}")
    return {name: (folder / "netlist" / f"{name}.spice").read_text() for name in names}


@pytest.mark.parametrize("cell", CELLS)
def test_devices_match_sizes(built, cell):
    found = mismatches(built[cell], cell)
    print(f"{cell}: {len(instances(built[cell]))} lines, {len(found)} mismatches")
    assert found == []


@pytest.mark.parametrize("cell, pattern, replacement, expected", [
    ("mirror_bank", r"^(XMPX_C_3 .* W=)4\.0 ", r"\g<1>4.5 ", "XMPX_C_3: W 4.5, sizes 4.0"),
    ("mirror_bank", r"^XMNXC_D_17 .*\n", "", "MNXC: count 62, sizes 63"),
    ("gm_cell", r"^XRDEG\[2\] .*\n", "", "RDEG: count 4, sizes 5"),
    ("bias", r"^(XMST .* W=)1 ", r"\g<1>2 ", "XMST: W 2.0, sizes 1.0"),
], ids=["changed W", "deleted unit", "deleted segment", "changed W in bias"])
def test_comparison_sees_a_fault(built, cell, pattern, replacement, expected):
    text, changes = re.subn(pattern, replacement, built[cell], flags=re.M)
    assert changes == 1
    assert mismatches(text, cell) == [expected]


@pytest.fixture(scope="module")
def devices(built):
    # Key the mirror bank MOS lines by name, as (drain, gate, source)
    rows = [row for row in instances(built["mirror_bank"]) if row["model"].endswith("fet_01v8")]
    assert {row["values"].get("m") for row in rows} == {"1"}, "the bank draws unit devices, m=1"
    return {row["name"][1:]: tuple(row["nets"][:3]) for row in rows}


def code_of(devices, net):
    """The code bits that switch a net, directly or through the bit's inverter."""
    bits = set()
    for drain, gate, source in devices.values():
        if net in (drain, source) and gate != net:
            inverters = {g for d, g, s in devices.values() if d == gate and re.fullmatch(r"B\d", g)}
            bits |= {gate} if re.fullmatch(r"B\d", gate) else inverters
    return bits


@pytest.mark.parametrize("letter, bit, count", GROUPS, ids=[group[0] for group in GROUPS])
@pytest.mark.parametrize("side, line, rail, cascode_bias", [("P", "PL", "VDD", "VCP"), ("N", "NL", "VSS", "VCN")],
                         ids=["PMOS", "NMOS"])
def test_group_units(devices, letter, bit, count, side, line, rail, cascode_bias):
    # Gather the units, all on one drain net
    units = [nets for name, nets in devices.items() if re.fullmatch(rf"M{side}X_{letter}_\d+", name)]
    assert len(units) == count
    assert {(gate, source) for _, gate, source in units} == {(line, rail)}
    drains = {drain for drain, _, _ in units}
    assert len(drains) == 1

    # Find one cascode a unit, from the shared drain net to X
    cascodes = {name: nets for name, nets in devices.items() if nets[2] in drains}
    assert len(cascodes) == count
    assert all(re.fullmatch(rf"M{side}XC_{letter}_\d+", name) for name in cascodes)
    assert {drain for drain, _, _ in cascodes.values()} == {"X"}

    # Trace the cascode gate to its code bit
    gates = {gate for _, gate, _ in cascodes.values()}
    assert len(gates) == 1
    if bit is None:
        assert gates == {cascode_bias}
    else:
        print(f"{letter}{side}: cascode gate {next(iter(gates))} switched by {code_of(devices, *gates)}")
        assert code_of(devices, *gates) == {bit}


@pytest.mark.parametrize("line, rail", [("PL", "VDD"), ("NL", "VSS")], ids=["PMOS", "NMOS"])
def test_one_n_copy_unit(built, devices, line, rail):
    assert "NCOPY" in re.search(r"^\.subckt mirror_bank (.*)$", built["mirror_bank"], re.M).group(1).split()
    units = {drain for drain, gate, source in devices.values() if (gate, source) == (line, rail)}
    reach = [nets for nets in devices.values() if nets[2] in units and nets[0] == "NCOPY"]
    feeding = [nets for nets in devices.values() if nets[0] in {source for _, _, source in reach}
               and (nets[1], nets[2]) == (line, rail)]
    assert len(reach) == 1 and len(feeding) == 1


def test_top_own_cells_without_m(built):
    rows = [row for row in instances(built["curmulti"]) if row["model"] in CELLS]
    assert sorted(row["model"] for row in rows) == sorted(CELLS)
    assert [row["name"] for row in rows if "m" in row["values"]] == []


# Diffusion areas on every MOS line

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
DIFFUSION = ("ad", "as", "pd", "ps")


def without_diffusion(text):
    """Names of the MOS lines that lack ad, as, pd or ps, and the count of MOS lines."""
    rows = [row for row in instances(text) if MOS.fullmatch(row["model"])]
    return [row["name"] for row in rows if any(not row["values"].get(key) for key in DIFFUSION)], len(rows)


@pytest.mark.parametrize("cell", netlist.BLOCKS)
def test_mos_lines_carry_diffusion(built, cell):
    missing, count = without_diffusion(built[cell])
    print(f"{cell}: {count} MOS lines, {len(missing)} without ad, as, pd and ps")
    assert missing == []
    assert count > 0 or cell == "cap_array"


def test_signed_off_top_carries_diffusion():
    # Read the file that the sign-off simulates; make build writes it
    path = os.path.join(netlist.ROOT, "build", "netlist", "curmulti.spice")
    assert os.path.isfile(path), f"{path} is missing; run make build"
    with open(path) as handle:
        missing, count = without_diffusion(handle.read())
    print(f"build/netlist/curmulti.spice: {count} MOS lines, {len(missing)} without ad, as, pd and ps")
    assert missing == [] and count > 0


@pytest.mark.parametrize("key", DIFFUSION)
def test_diffusion_check_sees_a_dropped_area(built, key):
    text, changes = re.subn(rf" {key}='[^']*'", "", built["gm_cell"], count=1)
    assert changes == 1
    assert without_diffusion(text)[0] == ["XMCA"]


# Netlister refusals

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def test_netlister_refuses_a_missing_symbol(tmp_path):
    schematic = tmp_path / "lost.sch"
    schematic.write_text(HEADER + "C {nosuch.sym} 0 0 0 0 {name=x1}\n")
    with pytest.raises(netlist.NetlistError, match="IS MISSING"):
        netlist.xschem(str(schematic), str(tmp_path / "out"), True)
    assert not (tmp_path / "out" / "lost.spice").exists()


def test_netlister_refuses_an_empty_subcircuit(tmp_path):
    # Give a copy of a block symbol no schematic, as a symbol that xschem finds but cannot expand
    symbol = tmp_path / "lib" / "lonely.sym"
    symbol.parent.mkdir()
    symbol.write_text((pathlib.Path(netlist.XSCHEM) / "bias.sym").read_text())
    schematic = tmp_path / "empty.sch"
    schematic.write_text(HEADER + f"C {{{symbol}}} 0 0 0 0 {{name=x1}}\n")
    with pytest.raises(netlist.NetlistError, match="subcircuit lonely is empty"):
        netlist.xschem(str(schematic), str(tmp_path / "out"), True)
    assert not (tmp_path / "out" / "empty.spice").exists()


def test_netlister_clears_a_stale_netlist(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "none.spice").write_text(".subckt none A\nR1 A 0 1k\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="wrote no netlist"):
        netlist.xschem(str(tmp_path / "none.sch"), str(out), True)
    assert not (out / "none.spice").exists()


def test_netlister_passes_a_clean_copy(tmp_path):
    schematic = tmp_path / "cap_array.sch"
    schematic.write_text((pathlib.Path(netlist.XSCHEM) / "cap_array.sch").read_text())
    path = netlist.xschem(str(schematic), str(tmp_path / "out"), True)
    assert netlist.problems(pathlib.Path(path).read_text()) == []


@pytest.mark.parametrize("text, expected", [
    (".subckt a X\nR1 X 0 1k\n.ends\n", []),
    (".subckt a X\n.ends\n", ["subcircuit a is empty, as xschem writes a symbol without a schematic"]),
    (".subckt a X\nR1 X 0 1k\n", ["subcircuit a is not closed"]),
    (".subckt a X\nR1 X 0 1k\n.subckt b Y\nR2 Y 0 1k\n.ends\n", ["subcircuit a is not closed"]),
    ("R1 X 0 1k\n.ends\n", [".ends without a subcircuit"]),
    (".subckt a X\n*  x1 -  nosuch  IS MISSING !!!!\n.ends\n",
     ["x1 - nosuch IS MISSING !!!!", "subcircuit a is empty, as xschem writes a symbol without a schematic"]),
], ids=["clean", "empty", "unclosed", "nested", "stray ends", "missing symbol"])
def test_netlist_problems(text, expected):
    assert netlist.problems(text) == expected


# Generated schematics

@pytest.mark.parametrize("module", [mirror_bank, top], ids=["mirror_bank", "curmulti"])
def test_generated_schematic_current(tmp_path, module):
    # Rebuild the schematic, and read the script's name on its first line
    fresh = tmp_path / os.path.basename(module.OUTPUT)
    subprocess.run([sys.executable, "-m", module.__name__, "--output", str(fresh)], cwd=netlist.ROOT, check=True)
    with open(module.OUTPUT) as handle:
        committed = handle.read()
    assert committed == fresh.read_text(), f"{module.OUTPUT} is stale; rerun python3 -m {module.__name__}"
    assert committed.startswith(f"# Generated by python3 -m {module.__name__} ")


def test_typed_files_current(tmp_path):
    # Rebuild the symbols, three blocks and the benches, and read the script's name on each first line
    subprocess.run([sys.executable, "-m", "curmulti.blocks.sheets", "--folder", str(tmp_path)],
                   cwd=netlist.ROOT, check=True)
    fresh = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*") if path.is_file())
    assert len(fresh) == 16
    for name in fresh:
        committed = (pathlib.Path(netlist.XSCHEM) / name).read_text()
        assert committed == (tmp_path / name).read_text(), f"xschem/{name} is stale; rerun {sheets.COMMAND}"
        assert committed.startswith(f"# Generated by {sheets.COMMAND} ")


def test_every_schematic_and_symbol_names_its_script():
    # Catch a schematic or symbol that names no script
    paths = sorted(pathlib.Path(netlist.XSCHEM).rglob("*.s[cy][hm]"))
    unnamed = [str(path) for path in paths if not path.read_text().startswith("# Generated by python3 -m ")]
    print(f"{len(paths)} schematics and symbols")
    assert unnamed == [] and len(paths) == 18


@pytest.mark.parametrize("change, message", [
    (lambda sizes: sizes["device"].pop("MQC"), "MQC: no sizes entry"),
    (lambda sizes: sizes["device"]["MQC"].update(cell="bias"), "MQC: the sizes file puts it in bias"),
    (lambda sizes: sizes["device"].update(MQE=dict(sizes["device"]["MQC"])), "gm_cell: sizes entries not drawn: MQE"),
    (lambda sizes: sizes["device"]["RDEG"].update(multiplier=2), "RDEG: a resistor takes two ends and a body"),
    (lambda sizes: sizes["device"]["MQC"].update(kind="res_high_po"), "MQC: a resistor takes two ends"),
], ids=["missing", "other cell", "not drawn", "resistor multiplier", "wrong kind"])
def test_typed_block_refuses_a_sizes_entry(change, message):
    with open(mirror_bank.SIZES, "rb") as handle:
        sizes = tomllib.load(handle)
    change(sizes)
    with pytest.raises(ValueError, match=message):
        sheets.block("gm_cell", sizes)


@pytest.mark.parametrize("count, ends", [
    (1, ("A", "B")), (2, ("A,T", "T,B")), (5, ("A,T[1:4]", "T[1:4],B")),
], ids=["one", "two", "five"])
def test_chain_labels(count, ends):
    assert sheets.chain(count, "A", "B", "T") == ends


def test_typed_chains_netlist_in_series(built):
    # Follow RDEG from SA to SB and MTR from VDDS to SU, one device a link
    for name, start, end, count in (("RDEG", "SA", "SB", 5), ("MTR", "VDDS", "SU", 32)):
        cell = "gm_cell" if name == "RDEG" else "bias"
        rows = [row for row in instances(built[cell]) if row["base"] == name]
        assert len(rows) == count
        links = {}
        for row in rows:
            ends = (row["nets"][0], row["nets"][1]) if name == "RDEG" else (row["nets"][2], row["nets"][0])
            for a, b in (ends, ends[::-1]):
                links.setdefault(a, []).append(b)
        net, seen = start, {start}
        for _ in range(count):
            step = [nxt for nxt in links[net] if nxt not in seen]
            assert len(step) == 1, f"{name}: {net} branches or ends"
            net = step[0]
            seen.add(net)
        assert net == end


def test_top_refuses_a_join_to_a_missing_pin(monkeypatch):
    # Drop the bias block's start-up supply pin from the pin table
    table = dict(sheets.SYMBOLS, bias=tuple(pin for pin in sheets.SYMBOLS["bias"] if pin[0] != "VDDS"))
    monkeypatch.setattr(sheets, "SYMBOLS", table)
    with pytest.raises(ValueError, match="bias has no pin VDDS"):
        top.sheet()


def test_top_labels_sit_on_the_symbol_pins():
    # Read each pin record of the committed symbols and find a label of the top at its place
    labels = set(re.findall(r"^C \{devices/lab_pin.sym\} (-?\d+) (-?\d+) ", pathlib.Path(top.OUTPUT).read_text(), re.M))
    for _, cell, (x, y), _ in sheets.TOP_BLOCKS:
        records = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)",
                             (pathlib.Path(netlist.XSCHEM) / f"{cell}.sym").read_text(), re.M)
        assert len(records) == len(sheets.SYMBOLS[cell])
        for left, top_edge, right, bottom, name in records:
            centre = (x + (float(left) + float(right)) / 2, y + (float(top_edge) + float(bottom)) / 2)
            assert (str(int(centre[0])), str(int(centre[1]))) in labels, f"{cell} pin {name}"


def test_fault_patch_current(tmp_path):
    # Rebuild the msb_half_width patch from the committed mirror bank, so that it still applies
    committed = pathlib.Path(netlist.ROOT) / "tests" / "faults" / "msb_half_width.patch"
    fresh = tmp_path / "msb_half_width.patch"
    subprocess.run([sys.executable, "tests/faults/msb_half_width.py", "--output", str(fresh)],
                   cwd=netlist.ROOT, check=True)
    assert committed.read_text() == fresh.read_text(), "the fault patch is stale; rerun its script"
    assert committed.read_text().startswith("Deliberate test bug:")


def test_short_patches_current(tmp_path):
    # Rebuild the degeneration_short patches from the committed gm_cell
    subprocess.run([sys.executable, "tests/faults/degeneration_short.py", "--folder", str(tmp_path)],
                   cwd=netlist.ROOT, check=True)
    fresh = sorted(path.name for path in tmp_path.glob("*.patch"))
    print(f"patches: {', '.join(fresh)}")
    assert fresh == ["degeneration_short.patch", "degeneration_short_xdrive.patch"]
    for name in fresh:
        committed = (pathlib.Path(netlist.ROOT) / "tests" / "faults" / name).read_text()
        assert committed == (tmp_path / name).read_text(), f"{name} is stale; rerun its script"
        assert committed.startswith("Deliberate test bug:")


def test_short_patch_joins_the_follower_sources(tmp_path):
    # Apply the patch to a copy of the gm_cell and netlist it: no net SB may remain
    shutil.copytree(netlist.XSCHEM, tmp_path / "xschem")
    patch = pathlib.Path(netlist.ROOT) / "tests" / "faults" / "degeneration_short_xdrive.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    path = netlist.xschem(str(tmp_path / "xschem" / "gm_cell.sch"), str(tmp_path / "netlist"), True)
    devices = {line.split()[0]: line.split()[1:4] for line in pathlib.Path(path).read_text().splitlines()
               if line.startswith("X")}
    print(f"MIA source {devices['XMIA'][2]}, MIB source {devices['XMIB'][2]}")
    assert devices["XMIA"][2] == devices["XMIB"][2] == "SA"
    ends = {net for name, nets in devices.items() if name.startswith("XRDEG") for net in nets[:2]}
    assert "SB" not in ends and "SA" in ends


def test_startup_device_feeds_n1_from_its_own_pin(built):
    # Find MST between the start-up supply pin and the NMOS reference line, its gate on SU
    rows = [row for row in instances(built["bias"]) if row["base"] == "MST"]
    assert len(rows) == 1
    drain, gate, source, body = rows[0]["nets"][:4]
    print(f"MST drain {drain}, gate {gate}, source {source}, body {body}")
    assert (drain, gate, source, body) == ("VDDS", "SU", "N1", "VSS")


def test_startup_patches_current(tmp_path):
    # Rebuild the start-up patches from the committed bias cell
    subprocess.run([sys.executable, "tests/faults/startup.py", "--folder", str(tmp_path)],
                   cwd=netlist.ROOT, check=True)
    fresh = sorted(path.name for path in tmp_path.glob("*.patch"))
    assert fresh == ["startup_disabled.patch", "startup_stuck_on.patch"]
    for name in fresh:
        committed = (pathlib.Path(netlist.ROOT) / "tests" / "faults" / name).read_text()
        assert committed == (tmp_path / name).read_text(), f"{name} is stale; rerun its script"
        assert committed.startswith("Deliberate test bug:")


@pytest.mark.parametrize("fault, gate", [("startup_disabled", "VSS"), ("startup_stuck_on", "VDDS")])
def test_startup_patch_moves_the_gate(tmp_path, fault, gate):
    # Apply the patch to a copy of the bias cell and netlist it: only MST's gate moves
    shutil.copytree(netlist.XSCHEM, tmp_path / "xschem")
    patch = pathlib.Path(netlist.ROOT) / "tests" / "faults" / f"{fault}.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    path = netlist.xschem(str(tmp_path / "xschem" / "bias.sch"), str(tmp_path / "netlist"), True)
    devices = {line.split()[0]: line.split()[1:5] for line in pathlib.Path(path).read_text().splitlines()
               if line.startswith("X")}
    print(f"{fault}: MST {devices['XMST']}")
    assert devices["XMST"] == ["VDDS", gate, "N1", "VSS"]
    assert devices["XMSS"][0] == "SU"


def test_bench_instance_refuses_a_pin_without_a_net(monkeypatch):
    # Drop the gm bench's net of the bias cell's VDDS pin
    nets = dict(sheets.GM_CELLS[0][3])
    nets.pop("VDDS")
    monkeypatch.setitem(sheets.BENCHES, "gm", (sheets.BENCHES["gm"][0], (sheets.GM_CELLS[0][:3] + (nets,),),
                                               *sheets.BENCHES["gm"][2:]))
    with pytest.raises(ValueError, match=r"xbias: bias pins without a net: \['VDDS'\]"):
        sheets.bench("gm")


def test_bench_source_refuses_a_wrong_net_count(monkeypatch):
    # Give the VREF copy of the gm bench three nets for its four pins
    sources = tuple(source[:-1] if source[0] == "EHOLD" else source for source in sheets.GM_SOURCES)
    monkeypatch.setitem(sheets.BENCHES, "gm", (*sheets.BENCHES["gm"][:2], sources, sheets.BENCHES["gm"][3]))
    with pytest.raises(ValueError, match="EHOLD has 3 nets, its symbol 4 pins"):
        sheets.bench("gm")


# Design and benches

def test_design_imports_no_bench_reader():
    print("imports of curmulti/blocks, curmulti/primitives and curmulti/sizing")
    package = pathlib.Path(mirror_bank.ROOT) / "curmulti"
    found = []
    for folder in ("blocks", "primitives", "sizing"):
        for path in sorted((package / folder).glob("*.py")):
            for match in re.finditer(r"^\s*(?:from|import)\s+(curmulti\.(?:measure|checks)\S*)", path.read_text(), re.M):
                found.append(f"{path.relative_to(package.parent)}: {match.group(1)}")
    assert not found, found


def test_guard_reads_the_bench_instance():
    print(f"guard nodes {sheets.TOP_NODES} against the typed benches' instance")
    assert sheets.TOP_NODES == (f"{sheets.DUT}.n", f"{sheets.DUT}.vref")
    assert f"name={sheets.DUT}" in sheets.bench("dc")
