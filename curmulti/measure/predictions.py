"""Sizing predictions against the schematic."""

import csv
import os
import subprocess
import sys
import tomllib

from curmulti.blocks import sheets
from curmulti.measure import ac as ac_post
from curmulti.measure import sine_forms
from curmulti.measure.readings import MeasureError, commit, number, read_post, read_text, split_points
from curmulti.sizing import model

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), "..", ".."))
CONFIG = "signoff/curmulti.toml"
SIZES = os.path.join(ROOT, "curmulti", "sizing", "sizes.toml")
OUTPUT = os.path.join(ROOT, "doc", "core_figures.md")
SCHEMATIC = os.path.join(ROOT, "curmulti", "sizing", "schematic_figures.toml")
VALUES = os.path.join(ROOT, "build", "signoff", "curmulti", "spec", "values.csv")
ROWS = ("iq_g64", "ratio_16_8", "ratio_32_16", "ratio_64_32", "ceq_g64", "q_g64", "flatness",
        *(f"{name}_g{gain}" for name in ("thd", "xcheck_ceq", "xcheck_q") for gain in (8, 16, 32, 64)))
SINE_FORMS = os.path.join(ROOT, "build", "sine_forms")
CORNER = "tt_27"
SAMPLES = 40
COMMAND = "python3 -m curmulti.measure.predictions"
PREDICTED = "sizes.toml [predicted]"

# Widest ratio of the simulated spread of ix to the formula's that the table accepts
SIGMA_RATIO = 2.0

# Re(Y) at G = 64 is split into its value at 0 Hz and its term in f^2 over this part of the ac sweep
SPLIT_GAIN = 64
SPLIT_TOP_HZ = 20e3
SPLIT_POINTS = 5


def simulate(bench, samples):
    """Run one bench at the typical corner on the schematic; return its run folder."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--schematic", "--samples", str(samples)]
    print("predictions: " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(command)} failed\n{result.stdout}{result.stderr}")
    return os.path.join(ROOT, "build", "signoff", f"curmulti.sim.{bench}", "spec")


def post_figures(folder, bench):
    """The figures that a bench's post printed at the typical corner."""
    return read_post(os.path.join(folder, bench, CORNER, "post.log"))


def spread(folder, row):
    """Mean and sigma of a 3-sigma row from the values that signoff left."""
    path = os.path.join(folder, "values.csv")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        values = [number(line["value"], f"{path} {row}") for line in csv.DictReader(handle)
                  if line["row"] == row]
    if len(values) != 2:
        raise MeasureError(f"{path}: {len(values)} values of {row}, not a mean-3sigma pair")
    low, high = sorted(values)
    return (low + high) / 2, (high - low) / 6


def check_sigma(predicted, simulated):
    """Refuse a spread of ix that is not within a factor of two of the formula, such as one in A."""
    if not predicted > 0 or not simulated > 0:
        raise MeasureError(f"sigma of ix: {simulated:.4g} uA simulated, {predicted:.4g} uA predicted")
    if not 1 / SIGMA_RATIO <= simulated / predicted <= SIGMA_RATIO:
        raise MeasureError(f"sigma of ix is {simulated:.4g} uA against {predicted:.4g} uA from the formula, "
                           f"over a factor of {SIGMA_RATIO:g} apart (a unit slip?)")
    return simulated


