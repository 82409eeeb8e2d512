"""startup bench post: the reference after each supply waveform, and the start-up current left."""

import os
import re
import sys
import tomllib

from curmulti.blocks.sheets import STARTUP_WAVES
from curmulti.measure.readings import NUMBER, MeasureError, number, post, read_text

SIZES = os.path.join(os.path.dirname(__file__), "..", "sizing", "sizes.toml")

# Waveforms in the order that the bench prints them
WAVES = tuple(name for name, _, _ in STARTUP_WAVES)

# Largest distance of a supply from vdd at the moment it is read, V
SUPPLY_TOLERANCE_V = 0.001

# Below this iref_ratio (the startup row's floor) the reference is not running, so no
# release_ratio is read against it
RUNNING = 0.5

WAVE = re.compile(rf"wave (\S+) read_s ({NUMBER}) level_v (\S+) supply_v (\S+) main_a (\S+) start_a (\S+)")


def predicted(path=SIZES):
    """The sizing's bias-cell supply current at tt_27 in uA, and the branches of reference current in it."""
    with open(path, "rb") as handle:
        found = tomllib.load(handle)["predicted"]
    supply = found["bias_supply_ua"]["tt_27"]
    return supply, supply / found["reference_ua_tt_27"]


def waves(path):
    """Each waveform's reading: supply, vdd, the bias cell's supply current and its start-up current."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0].strip() != "bench startup":
        raise MeasureError(f"{path}: does not begin with 'bench startup'")
    found = {}
    for line in lines[1:]:
        match = WAVE.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"{path}: unparsed line '{line.strip()}'")
        name = match.group(1)
        if name not in WAVES:
            raise MeasureError(f"{path}: unknown waveform {name}")
        if name in found:
            raise MeasureError(f"{path}: waveform {name} appears twice")
        level, supply, main, start = (number(text, f"{name} {what}") for text, what in
                                      zip(match.groups()[2:], ("vdd", "supply", "supply pin", "start-up pin")))
        found[name] = {"level": level, "supply": supply, "main": main, "start": start}
    missing = [name for name in WAVES if name not in found]
    if missing:
        raise MeasureError(f"{path}: no reading for {', '.join(missing)}")
    return found


def ratios(reading, supply_ua, branches):
    """iref_ratio and release_ratio of one waveform, each a number or a failure's reason."""
    if abs(reading["supply"] - reading["level"]) > SUPPLY_TOLERANCE_V:
        reason = f"supply at {reading['supply']:.4f} V against vdd {reading['level']:.4f} V, not settled"
        return reason, reason
    iref = reading["main"] / (supply_ua * 1e-6)
    if iref < RUNNING:
        return iref, f"reference not running, iref_ratio {iref:.4g}"
    if reading["start"] < 0:
        return iref, f"start-up pin current {reading['start']:.3g} A flows out of the pin"
    return iref, reading["start"] / (reading["main"] / branches)


def figures(run_folder, supply_ua=None, branches=None):
    """Both ratios of every waveform, each printed under the row's name and under the waveform's."""
    if supply_ua is None:
        supply_ua, branches = predicted()
    found = waves(f"{run_folder}/startup_points.txt")
    results = []
    for name in WAVES:
        iref, release = ratios(found[name], supply_ua, branches)
        results += [("iref_ratio", iref), ("release_ratio", release),
                    (f"iref_ratio_{name}", iref), (f"release_ratio_{name}", release)]
    return results


if __name__ == "__main__":
    sys.exit(post("startup", figures, sys.argv))
