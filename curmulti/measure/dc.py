"""DC bench post: quiescent current and the current into X."""

import re
import sys

from curmulti.measure.guard import Guard
from curmulti.measure.readings import OCTAVE_GAINS, MeasureError, number, post, read_text

POINT = re.compile(r"point g(\d+) supply_ua (\S+) x_ua (\S+)")


def points(path):
    """Supply current and current into X, in uA, by gain."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].strip() != "bench dc":
        raise MeasureError(f"{path}: does not begin with 'bench dc'")
    found = {}
    for line in lines[1:]:
        match = POINT.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"{path}: unparsed line '{line.strip()}'")
        gain = int(match.group(1))
        if gain in found:
            raise MeasureError(f"{path}: point g{gain} appears twice")
        found[gain] = (number(match.group(2), f"G = {gain} supply"),
                       number(match.group(3), f"G = {gain} current into X"))
    return found


def figures(run_folder):
    """Every figure of one run, as name to a number or a failure's reason."""
    guard = Guard(run_folder, "dc")
    found = points(f"{run_folder}/dc_points.txt")
    results = {}
    for gain in OCTAVE_GAINS:
        reason = guard.failure(gain) or (None if gain in found else f"no point for G = {gain}")
        if gain == 64:
            results["iq_g64_ua"] = reason or found[gain][0]
        results[f"ix_g{gain}_ua"] = reason or found[gain][1]
    return results


if __name__ == "__main__":
    sys.exit(post("dc", figures, sys.argv))
