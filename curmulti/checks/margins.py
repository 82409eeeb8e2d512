"""Saturation margins of the signal path."""

import argparse
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from curmulti import spice, tech
from curmulti.blocks.sheets import TOP_NODES
from curmulti.measure.guard import Guard
from curmulti.measure.readings import GAINS, OCTAVE_GAINS, MeasureError, number, read_text
from curmulti.sizing import corners

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), "..", ".."))
GUARD = os.path.join(ROOT, "xschem", "tb", "guard.spice")
BENCH = "margins"
TOP = "curmulti"

# Least |vds| - |vdsat| of a signal-path device, V
LIMIT_V = 0.050

# Bench nets of the top's ports
BENCH_NETS = {"x": "x", "b0": "b0", "b1": "b1", "b2": "b2", "vdd": "vdd", "vss": "0"}

# Mirror-bank groups: X-side units, and the code bit that turns each on
UNITS = {"a": 7, "b": 8, "c": 16, "d": 32}
BITS = {"b": 0, "c": 1, "d": 2}

# Mirror-bank devices by role
UNIT = re.compile(r"xm[pn]xc?_([a-d])_\d+")
LINE = re.compile(r"xm[pn]dc?_\d+|xm[pn]nc?")
SWITCH = re.compile(r"xm(?:sp|up|sn|gs|gb|dn|ip|in)\d+")

# A judged device carries at least ON_CURRENT, a unit of an off group at most OFF_CURRENT, A
ON_CURRENT = 50e-9
OFF_CURRENT = 1e-9

# The model's vds agrees with its node voltages within this, V
NODE_TOLERANCE = 0.002

# Supply and X against the corner's, V
SUPPLY_TOLERANCE = 1e-3

QUANTITIES = ("vds", "vdsat", "id")
VALUE = re.compile(r"^\s*((?:vds|vdsat|id)_\d+_\d+)\s*=\s*(.*?)\s*$")


class MarginError(MeasureError):
    """A corner whose margins can't be judged."""


@dataclass(frozen=True)
class Device:
    block: str
    name: str
    kind: str
    drain: str
    source: str
    group: str = ""

    @property
    def path(self):
        return f"{self.block}.{self.name}"

    def vector(self, quantity):
        return f"@m.xdut.{self.block}.{self.name}.m{tech.DEVICES[self.kind]}[{quantity}]"

    def on(self, gain):
        return not self.group or self.group in groups_on(gain)


@dataclass(frozen=True)
class Reading:
    device: Device
    gain: int
    vds: float
    vdsat: float
    current: float

    @property
    def margin(self):
        # Take both as magnitudes: ngspice 45 reports a pfet's vds and vdsat positive, not
        # with the negative sign of the pfet convention
        return abs(self.vds) - abs(self.vdsat)


@dataclass
class Result:
    corner: str
    readings: list = field(default_factory=list)
    least: Reading = None
    under: list = field(default_factory=list)
    failure: str = ""
    seconds: float = 0.0

    @property
    def passed(self):
        return not self.failure and self.least is not None and not self.under

    def line(self):
        if self.failure:
            return f"margins {self.corner}: FAIL, {self.failure}"
        where = (f"least {self.least.margin:.4f} V at {self.least.device.path}, "
                 f"G = {self.least.gain}")
        if self.under:
            return (f"margins {self.corner}: FAIL, {where}, under {LIMIT_V:.3f} V "
                    f"({len(self.under)} of {len(self.readings)} readings under)")
        return f"margins {self.corner}: {where}"


def groups_on(gain):
    if gain not in GAINS:
        raise MarginError(f"G = {gain} is not 8 * (code + 1) for a code of 0 to 7")
    code = gain // 8 - 1
    return {"a"} | {group for group, bit in BITS.items() if code >> bit & 1}


# Netlist

def subcircuits(text):
    """The netlist's subcircuits, as name to (ports, instances); all names lower case."""
    found, current = {}, None
    for line in spice.logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x"):
            positional = []
            for word in words:
                if "=" in word:
                    break
                positional.append(word)
            found[current][1].append((positional[0], positional[1:-1], positional[-1]))
    return found


