"""gm bench post: transconductance, THD and branch modulation of the gm_cell."""

import os
import sys
import tomllib

from curmulti.measure import harmonics
from curmulti.measure.guard import RAIL_MARGIN_V
from curmulti.measure.readings import MeasureError, assignments, post, read_text

SIZES = os.path.join(os.path.dirname(__file__), "..", "sizing", "sizes.toml")

FREQUENCY = 10e3
SETTLE = 100e-6

# Columns of the record: the two inputs, and the current of each output (A sunk at PL, B sourced at NL)
INPUTS = ("v(ina)", "v(inb)")
BRANCHES = {"a": "i(vpl)", "b": "i(vnl)"}
BRANCH_POINTS = {"a": "vpl#branch", "b": "vnl#branch"}

# A branch at rest outside this band of the sizing's typical reference runs from a reference
# that has not started, or has started wrong
BRANCH_BAND = (0.5, 2.0)


def predicted_branch_ua(path=SIZES):
    """The follower's branch current that the sizing predicts at tt_27: the reference current."""
    with open(path, "rb") as handle:
        return tomllib.load(handle)["predicted"]["reference_ua_tt_27"]


def operating_point(path, predicted_ua):
    """Refuse an operating point with a node past a rail or a branch outside its band."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].strip() != "bench gm":
        raise MeasureError(f"{path}: does not begin with 'bench gm'")
    found = assignments(lines[1:], path)
    if "vdd" not in found:
        raise MeasureError(f"{path}: no node vdd")
    vdd = found["vdd"]
    for name, value in found.items():
        if not name.endswith("#branch") and not -RAIL_MARGIN_V <= value <= vdd + RAIL_MARGIN_V:
            raise MeasureError(f"node {name} at {value:.4f} V, outside the rails")
    low, high = (bound * predicted_ua for bound in BRANCH_BAND)
    for side, name in BRANCH_POINTS.items():
        if name not in found:
            raise MeasureError(f"{path}: no branch current {name}")
        current = found[name] * 1e6
        if not low <= current <= high:
            raise MeasureError(f"branch {side.upper()} at rest carries {current:.3f} uA, "
                               f"outside {low:.2f} to {high:.2f} uA")


def modulation(values):
    """Peak deviation of a current from its mean over whole periods, over that mean."""
    mean = values.mean()
    if mean <= 0:
        raise MeasureError(f"a branch's mean current is {mean:.3g} A, not positive")
    return float(max(values.max() - mean, mean - values.min()) / mean)


def figures(run_folder, predicted_ua=None):
    """Every figure of one run, as name to a number or a failure's reason."""
    operating_point(f"{run_folder}/op_points.txt",
                    predicted_branch_ua() if predicted_ua is None else predicted_ua)
    record = harmonics.table(f"{run_folder}/gm_points.txt", (*INPUTS, *BRANCHES.values()))
    window, count = harmonics.periods(record["time"], FREQUENCY, SETTLE)

    # Differential input and output over the whole periods; the last sample repeats the first
    drive = (record[INPUTS[0]] - record[INPUTS[1]])[window]
    output = (record[BRANCHES["a"]] - record[BRANCHES["b"]])[window]
    voltage = harmonics.phasors(drive, count)[1]
    current = harmonics.phasors(output, count)[1]
    results = {"gm_us": float(-(current / voltage).real * 1e6)}
    thd = float(harmonics.thd_db(output, count))
    mods = {side: modulation(record[name][window]) for side, name in BRANCHES.items()}
    clipped = [side.upper() for side, value in mods.items() if value >= 1]

    # A branch that reaches cut-off leaves the follower's operating region
    if clipped:
        results["gm_thd_db"] = (f"branch {' and '.join(clipped)} cut off, peak modulation "
                                f"{max(mods.values()):.3f}; THD {thd:.2f} dB")
    else:
        results["gm_thd_db"] = thd
    for side, value in mods.items():
        results[f"branch_mod_{side}"] = value
    return results


if __name__ == "__main__":
    sys.exit(post("gm", figures, sys.argv))
