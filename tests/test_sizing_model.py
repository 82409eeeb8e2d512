"""Sizing of the core, evaluated again from the sizes file."""

import math
import os

import pytest

from curmulti.sizing import __main__ as run
from curmulti.sizing import budgets, design, devices, model, report

TWO_PI = 2 * math.pi


@pytest.fixture(scope="module")
def result():
    print("evaluating the sizes file at every corner and crossing")
    table, passives = devices.read(), devices.read_passives()
    choice = report.read_choice(run.SIZES)
    return {"choice": choice, "table": table, "passives": passives,
            **run.figures(table, passives, choice)}


def test_every_budget_is_met(result):
    missed = [f"{row.name}: {row.value:.4g} {row.unit} at {row.where}" for row in result["rows"] if not row.met]
    assert not missed, missed


def test_sizes_file_and_report_are_current(tmp_path):
    # Regenerate both from the committed choice and compare
    with open(run.SIZES) as handle:
        committed = handle.read()
    copy, text = tmp_path / "sizes.toml", tmp_path / "sizing.md"
    copy.write_text(committed)
    assert run.main(["--sizes", str(copy), "--report", str(text)]) == 0
    assert copy.read_text() == committed
    with open(run.REPORT) as handle:
        assert text.read_text() == handle.read()


def test_half_picofarad_at_n_with_the_chosen_gm(result):
    core = design.core_at(result["typical"], 7)
    added = model.real_part(model.Core(**{**core.__dict__, "cn": core.cn + 0.5e-12})) - model.real_part(core)
    hand = core.k * (TWO_PI * 1e4) ** 2 * core.c * 0.5e-12 / core.gm
    print(f"Re(Y) rise {added * 1e6:.4f} uS, hand {hand * 1e6:.4f} uS")
    assert added == pytest.approx(hand, rel=0.05)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_diode_current_moves_q_under_two_percent(result, factor):
    core = design.core_at(result["typical"], 7)
    moved = core.scaled(pole_p=factor, pole_n=factor)
    change = model.quality(moved) / model.quality(core) - 1
    print(f"Q changes by {100 * change:.3f}% with the diode current x{factor}")
    assert abs(change) < 0.02


def test_lead_lag_alone_fails_where_the_plain_lines_and_branch_hold(result):
    # Design review S4: own line poles near 3.9 and 5.4 MHz, zero at 3 MHz, low pole near 1 MHz
    core = design.core_at(result["typical"], 7)
    lead = model.Core(**{**core.__dict__, "cc": 0.0, "rn": 0.0, "pole_p": 3.9e6, "pole_n": 5.4e6,
                         "lead_zero": 3e6, "lead_ratio": 2.2})
    value = model.least_damping(lead)[0]
    print(f"lead-lag alone: least damping {value:.3f}, chosen: {model.least_damping(core)[0]:.3f}")
    assert value < 0.4 <= model.least_damping(core)[0]


def test_without_the_branch_x_is_unstable(result):
    # Design review finding 2: the bare bank rings or oscillates under current drive
    core = design.core_at(result["typical"], 7)
    bare = model.Core(**{**core.__dict__, "cc": 0.0, "rn": 0.0})
    assert model.least_damping(bare)[0] < 0.2


def test_gate_line_pole_is_lowest_at_g8(result):
    typical = result["typical"]
    assert typical.line_p_pf[0] > typical.line_p_pf[7]
    assert typical.line_n_pf[0] > typical.line_n_pf[7]


def test_quiescent_current_by_hand(result):
    # 2 Iref + 6 Ib + 72 units at tt_27 (64 copies, 4 into VCP, VCN, three group VCN), Ib = Iref, unit = Ib / 5
    typical = result["typical"]
    hand = 8 * typical.reference_ua + 72 * typical.reference_ua / design.DIODE_UNITS
    assert typical.iq_ua == pytest.approx(hand, rel=1e-9)