def instance_of(cells, top, name):
    """The nets and subcircuit of one instance of the top."""
    for instance, nets, cell in cells[top][1]:
        if instance == name:
            if cell not in cells:
                raise MarginError(f"{top}.{name}: no subcircuit {cell} in the netlist")
            return nets, cell
    raise MarginError(f"{top} has no instance {name}")


def signal_devices(text):
    """The signal-path MOSFETs of the gm_cell and the mirror bank, with their bench nodes."""
    cells = subcircuits(text)
    if TOP not in cells:
        raise MarginError(f"no subcircuit {TOP} in the netlist")
    ports = cells[TOP][0]
    unknown = [port for port in ports if port not in BENCH_NETS]
    if unknown:
        raise MarginError(f"{TOP} has ports the bench does not drive: {', '.join(unknown)}")
    kinds = {model: kind for kind, model in tech.DEVICES.items() if "fet" in kind}

    devices = []
    for block in ("xgm", "xbank"):
        nets, cell = instance_of(cells, TOP, block)
        inner = cells[cell][0]
        if len(nets) != len(inner):
            raise MarginError(f"{TOP}.{block}: {len(nets)} nets on {len(inner)} ports of {cell}")

        def node(net):
            if net in inner:
                outer = nets[inner.index(net)]
                return BENCH_NETS[outer] if outer in ports else f"xdut.{outer}"
            return f"xdut.{block}.{net}"

        for name, pins, model in cells[cell][1]:
            if "fet" not in model:
                continue
            if model not in kinds:
                raise MarginError(f"{block}.{name}: model {model} is not nfet_01v8 or pfet_01v8")
            if len(pins) != 4:
                raise MarginError(f"{block}.{name}: {len(pins)} nets, expected 4")

            # Sort the bank's devices by role
            group = ""
            if block == "xbank":
                unit = UNIT.fullmatch(name)
                if SWITCH.fullmatch(name):
                    continue
                if unit:
                    group = unit.group(1)
                elif not LINE.fullmatch(name):
                    raise MarginError(f"{block}.{name}: neither a signal-path nor a switch device")

            # ngspice can't reach the model of an instance whose name has brackets
            if re.search(r"[\[\]]", name):
                raise MarginError(f"{block}.{name}: ngspice reads no vector of a name with brackets")
            devices.append(Device(block, name, kinds[model], node(pins[0]), node(pins[2]), group))

    # Check each group against its binary weight
    for group, count in UNITS.items():
        for prefix in ("xmpx", "xmpxc", "xmnx", "xmnxc"):
            found = sum(1 for device in devices
                        if device.group == group and device.name.startswith(f"{prefix}_"))
            if found != count:
                raise MarginError(f"mirror bank group {group.upper()}: {found} {prefix} devices, "
                                  f"expected {count}")
    return devices


def core_text(text):
    """The netlist's text for a deck, without an .end that would close the deck early."""
    return "\n".join(line for line in text.splitlines() if line.strip().lower() != ".end")


# Deck and run