def row_spans(path, names=ROWS):
    """Least and greatest schematic value of each row over the corners of a whole run, with where."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing; run signoff run {CONFIG} first")
    spans = {}
    with open(path) as handle:
        for line in csv.DictReader(handle):
            if line["row"] not in names or line["netlist"] != "schematic":
                continue
            value = (number(line["value"], f"{path} {line['row']}"), line["where"])
            low, high = spans.get(line["row"], (value, value))
            spans[line["row"]] = (min(low, value), max(high, value))
    missing = [name for name in names if name not in spans]
    if missing:
        raise MeasureError(f"{path}: no schematic values of {', '.join(missing)}")
    return spans


def entry(table, what, *keys):
    """One value of a nested table, or fail naming the key that it lacks."""
    value = table
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise MeasureError(f"{what} has no {'.'.join(keys[:depth + 1])}")
        value = value[key]
    return value


def rows(predicted, dc, ac, ix_mean, ix_sigma, gm=None):
    """Table rows: figure, unit, prediction, schematic; the gm bench's row when its figures are given."""
    def sizing(*keys):
        return entry(predicted, PREDICTED, *keys)

    def figure(bench, figures, name):
        return entry(figures, f"the {bench} post", name)

    table = [("Iq, G = 64", "uA", sizing("iq_ua_g64", CORNER), figure("dc", dc, "iq_g64_ua"))]
    if gm is not None:
        table.append(("Gm of the gm_cell, outputs at VREF", "uS", sizing("gm_cell_us_tt_27"), figure("gm", gm, "gm_us")))
    for gain in (8, 16, 24, 32, 40, 48, 56, 64):
        table.append((f"C_eq, G = {gain}", "pF", sizing("ceq_pf_tt_27", f"g{gain}"),
                      figure("ac", ac, f"ceq_g{gain}_pf")))
    table.append(("Q, G = 64", "", sizing("q_g64", CORNER), figure("ac", ac, "q_g64")))
    for gain in (8, 16, 32):
        table.append((f"ix, G = {gain}, nominal", "uA", None, figure("dc", dc, f"ix_g{gain}_ua")))
    table.append(("ix, G = 64, nominal", "uA", None, figure("dc", dc, "ix_g64_ua")))
    table.append((f"ix, G = 64, mean of {SAMPLES} samples", "uA", None, ix_mean))
    table.append((f"ix, G = 64, sigma of {SAMPLES} samples", "uA", sizing("dc_sigma_ua_tt_27", "g64"), ix_sigma))
    table.append(("Cp, intercept of C_eq against G", "pF", sizing("cp_pf_estimate"), figure("ac", ac, "cp_fit_pf")))
    return table


def forms_section(folder=SINE_FORMS):
    """The commit of the last make sine-forms and its table of both forms, checked again from its runs."""
    path = os.path.join(folder, sine_forms.SUMMARY)
    first = (read_text(path).splitlines() or [""])[0]
    if not first.startswith("commit "):
        raise MeasureError(f"{path}: does not begin with the commit of its runs")
    rows = sine_forms.compare(folder)
    if sine_forms.apart(rows):
        raise MeasureError(f"the sine bench's two forms disagree at {', '.join(sine_forms.apart(rows))}")
    return first.removeprefix("commit "), sine_forms.table(rows)


def text(table, spans, made_at, forms=None):
    lines = [
        "# Core figures against the sizing",
        "",
        "This table is generated; do not edit it. It sets the sizing's predictions from the sizes file "
        f"beside the schematic's figures at {CORNER}, as the dc, ac and gm benches print them. It was made at "
        f"commit {made_at} by `{COMMAND}`, which runs `signoff sim` on the three benches at {CORNER} on the "
        f"schematic, and the dc bench again over {SAMPLES} mismatch samples for the spread of ix.",
        "",
        "The prediction of Cp holds the layout's wiring budget, which the schematic does not have, and the "
        "sizing predicts no systematic ix, only its spread from mismatch.",
        "",
        "| Figure | Unit | Sizing | Schematic | Difference |",
        "|---|---|---|---|---|",
    ]
    for name, unit, predicted, simulated in table:
        if predicted is None:
            lines.append(f"| {name} | {unit} | none | {simulated:.4g} | |")
        elif predicted == 0:
            raise MeasureError(f"{name}: the sizing predicts zero, so no difference can be given")
        else:
            change = (simulated / predicted - 1) * 100
            lines.append(f"| {name} | {unit} | {predicted:.4g} | {simulated:.4g} | {change:+.1f}% |")
    lines += [
        "",
        "The rows of the specification that the ac, dc and sine benches judge spread over the 15 corners as below, "
        f"from the last whole `signoff run {CONFIG}` before the table was made (its spec/values.csv).",
        "",
        "| Row | Least | Where | Greatest | Where |",
        "|---|---|---|---|---|",
    ]
    for name, ((low, low_at), (high, high_at)) in spans.items():
        lines.append(f"| {name} | {low:.4g} | {low_at} | {high:.4g} | {high_at} |")
    if forms is not None:
        forms_commit, forms_table = forms
        _, short_step, short_settle, short_periods, _ = sheets.SINE_FORMS["sine"]
        _, long_step, long_settle, long_periods, _ = sheets.SINE_FORMS["sine_long"]
        lines += [
            "", "## Short and long form of the sine bench", "",
            f"The sign-off runs the sine bench's short form, {short_periods} period at {short_step * 1e9:g} ns after "
            f"{short_settle * 1e6:g} us of settling. The long form runs {long_periods} periods at {long_step * 1e9:g} ns "
            f"after {long_settle * 1e6:g} us, with tight tolerances. Both are read by the same post, and must "
            f"agree within {sine_forms.THD_DB:g} dB in THD and {sine_forms.Q_PCT:g}% in the transient's Q. The "
            f"runs are those of `make sine-forms` at commit {forms_commit}.", "", forms_table]
    return "\n".join(lines) + "\n"


