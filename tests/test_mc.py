"""Monte Carlo summary page."""

import csv
from statistics import mean, pstdev, stdev

import pytest

from curmulti.measure import mc

RATIOS = {"16 / 8": "ratio_16_8", "32 / 16": "ratio_32_16", "64 / 32": "ratio_64_32"}

# Least 1.98, greatest 2.02, mean 2.0, sigma sqrt(0.001 / 4) with n - 1
PATTERN = (1.99, 2.00, 2.01, 2.02, 1.98)
COUNT = len(PATTERN)
CURRENT = (-0.6, 0.9)


def lines(series=None, current=CURRENT, sigma=stdev):
    """values.csv lines: each ratio's samples and 3-sigma pair, then the current's pair."""
    series = series or {}
    found = []
    for ratio in RATIOS.values():
        values = series.get(ratio, PATTERN)
        found += [[f"{ratio}_mc", f"tt_27 sample {index}", repr(value), "", "schematic"]
                  for index, value in enumerate(values, 1)]
        where = f"tt_27, 3sigma of {len(values)} samples"
        found += [[f"{ratio}_3sigma", where, repr(mean(values) + sign * 3 * sigma(values)), "", "schematic"]
                  for sign in (-1, 1)]
    where = f"tt_27, 3sigma of {COUNT} samples"
    found += [["ix_g64_3sigma", where, repr(value), "uA", "schematic"] for value in current]
    return found