def deck(corner, text, devices):
    """The deck of one corner: the four octave codes, an op and the guard at each."""
    cells = subcircuits(text)
    pins = " ".join(BENCH_NETS[port] for port in cells[TOP][0])
    lines = [f"* Saturation margins at {corner.name}"] + corners.model_lines(corner)
    lines += ["", "* Core", core_text(text), "",
              "* Bench", f"xdut {pins} {TOP}", "VDD vdd 0 {vdd}", "VX x 0 {vdd/2}",
              "VB0 b0 0 0", "VB1 b1 0 0", "VB2 b2 0 0", ""]

    control = [".control", "set num_threads=1", f"set node_n = {TOP_NODES[0]}", f"set node_vref = {TOP_NODES[1]}",
               f"echo bench {BENCH} > op_points.txt"]
    for gain in OCTAVE_GAINS:
        code = gain // 8 - 1
        control.append(f"* G = {gain}")
        for bit in range(3):
            control.append(f"alter vb{bit} dc = {corner.vdd if code >> bit & 1 else 0:g}")
        control += [f"let gain = 8*({code}+1)", "set gain_v = $&gain", "op", f".include {GUARD}"]

        # Read every signal-path device, the off ones too for their current
        names = []
        for index, device in enumerate(devices):
            for quantity in QUANTITIES:
                vector = f"{quantity}_{gain}_{index}"
                control.append(f"let {vector} = {device.vector(quantity)}")
                names.append(vector)
        for start in range(0, len(names), 24):
            control.append("print " + " ".join(names[start:start + 24]))
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def simulate(folder, text):
    """Run a deck in its folder and keep ngspice's output in run.log; fail on any error line."""
    try:
        stdout, errors, output = spice.run(BENCH, text, folder)
    except spice.SpiceError as error:
        raise MarginError(str(error)) from None
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(output)
    if errors:
        raise MarginError(f"ngspice: {errors[0]}")


# Reading and judging

