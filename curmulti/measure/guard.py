"""Operating-point guard of the core."""

import re

from curmulti.blocks.sheets import TOP_NODES
from curmulti.measure.readings import MeasureError, assignments, number, read_text, split_points

# Largest |V(N) - VREF| at a true operating point, V (design review S6)
GUARD_LIMIT_V = 0.2

# Reach of a node past either rail, V
RAIL_MARGIN_V = 0.010

# Largest disagreement of the guard line with the nodes that it was taken from, V
AGREEMENT_V = 0.001

GUARD_LINE = re.compile(r"^guard_g(\d+)\s*=\s*(\S+)\s*$")


def guard_lines(log_text):
    """The guard lines of an ngspice log, as gain to |V(N) - VREF|."""
    found = {}
    for line in log_text.splitlines():
        match = GUARD_LINE.match(line.strip())
        if match:
            gain = int(match.group(1))
            if gain in found:
                raise MeasureError(f"guard line g{gain} appears twice")
            found[gain] = number(match.group(2), f"guard line g{gain}")
    return found


def node_voltages(lines, gain):
    """Node voltages of one op_points block; branch currents are left out."""
    found = assignments(lines, f"point g{gain}")
    return {name: value for name, value in found.items() if not name.endswith("#branch")}


class Guard:
    """The guard's verdict at each code of one run."""

    def __init__(self, run_folder, bench, nodes=TOP_NODES):
        self.n, self.vref = nodes
        self.lines = guard_lines(read_text(f"{run_folder}/run.log"))
        path = f"{run_folder}/op_points.txt"
        self.points = {gain: node_voltages(lines, gain)
                       for gain, lines in split_points(read_text(path), bench, path).items()}

    def require(self, gain):
        """Raise the reason why a figure at this gain must not be read, if there is one."""
        reason = self.failure(gain)
        if reason:
            raise MeasureError(reason)

    def failure(self, gain):
        """Why a figure at this gain must not be read, or None."""
        if gain not in self.lines:
            return f"no guard line for G = {gain}"
        if gain not in self.points:
            return f"no operating point for G = {gain}"
        nodes = self.points[gain]
        for name in ("vdd", self.n, self.vref):
            if name not in nodes:
                return f"no node {name} at G = {gain}"
        offset = self.lines[gain]
        if abs(offset - abs(nodes[self.n] - nodes[self.vref])) > AGREEMENT_V:
            return f"guard line for G = {gain} disagrees with its nodes"
        if offset > GUARD_LIMIT_V:
            return f"|V(N) - VREF| = {offset:.3f} V at G = {gain}, over {GUARD_LIMIT_V} V"
        vdd = nodes["vdd"]
        for name, value in nodes.items():
            if value < -RAIL_MARGIN_V or value > vdd + RAIL_MARGIN_V:
                return f"node {name} at {value:.4f} V, outside the rails at G = {gain}"
        return None