def test_gm_by_hand(result):
    typical, choice, table = result["typical"], result["choice"], result["table"]
    resistance = choice.degeneration_segments * typical.segment_kohm * 1e3
    source = typical.reference_ua * 1e-6 * choice.vref_segments * typical.segment_kohm * 1e3
    side_a, side_b = design.output_gains(table, "tt_27", 1.8, typical.reference_ua, source, resistance,
                                         typical.line_p_v, typical.line_n_v)
    hand = 1e6 * typical.follower_gain * (side_a + side_b) / (design.DIODE_UNITS * resistance)
    assert typical.gm_us == pytest.approx(hand, rel=1e-9)

    # Without the followers' gain and the copies' it would be 2 / (5 R)
    assert 0.8 < typical.gm_us / (2e6 / (design.DIODE_UNITS * resistance)) < 0.95


def test_follower_gain_by_hand(result):
    typical, choice, table = result["typical"], result["choice"], result["table"]
    ib = typical.reference_ua
    resistance = choice.degeneration_segments * typical.segment_kohm * 1e3
    source = ib * 1e-6 * choice.vref_segments * typical.segment_kohm * 1e3
    print(f"follower at {ib:.3f} uA, source at {source:.3f} V")

    # gm, gmb = dVth/dVsb * gm and gds of the input, gm of the shunt, from the table
    follower = design.point(table, "nfet_01v8", "tt_27", design.FOLLOWER_INPUT, ib, vsb=source)
    shunt = design.point(table, "nfet_01v8", "tt_27", design.FOLLOWER_SHUNT, ib)
    gm = follower.gm_id * ib * 1e-6
    density = ib * design.FOLLOWER_INPUT[1] / design.FOLLOWER_INPUT[0]
    slope = (table.at("nfet_01v8", "tt_27", 0.5, density, vsb=0.3).vth
             - table.at("nfet_01v8", "tt_27", 0.5, density).vth) / 0.3
    gds = ib * 1e-6 / follower.va
    hand = gm / (gm + slope * gm + gds * (1 + 2 / (shunt.gm_id * ib * 1e-6 * resistance)))
    assert typical.follower_gain == pytest.approx(hand, rel=1e-9)

    # An ngspice operating point of the gm bench at tt_27 gave gm 99.2 uS and gmb 20.6 uS, a gain of 0.818
    assert typical.follower_gain == pytest.approx(0.818, abs=0.015)


@pytest.mark.parametrize("vds_out, low, high", [(0.3, 1.0, 1.0), (1.0, 1.05, 1.15), (0.1, 0.95, 0.99)],
                         ids=["equal", "higher output", "lower output"])
def test_copy_gain_follows_the_drain_voltage(result, vds_out, low, high):
    gain = design.copy_gain(result["table"], "nfet_01v8", "tt_27", design.OUTPUT_MIRROR, 5.0, 0.3, vds_out)
    print(f"copy gain {gain:.4f} with the output at {vds_out} V and the diode at 0.3 V")
    assert low <= gain <= high


def test_every_device_is_in_the_sizes_file(result):
    import tomllib
    with open(run.SIZES, "rb") as handle:
        data = tomllib.load(handle)
    names = {row["name"] for row in design.device_list(result["choice"], design.TRICKLE_DEVICES)}
    assert set(data["device"]) == names
    for name, row in data["device"].items():
        assert row["w"] > 0 and row["l"] > 0 and row["multiplier"] >= 1 and row["fingers"] >= 1, name


def test_search_still_picks_the_committed_choice(result):
    picked = run.search(result["table"], result["passives"])
    assert picked == result["choice"]


def test_every_chosen_size_loads_at_every_corner(result):
    # The load check's committed table names each MOS size at every corner and crossing
    import csv
    path = os.path.join(os.path.dirname(run.SIZES), "load_check.csv")
    with open(path) as handle:
        lines = handle.read().splitlines()
    assert lines[0].startswith("# Generated by")
    rows = list(csv.DictReader(lines[1:]))
    sizes = {(row["kind"], float(row["w"]), float(row["l"]), int(row["fingers"]))
             for row in design.device_list(result["choice"], design.TRICKLE_DEVICES)
             if row["kind"] in ("nfet_01v8", "pfet_01v8")}
    for corner in result["places"]:
        found = {(row["kind"], float(row["w"]), float(row["l"]), int(row["fingers"])): row["result"]
                 for row in rows if row["corner"] == corner.name}
        assert set(found) == sizes, corner.name
        assert all(value == "ok" for value in found.values()), corner.name