def printed(text):
    """The values that a deck printed, by vector name."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            name, value = match.groups()
            if name in found:
                raise MarginError(f"{name} printed twice")
            found[name] = number(value, name)
    return found


def voltage(nodes, name, gain):
    if name == "0":
        return 0.0
    if name not in nodes:
        raise MarginError(f"no node {name} in the operating point at G = {gain}")
    return nodes[name]


def corner_readings(folder, devices, vdd):
    """The readings of the judged devices at every octave code of one run folder."""
    guard = Guard(folder, BENCH)
    values = printed(read_text(os.path.join(folder, "run.log")))
    readings = []
    for gain in OCTAVE_GAINS:
        reason = guard.failure(gain)
        if reason:
            raise MarginError(f"operating point refused, {reason}")

        # Check the bench drove what the corner asks
        nodes = guard.points[gain]
        for name, level in (("vdd", vdd), ("x", vdd / 2)):
            if abs(voltage(nodes, name, gain) - level) > SUPPLY_TOLERANCE:
                raise MarginError(f"V({name}) = {nodes[name]:.4f} V at G = {gain}, "
                                  f"expected {level:g} V")

        for index, device in enumerate(devices):
            figures = []
            for quantity in QUANTITIES:
                name = f"{quantity}_{gain}_{index}"
                if name not in values:
                    raise MarginError(f"ngspice printed no {quantity} of {device.path} "
                                      f"at G = {gain}")
                figures.append(values[name])
            reading = Reading(device, gain, *figures)

            # Tie the model's figures to this device's own nodes
            across = voltage(nodes, device.drain, gain) - voltage(nodes, device.source, gain)
            if abs(abs(across) - abs(reading.vds)) > NODE_TOLERANCE:
                raise MarginError(f"{device.path} at G = {gain}: vds {reading.vds:.4f} V, but its "
                                  f"nodes are {across:.4f} V apart")

            current = abs(reading.current)
            if device.on(gain):
                if current < ON_CURRENT:
                    raise MarginError(f"{device.path} carries {current:.3g} A at G = {gain}, "
                                      f"no signal current")
                readings.append(reading)
            elif current > OFF_CURRENT:
                raise MarginError(f"{device.path} carries {current:.3g} A at G = {gain}, "
                                  f"where its group {device.group.upper()} is off")
    return readings


def judge(readings):
    """The least reading, and every reading under the limit."""
    if not readings:
        raise MarginError("no readings to judge")
    least = min(readings, key=lambda reading: reading.margin)
    return least, [reading for reading in readings if reading.margin < LIMIT_V]


def write_margins(path, readings):
    with open(path, "w") as handle:
        handle.write(f"{'gain':>4}  {'device':<20} {'kind':<9} {'vds':>9} {'vdsat':>9} "
                     f"{'margin':>9} {'id_ua':>9}\n")
        for reading in sorted(readings, key=lambda reading: reading.margin):
            handle.write(f"{reading.gain:>4}  {reading.device.path:<20} "
                         f"{reading.device.kind:<9} {reading.vds:>9.4f} {reading.vdsat:>9.4f} "
                         f"{reading.margin:>9.4f} {reading.current * 1e6:>9.4f}\n")


def run_corner(corner, outdir, text, devices):
    """Simulate and judge one corner in outdir/margins/CORNER."""
    start = time.monotonic()
    result = Result(corner.name)
    folder = os.path.join(outdir, "margins", corner.name)
    try:
        # Start from an empty folder, so that no file of an earlier run is read
        if os.path.lexists(folder):
            shutil.rmtree(folder)
        os.makedirs(folder)
        simulate(folder, deck(corner, text, devices))
        result.readings = corner_readings(folder, devices, corner.vdd)
        result.least, result.under = judge(result.readings)
        write_margins(os.path.join(folder, "margins.txt"), result.readings)
    except (MeasureError, corners.CornerError, OSError) as error:
        result.failure = str(error)
    result.seconds = time.monotonic() - start
    return result


def write_summary(path, results):
    with open(path, "w") as handle:
        handle.write(f"{'corner':<16} {'least_v':>8}  {'device':<20} {'gain':>4}  result\n")
        for result in results:
            if result.failure:
                handle.write(f"{result.corner:<16} {'-':>8}  {'-':<20} {'-':>4}  "
                             f"FAIL: {result.failure}\n")
                continue
            least = result.least
            handle.write(f"{result.corner:<16} {least.margin:>8.4f}  {least.device.path:<20} "
                         f"{least.gain:>4}  {'pass' if result.passed else 'FAIL'}\n")


def select(names):
    """Every corner the sizing knows, or the named ones of them."""
    if not names:
        return corners.everything()
    known = {corner.name: corner for corner in corners.everything()}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise MarginError(f"unknown corner {', '.join(unknown)}; known: {', '.join(known)}")
    return [known[name] for name in dict.fromkeys(names)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m curmulti.checks.margins")
    parser.add_argument("outdir", nargs="?", default="build")
    parser.add_argument("--corner", action="append", help="corner to run, repeatable; "
                        "the specification's 15 and the sizing's crossings by default")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    start = time.monotonic()

    # Read the signal path from the built netlist
    path = os.path.join(options.outdir, "netlist", f"{TOP}.spice")
    try:
        chosen = select(options.corner)
        if not os.path.isfile(path):
            raise MarginError(f"{path} missing; build it with python3 -m curmulti.build build")
        text = read_text(path)
        devices = signal_devices(text)
    except (MeasureError, corners.CornerError) as error:
        print(f"margins: FAIL, {error}", flush=True)
        return 1
    print(f"margins: {len(devices)} signal-path devices of {path}, {len(chosen)} corners, "
          f"{options.jobs} at a time", flush=True)

    # Run the corners, printing each as it ends
    os.makedirs(os.path.join(options.outdir, "margins"), exist_ok=True)
    summary = os.path.join(options.outdir, "margins", "summary.txt")
    if os.path.lexists(summary):
        os.remove(summary)
    results = {}

    def one(corner):
        results[corner.name] = run_corner(corner, options.outdir, text, devices)
        print(f"{results[corner.name].line()} ({results[corner.name].seconds:.1f} s)",
              flush=True)

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        list(pool.map(one, chosen))
    ordered = [results[corner.name] for corner in chosen]
    write_summary(summary, ordered)

    # Sum up
    seconds = time.monotonic() - start
    failed = [result.corner for result in ordered if not result.passed]
    if failed:
        print(f"margins: FAIL, {len(failed)} of {len(ordered)} corners: {', '.join(failed)} "
              f"({seconds:.1f} s)", flush=True)
        return 1
    least = min((result.least for result in ordered), key=lambda reading: reading.margin)
    corner = next(result.corner for result in ordered if result.least is least)
    print(f"margins: pass, least {least.margin:.4f} V at {corner}, {least.device.path}, "
          f"G = {least.gain}, limit {LIMIT_V:.3f} V ({seconds:.1f} s)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
