"""Short and long form of the sine bench."""

import argparse
import os
import sys

from curmulti.measure import readings
from curmulti.measure.readings import OCTAVE_GAINS, MeasureError, read_post

CORNERS = ("tt_27", "ff_m40", "ss_125")
FORMS = ("short", "long")

# Largest THD difference, dB, and Q difference, percent of the long form's
THD_DB = 1.0
Q_PCT = 0.5

SUMMARY = "forms.txt"


def figure(figures, name, path):
    if name not in figures:
        raise MeasureError(f"{path}: no {name}")
    return figures[name]


def compare(folder, corners=CORNERS):
    """Each corner and code's THD and Q in both forms, their differences and the verdict."""
    rows = []
    for corner in corners:
        paths = {form: os.path.join(folder, form, "spec", "sine", corner, "post.log") for form in FORMS}
        posts = {form: read_post(path) for form, path in paths.items()}
        for gain in OCTAVE_GAINS:
            thd = {form: figure(posts[form], f"thd_g{gain}_db", paths[form]) for form in FORMS}
            q = {form: figure(posts[form], f"q_tran_g{gain}", paths[form]) for form in FORMS}
            if q["long"] == 0:
                raise MeasureError(f"{paths['long']}: q_tran_g{gain} is zero")
            thd_gap = abs(thd["short"] - thd["long"])
            q_gap = abs(q["short"] / q["long"] - 1) * 100
            agree = thd_gap <= THD_DB and q_gap <= Q_PCT
            rows.append((corner, gain, thd["short"], thd["long"], thd_gap, q["short"], q["long"], q_gap, agree))
    return rows


def apart(rows):
    """The corners and codes where the two forms disagree."""
    return [f"{corner} G = {gain}" for corner, gain, *_, agree in rows if not agree]


def table(rows):
    lines = ["| Corner | G | THD short (dB) | THD long (dB) | Difference (dB) | Q short | Q long | "
             "Difference (%) | Agree |", "|---|---|---|---|---|---|---|---|---|"]
    for corner, gain, thd_short, thd_long, thd_gap, q_short, q_long, q_gap, agree in rows:
        lines.append(f"| {corner} | {gain} | {thd_short:.2f} | {thd_long:.2f} | {thd_gap:.2f} | {q_short:.3f} | "
                     f"{q_long:.3f} | {q_gap:.3f} | {'yes' if agree else 'no'} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the short and long form of the sine bench.")
    parser.add_argument("folder", help="the folder that holds the runs short/ and long/")
    args = parser.parse_args(argv)
    try:
        rows = compare(args.folder)
        made_at = readings.commit()
    except MeasureError as error:
        print(f"sine forms: {error}")
        return 1
    text = table(rows)
    print(text)
    with open(os.path.join(args.folder, SUMMARY), "w") as handle:
        handle.write(f"commit {made_at}\n{text}\n")
    found = apart(rows)
    if found:
        print(f"sine forms: {len(found)} of {len(rows)} disagree beyond {THD_DB} dB or {Q_PCT}% in Q: "
              + ", ".join(found))
        return 1
    print(f"sine forms: all {len(rows)} agree within {THD_DB} dB in THD and {Q_PCT}% in Q")
    return 0


if __name__ == "__main__":
    sys.exit(main())
