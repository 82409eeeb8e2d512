"""ngspice runner."""

import os

import pytest

from curmulti import spice
from curmulti.blocks import netlist

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))


def deck(*lines):
    return "\n".join(["* runner case", "v1 a 0 1", "r1 a 0 1k", *lines, ".end"]) + "\n"


def control(*lines):
    return deck(".control", *lines, ".endc")


# Step count

@pytest.mark.parametrize("line, points", [
    ("op", 1),
    (".op", 1),
    ("dc v1 0 1.8 0.1", 19),
    ("dc v1 0 1 0.5 v2 0 2 1", 9),
    ("ac dec 20 1k 100k", 41),
    ("ac oct 2 1k 8k", 7),
    ("ac lin 5 1meg 2meg", 5),
    ("noise v(a) v1 dec 10 1k 10k", 11),
    ("tran 50n 60u", 1201),
    ("tran 1u 100u 0 10n", 10001),
    ("tran 1u 100u 40u uic", 61),
])
def test_analysis_points(tmp_path, line, points):
    print(f"{line}: {points} points")
    assert spice.steps(control(line), str(tmp_path)) == points


def test_loops_multiply(tmp_path):
    text = control("op", "foreach code 0 1 3 7", "op", "ac dec 20 1k 100k", "end",
                   "repeat 3", "if $code > 2", "op", "else", "dc v1 0 1 0.1", "end", "end")
    assert spice.steps(text, str(tmp_path)) == 1 + 4 * (1 + 41) + 3 * (1 + 11)


def test_title_and_comments_are_not_counted(tmp_path):
    text = "op\n" + control("* op", "op").split("\n", 1)[1]
    assert spice.steps(text, str(tmp_path)) == 1


def test_project_include_is_counted(tmp_path):
    # An include outside the project, such as the kit's models, is not read
    inner = os.path.join(ROOT, "tests", "cases", "admittance_rc.spice")
    outer = tmp_path / "outside.spice"
    outer.write_text("op\nop\n")
    text = control("foreach code 0 1", f".include {inner}", "end", f".include {outer}")
    assert spice.steps(text, str(tmp_path)) == 2 * 41


@pytest.mark.parametrize("line, message", [
    ("dc v1 0 {vdd} 0.1", "parameter"),
    ("tran 50n $stop", "parameter"),
    ("dc v1 0 1", "cannot count"),
    ("dc v1 0 1 0", "zero step"),
    ("ac dec 20 100k 1k", "frequency range"),
    ("ac log 20 1k 100k", "cannot count"),
    ("tran 5.0.1n 60u", "not a number"),
    ("tran 50n 0", "bad step"),
    ("pz a 0 a 0 vol pz", "not counted"),
    ("while 1", "unbounded"),
    ("end", "closes no loop"),
    ("foreach code 0 1", "no end"),
])
def test_uncountable_deck_refused(tmp_path, line, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.steps(control(line), str(tmp_path))


def test_bench_decks_counted(tmp_path):
    print("netlisting the dc and ac benches")
    netlist.benches(str(tmp_path))
    counts = {}
    for bench in ("dc", "ac"):
        text = (tmp_path / "bench" / f"{bench}.spice").read_text().replace("$ROOT", ROOT)
        counts[bench] = spice.steps(text, str(tmp_path))
    print(counts)

    # One op, then the codes: four ops, and eight ops with a 41-point sweep
    assert counts == {"dc": 1 + 4, "ac": 1 + 8 * (1 + 41)}


# Running

def test_limit(tmp_path):
    text = control("dc v1 0 1 0.1", "print v(a)")
    stdout, errors, _ = spice.run("at_limit", text, str(tmp_path), limit=11)
    assert not errors and "v(a)" in stdout.lower()
    with pytest.raises(spice.SpiceError, match="12 analysis points, over 11"):
        spice.run("past_limit", control("dc v1 0 1 0.1", "op"), str(tmp_path), limit=11)
    assert not (tmp_path / "past_limit.spice").exists(), "a refused deck was written"


def test_one_thread(tmp_path):
    stdout, errors, output = spice.run("threads", control("op", "echo threads $num_threads"), str(tmp_path))
    print(stdout.strip())
    assert not errors, output
    assert "threads 1" in stdout


def test_error_lines_reported(tmp_path):
    text = deck("x1 a 0 nosuchsubcircuit", ".control", "op", ".endc")
    _, errors, _ = spice.run("broken", text, str(tmp_path))
    print(errors)
    assert any("nosuchsubcircuit" in line.lower() for line in errors)


def test_error_lines_reported_on_a_clean_exit(tmp_path):
    # ngspice exits 0 after a vector that does not exist, so only the printed line tells
    _, errors, output = spice.run("unknown_vector", control("op", "let q = v(nonode)", "print q"), str(tmp_path))
    print(errors)
    assert any("v(nonode)" in line for line in errors), output


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        spice.run("nothing", control("op"), str(tmp_path))


STEPPED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""
UNRESOLVED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
"""


def test_convergence_aid_that_gives_way_is_no_error():
    assert spice.error_lines(STEPPED * 2) == []


def test_convergence_aids_that_all_fail_are_errors():
    found = spice.error_lines(UNRESOLVED)
    print(found)
    assert found == ["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed",
                     "Warning: source stepping failed"]


@pytest.mark.parametrize("first, second", [(UNRESOLVED, STEPPED), (STEPPED, UNRESOLVED)],
                         ids=["failed point first", "failed point last"])
def test_a_failed_point_is_not_cleared_by_another_point(first, second):
    # The next op's own completion must not clear the failure of the one before it
    assert len(spice.error_lines(first + second)) == 3


def test_other_errors_stay_beside_a_completed_aid():
    assert spice.error_lines(STEPPED + "Error: no such vector v(x)\n") == ["Error: no such vector v(x)"]