def run(tmp_path, rows, count=COUNT):
    """Write the values.csv, run the page's script; return its status and the page, if any."""
    values = tmp_path / "values.csv"
    with open(values, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(rows)
    out = tmp_path / "mc.md"
    status = mc.main([str(values), "--samples", str(count), "--out", str(out), "--commit", "test"])
    return status, out.read_text() if out.exists() else None


def cells(text, first):
    """The cells of the table line that begins with first."""
    line = next(line for line in text.splitlines() if line.startswith(f"| {first} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def without(rows, row, where):
    return [line for line in rows if line[:2] != [row, where]]


def dropped(rows, row):
    """rows less the last line of row."""
    last = max(index for index, line in enumerate(rows) if line[0] == row)
    return rows[:last] + rows[last + 1:]


def test_good_file_gives_hand_figures(tmp_path):
    print("five known samples per ratio and a current pair of -0.6 and 0.9 uA")
    status, text = run(tmp_path, lines())
    assert status == 0
    for name in RATIOS:
        assert cells(text, name) == [name, "1.9800", "2.0200", "2.0000", "0.01581", "1.9526", "2.0474", "met",
                                     f"0 of {COUNT}"]
    assert cells(text, "ix_g64_3sigma") == ["ix_g64_3sigma", "0.1500", "0.2500", "-0.6000", "0.9000", "met"]
    assert "made at commit test" in text


def test_statistics_take_sigma_with_n_minus_one():
    least, greatest, average, sigma = mc.statistics(list(PATTERN))
    print(f"sigma {sigma:.8f} against the hand value {0.00025 ** 0.5:.8f}")
    assert (least, greatest) == (1.98, 2.02)
    assert average == pytest.approx(2.0, rel=1e-12)
    assert sigma == pytest.approx(0.00025 ** 0.5, rel=1e-9)


@pytest.mark.parametrize("values", [(1.95, 2.0, 2.0, 2.0, 2.05), (2.05, 2.0, 2.0, 2.0, 1.95)],
                         ids=["least first", "greatest first"])
def test_least_and_greatest_in_either_order(tmp_path, values):
    print(f"ratio_32_16 samples {values}")
    status, text = run(tmp_path, lines({"ratio_32_16": values}))
    assert status == 0
    assert cells(text, "32 / 16")[1:3] == ["1.9500", "2.0500"]


@pytest.mark.parametrize("ratio", RATIOS.values())
@pytest.mark.parametrize("edge, margin, judged", [
    ("high", 1e-4, "missed"), ("high", -1e-4, "met"), ("low", 1e-4, "missed"), ("low", -1e-4, "met")],
    ids=["high past", "high inside", "low past", "low inside"])
def test_ratio_stretch_band(tmp_path, ratio, edge, margin, judged):
    # Shift the pattern so that its mean plus or minus 3 sigma lands the margin past 2.1 or 1.9
    spread = 3 * stdev(PATTERN)
    if edge == "high":
        offset = 2.1 + margin - (mean(PATTERN) + spread)
    else:
        offset = 1.9 - margin - (mean(PATTERN) - spread)
    print(f"{ratio}: mean {edge} 3 sigma {margin:+g} past the band reads {judged}")
    status, text = run(tmp_path, lines({ratio: [value + offset for value in PATTERN]}))
    assert status == 0
    name = next(name for name, row in RATIOS.items() if row == ratio)
    assert cells(text, name)[7] == judged


@pytest.mark.parametrize("current, judged", [
    ((-1.0, 2.0001), "missed"), ((-1.0, 1.9999), "met"), ((-2.0001, 1.0), "missed"), ((-1.9999, 1.0), "met")],
    ids=["high past", "high inside", "low past", "low inside"])
def test_current_stretch_band(tmp_path, current, judged):
    print(f"ix_g64 pair {current} reads {judged}")
    status, text = run(tmp_path, lines(current=current))
    assert status == 0
    assert cells(text, "ix_g64_3sigma")[5] == judged


@pytest.mark.parametrize("sample, outside", [(2.1601, 1), (2.1599, 0), (1.8399, 1), (1.8401, 0)])
def test_samples_outside_the_every_sample_band(tmp_path, sample, outside):
    print(f"one sample at {sample} counts {outside} outside 1.84 to 2.16")
    status, text = run(tmp_path, lines({"ratio_64_32": PATTERN[:-1] + (sample,)}))
    assert status == 0
    assert cells(text, "64 / 32")[8] == f"{outside} of {COUNT}"


def test_missing_file_fails(tmp_path, capsys):
    print("no values.csv")
    out = tmp_path / "mc.md"
    assert mc.main([str(tmp_path / "values.csv"), "--samples", "5", "--out", str(out), "--commit", "test"]) == 1
    assert "missing" in capsys.readouterr().out
    assert not out.exists()


def garbled(rows):
    rows[1][2] = "1.9x6"
    return rows


def repeated(rows):
    return rows + [rows[1]]


def shifted(rows):
    # Move signoff's mean + 3 sigma by 50 ppm, well past the agreement of 1 ppm
    line = next(line for line in rows if line[0] == "ratio_16_8_3sigma" and float(line[2]) > 2)
    line[2] = repr(float(line[2]) + 1e-4)
    return rows


def of_forty(rows):
    for line in rows:
        if line[0] == "ratio_16_8_3sigma":
            line[1] = "tt_27, 3sigma of 40 samples"
    return rows


@pytest.mark.parametrize("make, count, message", [
    (lambda: garbled(lines()), COUNT, "'1.9x6' is not a number"),
    (lambda: without(lines(), "ratio_32_16_mc", "tt_27 sample 3"), COUNT, "4 samples, not samples 1 to 5"),
    (lambda: repeated(lines()), COUNT, "sample 2 appears twice"),
    (lines, COUNT + 1, "5 samples, not samples 1 to 6"),
    (lines, COUNT - 1, "5 samples, not samples 1 to 4"),
    (lambda: of_forty(lines()), COUNT, "3 sigma of 40 samples, not 5"),
    (lambda: dropped(lines(), "ratio_64_32_3sigma"), COUNT, "ratio_64_32_3sigma: 1 values"),
    (lambda: dropped(lines(), "ix_g64_3sigma"), COUNT, "ix_g64_3sigma: 1 values"),
    (lambda: shifted(lines()), COUNT, "against signoff's"),
    (lambda: lines(sigma=pstdev), COUNT, "against signoff's"),
], ids=["garbled value", "missing sample", "sample twice", "one sample too few", "one sample too many",
        "pair of 40 samples", "pair missing a line", "current pair missing a line", "pair disagrees",
        "pair with n sigma"])
def test_bad_file_fails(tmp_path, capsys, make, count, message):
    print(f"expect: {message}")
    status, text = run(tmp_path, make(), count)
    assert status == 1
    assert text is None
    assert message in capsys.readouterr().out
