"""Monte Carlo summary page."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

from curmulti.measure.readings import MeasureError, commit, number

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), "..", ".."))
LIMITS = os.path.join(ROOT, "signoff", "curmulti.limits.toml")
COMMAND = "make mc"
CORNER = "tt_27"

# Code ratios: the row that holds every sample, and the stretch row of mean and 3 sigma
RATIOS = (("16 / 8", "ratio_16_8_mc", "ratio_16_8_3sigma"),
          ("32 / 16", "ratio_32_16_mc", "ratio_32_16_3sigma"),
          ("64 / 32", "ratio_64_32_mc", "ratio_64_32_3sigma"))
CURRENT_ROW = "ix_g64_3sigma"

# Largest relative gap between this page's mean and 3 sigma and signoff's own
AGREEMENT = 1e-6

SAMPLE = re.compile(rf"{CORNER} sample (\d+)")
SPREAD = re.compile(rf"{CORNER}, 3sigma of (\d+) samples")


def limits(path=LIMITS):
    """Each spec row's min and max, by name."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["name"]: (row.get("min"), row.get("max")) for row in rows}


def read_values(path):
    """The rows of a values.csv, as name to a list of (where, value)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: no header with row, where and value")
        for count, line in enumerate(reader, 2):
            if None in line.values() or None in line:
                raise MeasureError(f"{path}, line {count}: wrong number of fields")
            found.setdefault(line["row"], []).append(
                (line["where"], number(line["value"], f"{path}, line {count}")))
    return found


def samples(values, row, count):
    """The values of a sampled row, in sample order; every sample 1 to count exactly once."""
    by_sample = {}
    for where, value in values.get(row, []):
        match = SAMPLE.fullmatch(where)
        if not match:
            continue
        index = int(match.group(1))
        if index in by_sample:
            raise MeasureError(f"{row}: sample {index} appears twice")
        by_sample[index] = value
    if sorted(by_sample) != list(range(1, count + 1)):
        raise MeasureError(f"{row}: {len(by_sample)} samples, not samples 1 to {count}")
    return [by_sample[index] for index in range(1, count + 1)]


def spread_pair(values, row, count):
    """Mean minus and plus 3 sigma as signoff printed them for a 3-sigma row."""
    pair = []
    for where, value in values.get(row, []):
        match = SPREAD.fullmatch(where)
        if match:
            if int(match.group(1)) != count:
                raise MeasureError(f"{row}: 3 sigma of {match.group(1)} samples, not {count}")
            pair.append(value)
    if len(pair) != 2:
        raise MeasureError(f"{row}: {len(pair)} of the two values of mean and 3 sigma")
    return tuple(sorted(pair))


def statistics(series):
    """Least, greatest, mean and sigma (with n - 1, as signoff takes it)."""
    if len(series) < 2:
        raise MeasureError("fewer than two samples")
    mean = sum(series) / len(series)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in series) / (len(series) - 1))
    return min(series), max(series), mean, sigma


def verdict(low, high, bounds):
    """met or missed for a span against a row's bounds."""
    least, greatest = bounds
    inside = (least is None or low >= least) and (greatest is None or high <= greatest)
    return "met" if inside else "missed"


def bounds_text(bounds):
    least, greatest = bounds
    if least is not None and greatest is not None:
        return f"{least:g} to {greatest:g}"
    return f"at least {least:g}" if least is not None else f"at most {greatest:g}"


def summary(values, count, bounds):
    """The page's table rows: code ratios, then the current into X."""
    ratios, currents = [], []
    for name, every_row, spread_row in RATIOS:
        series = samples(values, every_row, count)
        least, greatest, mean, sigma = statistics(series)
        low, high = mean - 3 * sigma, mean + 3 * sigma

        # Check against signoff's own mean and 3 sigma of the same samples
        printed = spread_pair(values, spread_row, count)
        if any(abs(own - theirs) > AGREEMENT * abs(theirs) for own, theirs in zip((low, high), printed)):
            raise MeasureError(f"{spread_row}: mean and 3 sigma {low:.6g} to {high:.6g} against signoff's "
                               f"{printed[0]:.6g} to {printed[1]:.6g}")
        outside = sum(1 for value in series if verdict(value, value, bounds[every_row]) == "missed")
        ratios.append((name, least, greatest, mean, sigma, low, high,
                       verdict(low, high, bounds[spread_row]), outside))

    # Take the current's mean and sigma from its 3-sigma pair
    low, high = spread_pair(values, CURRENT_ROW, count)
    currents.append((CURRENT_ROW, (low + high) / 2, (high - low) / 6, low, high,
                     verdict(low, high, bounds[CURRENT_ROW])))
    return ratios, currents


def page(ratios, currents, count, bounds, made_at):
    ratio_band = bounds_text(bounds[RATIOS[0][2]])
    every_band = bounds_text(bounds[RATIOS[0][1]])
    current_band = bounds_text(bounds[CURRENT_ROW])
    lines = [
        "# Monte Carlo at the typical corner", "",
        f"This page is generated by `python3 -m curmulti.measure.mc` (run by `{COMMAND}`) from the spec/values.csv "
        f"of one `signoff sim` of the ac and dc benches with {count} mismatch samples at {CORNER} on the schematic. "
        f"Do not edit it. The run was made at commit {made_at}.", "",
        "The kit's mismatch models act on every device, so the spread covers the mirror bank and the Gm cell's "
        f"pair alike. Sigma is taken with n - 1. The sign-off's own rows in CI still judge their 40 fixed samples.", "",
        "## Code ratios", "",
        f"Each sample must hold {every_band}. The stretch rows ask that the mean plus and minus 3 sigma lie within "
        f"{ratio_band}.", "",
        "| Ratio | Least | Greatest | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Stretch | Samples outside "
        f"{every_band} |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, least, greatest, mean, sigma, low, high, judged, outside in ratios:
        lines.append(f"| {name} | {least:.4f} | {greatest:.4f} | {mean:.4f} | {sigma:.5f} | {low:.4f} | "
                     f"{high:.4f} | {judged} | {outside} of {count} |")
    lines += ["", "## DC current into X at G = 64", "",
              f"X is held at vdd/2. The stretch row asks that the mean plus and minus 3 sigma lie within "
              f"{current_band} uA. signoff prints only that pair for this row, so the mean and sigma below are "
              "taken from it.", "",
              "| Row | Mean (uA) | Sigma (uA) | Mean - 3 sigma (uA) | Mean + 3 sigma (uA) | Stretch |",
              "|---|---|---|---|---|---|"]
    for row, mean, sigma, low, high, judged in currents:
        lines.append(f"| {row} | {mean:.4f} | {sigma:.4f} | {low:.4f} | {high:.4f} | {judged} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the Monte Carlo page from a run's values.csv.")
    parser.add_argument("values")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--commit", help="the commit that the run was made at; default: the checked-out one")
    args = parser.parse_args(argv)
    try:
        print(f"mc: reading {args.values} for {args.samples} samples")
        bounds = limits()
        ratios, currents = summary(read_values(args.values), args.samples, bounds)
        text = page(ratios, currents, args.samples, bounds, args.commit or commit())
    except MeasureError as error:
        print(f"mc: {error}")
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"mc: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
