"""Core benches outside sign-off."""

import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from curmulti import spice
from curmulti.blocks import netlist
from curmulti.measure import ac, dc, predictions
from curmulti.sizing import corners

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """The benches as xschem writes them, with the typical corner's models in front."""
    outdir = tmp_path_factory.mktemp("benches")
    netlist.benches(str(outdir))
    typical = corners.spec()[0]
    assert typical.name == "tt_27"
    header = corners.model_lines(typical) + [f".param vdd={typical.vdd}", f".temp {typical.temp}"]
    found = {}
    for bench in ("dc", "ac"):
        lines = open(outdir / "bench" / f"{bench}.spice").read().replace("$ROOT", ROOT).splitlines()
        found[bench] = lines[:1] + header + lines[1:]
    return found


def run(decks, bench, folder, extra=()):
    """Run a bench with extra lines at X in its own folder; return the post's figures."""
    print(f"running the {bench} bench in {folder}")
    folder.mkdir()
    deck = decks[bench]
    _, errors, output = spice.run("bench", "\n".join(deck[:1] + list(extra) + deck[1:]) + "\n", str(folder))
    (folder / "run.log").write_text(output)
    assert not errors, errors
    figures = {"ac": ac, "dc": dc}[bench].figures(str(folder))
    assert all(isinstance(value, float) for value in figures.values()), figures
    return figures


# Runs of this file: bench, folder and the lines added at X
RUNS = {"dc bare": ("dc", ()), "dc with 1 MOhm": ("dc", ("radded x 0 1meg",)), "ac bare": ("ac", ()),
        "ac with 1 pF": ("ac", ("cadded x 0 1p",))}


@pytest.fixture(scope="module")
def runs(decks, tmp_path_factory):
    """Every run of this file at tt_27, two at a time, with signoff's own ac run beside them."""
    base = tmp_path_factory.mktemp("core")
    print(f"running {', '.join(RUNS)} and signoff sim of the ac bench, two at a time")
    with ThreadPoolExecutor(max_workers=2) as pool:
        signed = pool.submit(lambda: predictions.post_figures(predictions.simulate("ac", 0), "ac"))
        started = {name: pool.submit(run, decks, bench, base / name.replace(" ", "_"), extra)
                   for name, (bench, extra) in RUNS.items()}
        found = {name: future.result() for name, future in started.items()}
        found["ac signed"] = signed.result()
    return found


def test_one_megohm_at_x_adds_its_current_into_x(runs):
    print("dc bench at tt_27, bare and with 1 MOhm from X to VSS")
    bare, loaded = runs["dc bare"], runs["dc with 1 MOhm"]

    # X sits at vdd/2, so the resistor draws 0.9 uA more out of the source, into X
    for gain in (8, 16, 32, 64):
        assert loaded[f"ix_g{gain}_ua"] - bare[f"ix_g{gain}_ua"] == pytest.approx(0.9, abs=0.01)
    assert loaded["iq_g64_ua"] == pytest.approx(bare["iq_g64_ua"], rel=1e-3)
    assert 50 < bare["iq_g64_ua"] < 200


def test_one_picofarad_at_x_shifts_ratio_16_8(runs):
    print("ac bench at tt_27, bare and with 1 pF added at X")
    bare, loaded = runs["ac bare"], runs["ac with 1 pF"]

    # The added capacitance sits beside G*C, so it adds to every C_eq and to the fitted Cp
    for gain in (8, 64):
        assert loaded[f"ceq_g{gain}_pf"] - bare[f"ceq_g{gain}_pf"] == pytest.approx(1.0, abs=0.01)
    assert loaded["cp_fit_pf"] - bare["cp_fit_pf"] == pytest.approx(1.0, abs=0.02)
    hand = (bare["ceq_g16_pf"] + 1) / (bare["ceq_g8_pf"] + 1)
    assert loaded["ratio_16_8"] == pytest.approx(hand, rel=1e-3)
    shift = loaded["ratio_16_8"] / bare["ratio_16_8"] - 1
    print(f"ratio_16_8 {bare['ratio_16_8']:.4f} -> {loaded['ratio_16_8']:.4f}, {shift * 100:+.2f}%")
    assert shift == pytest.approx(-0.029, abs=0.003)


def test_signoff_schematic_matches_the_bench_netlist(runs, tmp_path):
    # Check that the built netlist is the one that xschem writes now, since signoff reads it
    netlist.blocks(str(tmp_path))
    built = os.path.join(ROOT, "build", "netlist", "curmulti.spice")
    assert os.path.isfile(built), f"{built} missing; run make build first"
    with open(built) as handle:
        assert handle.read() == (tmp_path / "netlist" / "curmulti.spice").read_text(), \
            f"{built} is stale; run make build"

    # Compare the sign-off's schematic run with the full bench netlist, which has the diffusion areas
    signed, bare = runs["ac signed"], runs["ac bare"]
    print(f"ratio_16_8: signoff sim {signed['ratio_16_8']:.5f}, bench netlist {bare['ratio_16_8']:.5f}; "
          f"Cp {signed['cp_fit_pf']:.3f} and {bare['cp_fit_pf']:.3f} pF")
    assert signed["ratio_16_8"] == pytest.approx(bare["ratio_16_8"], rel=1e-3)