def real_part_split(path, gain=SPLIT_GAIN, top=SPLIT_TOP_HZ):
    """Re(Y) = g0 + a f^2 fitted to one code's ac sweep up to top: g0 (uS) and a f^2 at 10 kHz (uS)."""
    blocks = split_points(read_text(path), "ac", path)
    if gain not in blocks:
        raise MeasureError(f"{path}: no table for G = {gain}")
    rows = [(hz, value) for hz, value in ac_post.sweep(blocks[gain], gain) if hz <= top * (1 + 1e-9)]
    if len(rows) < SPLIT_POINTS:
        raise MeasureError(f"{path}: {len(rows)} points of G = {gain} up to {top:g} Hz, under {SPLIT_POINTS}")
    zero, square = model.split_real_part([hz for hz, _ in rows], [value.real for _, value in rows])
    return zero * 1e6, square * 1e6


def schematic_text(gm, ac, made_at, split):
    """The schematic's figures that the sizing report sets beside its own."""
    values = {"gm_cell_us": entry(gm, "the gm post", "gm_us"), "q_g64": entry(ac, "the ac post", "q_g64"),
              "cp_pf": entry(ac, "the ac post", "cp_fit_pf"), "re_zero_g64_us": split[0],
              "re_square_g64_us": split[1]}
    lines = [f"# Generated by {COMMAND} from signoff sim runs on the schematic; do not edit.",
             f'commit = "{made_at}"', f'corner = "{CORNER}"']
    lines += [f"{name} = {value:.6g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def main(argv):
    output = argv[1] if len(argv) > 1 else OUTPUT
    with open(SIZES, "rb") as handle:
        predicted = tomllib.load(handle)["predicted"]
    made_at = commit()
    spans = row_spans(VALUES)
    forms = forms_section()

    # Simulate the nominal point, then the mismatch samples
    dc = post_figures(simulate("dc", 0), "dc")
    ac_folder = simulate("ac", 0)
    ac = post_figures(ac_folder, "ac")
    split = real_part_split(os.path.join(ac_folder, "ac", CORNER, "ac_points.txt"))
    gm = post_figures(simulate("gm", 0), "gm")
    ix_mean, ix_sigma = spread(simulate("dc", SAMPLES), "ix_g64_3sigma")
    check_sigma(entry(predicted, PREDICTED, "dc_sigma_ua_tt_27", "g64"), ix_sigma)

    with open(output, "w") as handle:
        handle.write(text(rows(predicted, dc, ac, ix_mean, ix_sigma, gm), spans, made_at, forms))
    print(f"predictions: wrote {output}")
    with open(SCHEMATIC, "w") as handle:
        handle.write(schematic_text(gm, ac, made_at, split))
    print(f"predictions: wrote {SCHEMATIC}; run python3 -m curmulti.sizing to set them in doc/sizing.md")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasureError, KeyError) as error:
        print(f"predictions: {error}")
        sys.exit(1)
