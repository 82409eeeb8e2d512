"""Follower loop of the sizing."""

import os
import re

import pytest

from curmulti import spice
from curmulti.sizing import __main__ as run
from curmulti.sizing import corners, design, devices, follower, report

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))


@pytest.fixture(scope="module")
def places():
    print("evaluating the committed choice at every corner and crossing")
    table, passives = devices.read(), devices.read_passives()
    choice = report.read_choice(run.SIZES)
    biases = [design.evaluate(table, passives, corner, choice) for corner in corners.everything()]
    return {"table": table, "choice": choice, "biases": biases}


def least_over(places, drain_pf, source_ff=follower.SOURCE_DESIGN_FF):
    return min((follower.least_mode(follower.values(places["table"], bias), drain_pf * 1e-12, source_ff * 1e-15)[1],
                bias.corner.name) for bias in places["biases"])


def test_drain_capacitor_meets_the_target_and_one_step_less_does_not(places):
    drain = places["choice"].drain_pf
    held, where = least_over(places, drain)
    short, short_where = least_over(places, drain - follower.DRAIN_STEP_PF)
    print(f"least follower damping {held:.3f} at {where} with {drain * 1e3:.0f} fF, "
          f"{short:.3f} at {short_where} one step less")
    assert held >= follower.DAMPING_TARGET > short
    assert follower.drain_capacitor(places["table"], places["biases"]) == drain


def test_drain_capacitor_out_of_reach_fails(places):
    with pytest.raises(ValueError, match="no drain capacitor"):
        follower.drain_capacitor(places["table"], places["biases"][:1], target=1.01)


def test_source_capacitance_lowers_the_damping_and_drain_capacitance_raises_it(places):
    side = follower.values(places["table"], places["biases"][0])
    bare = [follower.least_mode(side, 0.0, source * 1e-15)[1] for source in follower.SOURCE_STUDY_FF]
    print("least follower damping at tt_27 with 0, 25 and 50 fF on each source: "
          + ", ".join(f"{value:.3f}" for value in bare))
    assert bare[0] > bare[1] > bare[2]
    assert follower.least_mode(side, 100e-15, 50e-15)[1] > bare[2]


@pytest.mark.parametrize("modes", [[(1e8, 0.8), (2e8, 0.5)], [(2e8, 0.5), (1e8, 0.8)]], ids=["least last", "least first"])
def test_least_mode_in_either_order(monkeypatch, modes):
    monkeypatch.setattr(follower, "follower_modes", lambda *args: modes)
    assert follower.least_mode(None, 0.0, 0.0) == (2e8, 0.5)


def test_no_follower_mode_fails(monkeypatch):
    monkeypatch.setattr(follower, "follower_modes", lambda *args: [])
    with pytest.raises(ValueError, match="no mode"):
        follower.least_mode(None, 0.0, 0.0)


def test_follower_mode_lies_on_the_followers(places):
    # Without the drain capacitor the pair near 300 MHz is the followers' own, and the core's modes are not
    side = follower.values(places["table"], places["biases"][0])
    modes = follower.network(side, 0.0, 0.0).modes()
    low = [share for pole, share in modes if abs(pole) / 6.283 < 1e6]
    high = [(abs(pole) / 6.283e6, share) for pole, share in modes if abs(pole) / 6.283 > 250e6 and pole.imag > 0]
    print(f"core shares {low}, followers' pair {high}")
    assert all(share < follower.FOLLOWER_SHARE for share in low)
    assert high and all(share > follower.FOLLOWER_SHARE for _, share in high)


def test_charge_shares_against_ngspice(tmp_path):
    # Operating point of the built gm bench at tt_27; ngspice prints dQ(terminal)/dV(terminal) of each device
    bench = os.path.join(ROOT, "build", "bench", "gm.spice")
    assert os.path.isfile(bench), f"{bench}: missing; run make build"
    typical = corners.spec()[0]
    with open(bench) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(lines[1:])
    start, end = body.index(".control"), body.index(".endc") + len(".endc")
    probes = [f"print @m.xgm.x{device}.msky130_fd_pr__nfet_01v8[{name}]"
              for device in ("mia", "msa") for name in ("cgg", "cgs", "cdg", "cds", "csg", "css")]
    control = "\n".join([".control", "set num_threads=1", "op", *probes, ".endc"])
    deck = "\n".join([lines[0], *corners.model_lines(typical), body[:start] + control + body[end:]]) + "\n"
    folder = tmp_path / "run"
    folder.mkdir()
    print("operating point of the gm bench at tt_27")
    output, errors, _ = spice.run("charge", deck, str(folder))
    assert not errors, errors

    # Compare each share of cgg with the sizing's, for both devices
    read = {}
    for device, name, value in re.findall(r"@m\.xgm\.x(\w+)\.\S+\[(\w+)\]\s*=\s*(\S+)", output):
        read[(device, name)] = float(value)
    assert len(read) == 12, sorted(read)
    names = {("g", "s"): "cgs", ("d", "g"): "cdg", ("d", "s"): "cds", ("s", "g"): "csg", ("s", "s"): "css"}
    for device in ("mia", "msa"):
        for key, name in names.items():
            share = read[(device, name)] / read[(device, "cgg")]
            print(f"{device} {name}/cgg {share:+.3f}, sizing {follower.CHARGE[key]:+.2f}")
            assert share == pytest.approx(follower.CHARGE[key], abs=0.03)


def test_own_capacitances_by_hand(places):
    bias, table = places["biases"][0], places["table"]
    side = follower.values(table, bias)
    ib = bias.reference_ua

    # Junction of one 4 um diffusion: 4 x 0.29 um2 at 0.9 fF/um2 and 8.58 um of edge at 0.15 fF/um
    assert follower.junction(4.0) == pytest.approx((4 * 0.29 * 0.9 + 2 * 4.29 * 0.15) * 1e-15)
    gate = lambda size: design.gate_capacitance(table, "nfet_01v8", "tt_27", size, ib)
    drain = gate(design.OUTPUT_MIRROR) + gate(design.FOLLOWER_SHUNT) + follower.junction(5.0) + 5 * follower.junction(4.0)
    source = 0.60 * gate(design.FOLLOWER_INPUT) + 2 * follower.junction(5.0) + follower.junction(4.0)
    print(f"drain {drain * 1e15:.2f} fF, source {source * 1e15:.2f} fF at tt_27")
    assert follower.drain_own_total(side) == pytest.approx(drain, rel=1e-9)
    assert follower.source_own_total(side) == pytest.approx(source, rel=1e-9)