def test_least_damping_in_both_orders(result):
    # Two corners with unequal damping, the table and its worst pick in either order
    first, second = result["spec"][0], result["spec"][6]
    forward = design.damping_table([first, second])[0]
    backward = design.damping_table([second, first])[0]
    assert forward[first.corner.name] != forward[second.corner.name]
    expected = min(forward.items(), key=lambda item: item[1])
    assert budgets.worst(forward, "min") == budgets.worst(backward, "min") == expected


def test_point_near_triode_is_refused(result):
    # pfet 4/0.5 at 80 uA (density 10) has vdsat near 0.51 V, past the table's 0.45 V drain
    with pytest.raises(ValueError, match="too near"):
        design.point(result["table"], "pfet_01v8", "tt_27", (4.0, 0.5), 80.0)
    design.point(result["table"], "pfet_01v8", "tt_27", (4.0, 0.5), 20.0)


def test_area_estimate_against_a_drawn_array(tmp_path):
    # The design's 65-unit 4/2 mirror array, drawn with its ring and dummies, against the estimate's share
    import klayout.db as db
    from curmulti.primitives import matrix, mirror_array
    name = mirror_array.write("nfet_01v8", 4.0, 2.0, 1, matrix.DESIGN_PATTERN, outdir=str(tmp_path))
    [path] = tmp_path.rglob(f"{name}.gds")
    layout = db.Layout()
    layout.read(str(path))
    drawn = layout.top_cell().dbbox().area()
    units = len(matrix.DESIGN_PATTERN.replace("/", ""))
    estimate = 2.0 * units * design.mos_footprint(4.0, 2.0)
    print(f"{units} units: drawn {drawn:.0f} um2, estimate {estimate:.0f} um2")
    assert 1.0 <= estimate / drawn <= 1.6


def test_choice_file_missing_or_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        report.read_choice(str(tmp_path / "none.toml"))
    with open(run.SIZES) as handle:
        text = handle.read()
    cases = {"no_table": text.replace("[choice]", "[chosen]"),
             "extra_key": text.replace("[choice]\n", "[choice]\nspare_pf = 1.0\n"),
             "missing_key": text.replace("\ncompensation_pf = ", "\nunused_pf = ")}
    for name, broken in cases.items():
        path = tmp_path / f"{name}.toml"
        path.write_text(broken)
        with pytest.raises(ValueError):
            report.read_choice(str(path))
    path = tmp_path / "garbled.toml"
    path.write_text(text.replace("[choice]", "[choice"))
    with pytest.raises(ValueError):
        report.read_choice(str(path))


def test_follower_cut_off_is_refused(result):
    # One segment of R needs 19 uA through it at the 0.1 V peak, past the 5 uA branch
    from dataclasses import replace
    short = replace(result["choice"], degeneration_segments=1)
    with pytest.raises(ValueError, match="cuts off"):
        design.evaluate(result["table"], result["passives"], result["typical"].corner, short)


def test_schematic_figures_without_a_key_fail(tmp_path):
    path = tmp_path / "schematic_figures.toml"
    path.write_text('commit = "0000000"\ncorner = "tt_27"\ngm_cell_us = 66.8\nq_g64 = 17.8\ncp_pf = 0.34\n'
                    're_zero_g64_us = 0.15\n')
    with pytest.raises(ValueError, match="no re_square_g64_us"):
        report.read_schematic(str(path))


def test_schematic_figures_absent_say_so(result, tmp_path):
    text = "\n".join(report.bench_section(result, str(tmp_path / "none.toml")))
    assert "have not been read" in text
