"""Schematics against the sizes file."""

import math
import re
import subprocess
import sys
import tomllib
from collections import defaultdict

import pytest

from curmulti.blocks import mirror_bank, netlist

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
        words = [word for word in line.split() if "=" not in word]
        values = dict(word.split("=", 1) for word in line.split() if "=" in word)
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


def test_mirror_bank_schematic_current(tmp_path):
    fresh = tmp_path / "mirror_bank.sch"
    subprocess.run([sys.executable, "-m", "curmulti.blocks.mirror_bank", "--output", str(fresh)],
                   cwd=netlist.ROOT, check=True)
    with open(mirror_bank.OUTPUT) as handle:
        assert handle.read() == fresh.read_text(), "xschem/mirror_bank.sch is stale; rerun the script"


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
