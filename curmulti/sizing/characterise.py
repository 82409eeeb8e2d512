"""Device characterisation with the kit's models."""

import argparse
import csv
import math
import os
import re
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

from curmulti import spice, tech
from curmulti.sizing import corners, devices

# MOS grid
WIDTH = 4.0
LENGTHS = (0.5, 1.0, 2.0, 4.0)
CASCODE = (0.5, 0.3)            # length (um) and vsb (V) of the cascode curve
VDS = 0.45
DENSITIES = (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0)   # Id * L / W, uA

# The gate sweep runs past the 1.8 V supply, because pfet_01v8 needs up to about 2.1 V of
# vsg for the highest densities at the slow corners
SWEEP = (0.0, 2.5, 0.001)

# The op current must land on its density within this, or the interpolation went wrong
CURRENT_TOLERANCE = 0.01

# Passives
RESISTOR_WIDTHS = (0.35, 0.69, 1.41)
RESISTOR_LENGTH = 10.0
RESISTOR_VOLTAGE = 0.1
MIM_SIDE = 10.0
FREQUENCY = 1e6

LOAD_CHECK = os.path.join(devices.FOLDER, "load_check.csv")
KINDS = ("nfet_01v8", "pfet_01v8")

FIGURE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)
INSTANCE = re.compile(r"\bm\.x(\d+)\.m", re.IGNORECASE)


class CharacterisationError(RuntimeError):
    """An ngspice run failed or gave figures that cannot be used."""


def number(value):
    return f"{value:.5g}"


def exact(value):
    return f"{value:.10g}"


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def sign(device):
    return -1 if device.startswith("pfet") else 1


def biases():
    """Return the (device, l, vsb) curves in table order."""
    curves = []
    for device in KINDS:
        for length in LENGTHS:
            curves.append((device, length, 0.0))
            if length == CASCODE[0]:
                curves.append((device, length, CASCODE[1]))
    return curves


def probe(index, device, name):
    return f"@m.x{index}.m{tech.DEVICES[device]}[{name}]"


def deck(corner):
    """Write the characterisation deck of one corner."""
    curves = biases()
    lines = [f"* Device characterisation at {corner.name}"]
    lines += corners.model_lines(corner)
    lines += [".option seed=1", "", "* Gate sweep, shared by every device", "Vsweep sweep 0 0"]

    # Bias each device from its own drain, gate offset and body sources
    for index, (device, length, vsb) in enumerate(curves, 1):
        polarity = sign(device)
        lines += [
            f"* {device}, l = {length:g} um, vsb = {vsb:g} V",
            f"Vd{index} d{index} 0 {polarity * VDS:g}",
            f"E{index} o{index} 0 sweep 0 {polarity}",
            f"Vg{index} g{index} o{index} 0",
            f"Vb{index} b{index} 0 {-polarity * vsb:g}",
            f"X{index} d{index} g{index} 0 b{index} {tech.DEVICES[device]} "
            f"w={WIDTH:g} l={length:g} nf=1",
        ]

    # Hold each resistor at a fixed voltage and drive the capacitor
    lines.append("* Passives")
    for index, width in enumerate(RESISTOR_WIDTHS, 1):
        lines += [f"VR{index} r{index} 0 {RESISTOR_VOLTAGE:g}",
                  f"XR{index} r{index} 0 0 {tech.DEVICES['res_high_po']} "
                  f"w={width:g} l={RESISTOR_LENGTH:g}"]
    lines += ["VC c 0 dc 0 ac 1",
              f"XC c 0 {tech.DEVICES['cap_mim_m3_1']} w={MIM_SIDE:g} l={MIM_SIDE:g}"]

    # Find each density's vgs on the sweep, in log of the current
    start, stop, step = SWEEP
    control = [".control", "set num_threads=1", "set numdgt=9",
               f"dc Vsweep {start:g} {stop:g} {step:g}"]
    for index, (device, length, vsb) in enumerate(curves, 1):
        control.append(f"let lid{index} = ln(abs(i(Vd{index})))")
        for point, density in enumerate(DENSITIES):
            current = density * 1e-6 * WIDTH / length
            control.append(f"meas dc vgs{index}_{point} find v(sweep) when "
                           f"lid{index}={math.log(current):.9g}")

    # Evaluate each density in saturation and with the drain on the source
    control.append("alter Vsweep dc = 0")
    for point in range(len(DENSITIES)):
        control.append("setplot dc1")
        for index, (device, _, _) in enumerate(curves, 1):
            negative = "-" if sign(device) < 0 else ""
            control.append(f"alter Vg{index} dc = {negative}vgs{index}_{point}")
        for state in ("sat", "off"):
            for index, (device, _, _) in enumerate(curves, 1):
                drain = sign(device) * VDS if state == "sat" else 0
                control.append(f"alter Vd{index} dc = {drain:g}")
            control.append("op")
            names = []
            for index, (device, _, _) in enumerate(curves, 1):
                # BSIM4's cgg leaves out the overlap and fringe capacitance, which ngspice
                # reports apart as cgso, cgdo and cgbo, so add them for the total
                total = " + ".join(probe(index, device, name)
                                   for name in ("cgg", "cgso", "cgdo", "cgbo"))
                found = {"cgg": total, "vds": probe(index, device, "vds")}
                if state == "sat":
                    found.update(id=f"abs(i(Vd{index}))", vg=f"abs(v(g{index}))",
                                 gm=probe(index, device, "gm"), gds=probe(index, device, "gds"),
                                 vth=probe(index, device, "vth"),
                                 vdsat=probe(index, device, "vdsat"))
                for name, expression in found.items():
                    vector = f"{name}_{state}_{index}_{point}"
                    control.append(f"let {vector} = {expression}")
                    names.append(vector)
            if point == 0 and state == "sat":
                for index in range(1, len(RESISTOR_WIDTHS) + 1):
                    control.append(f"let res_{index} = {RESISTOR_VOLTAGE:g}/(-i(VR{index}))")
                    names.append(f"res_{index}")
            control.append("print " + " ".join(names))

    control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                f"let mim = -imag(i(VC))/(2*3.141592653589793*{FREQUENCY:g})",
                "print mim", ".endc", ".end"]
    return "\n".join(lines + ["", *control]) + "\n"


def figures(output):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def corner_fields(corner):
    return {"corner": corner.name, "vdd": number(corner.vdd), "temp": number(corner.temp),
            "process": corner.process, "res": corner.res, "cap": corner.cap}


def characterise(corner):
    """Run one corner and return its device rows and passive rows."""
    with tempfile.TemporaryDirectory(prefix=f"characterise_{corner.name}_") as folder:
        output, errors, _ = spice.run(corner.name, deck(corner), folder)
    if errors:
        # Name the curve and density of a failed measurement
        for line in errors:
            missed = re.search(r"\bvgs(\d+)_(\d+)\b", line)
            if missed:
                device, length, vsb = biases()[int(missed.group(1)) - 1]
                density = DENSITIES[int(missed.group(2))]
                raise CharacterisationError(
                    f"{corner.name}: {device}, l = {length:g} um, vsb = {vsb:g} V does not reach "
                    f"{density:g} uA between vgs {SWEEP[0]:g} and {SWEEP[1]:g} V ({line})")
        raise CharacterisationError(f"{corner.name}: {errors[0]}")
    found = figures(output)

    def value(name):
        if name not in found:
            raise CharacterisationError(f"{corner.name}: ngspice printed no {name}")
        if not math.isfinite(found[name]):
            raise CharacterisationError(f"{corner.name}: {name} is {found[name]}")
        return found[name]

    rows = []
    for index, (device, length, vsb) in enumerate(biases(), 1):
        for point, density in enumerate(DENSITIES):
            key = f"{index}_{point}"
            where = f"{corner.name}: {device}, l = {length:g} um, vsb = {vsb:g} V, {density:g} uA"
            current = value(f"id_sat_{key}")
            target = density * 1e-6 * WIDTH / length
            if abs(current / target - 1) > CURRENT_TOLERANCE:
                raise CharacterisationError(f"{where}: op current {current:.4g} A is not the "
                                            f"density's {target:.4g} A")

            # Check the op figures are this point's, and not left over from the last op
            cgg, cgg0 = value(f"cgg_sat_{key}"), value(f"cgg_off_{key}")
            if not (cgg > 0 and cgg0 > 0):
                raise CharacterisationError(f"{where}: gate capacitance {cgg:.4g} or {cgg0:.4g} F "
                                            f"is not positive")
            if cgg == cgg0:
                raise CharacterisationError(f"{where}: cgg is the same at vds = 0, stale figure")
            drains = abs(value(f"vds_sat_{key}")), abs(value(f"vds_off_{key}"))
            if abs(drains[0] - VDS) > 0.02 or drains[1] > 1e-3:
                raise CharacterisationError(f"{where}: the device's vds is not the applied one")

            gm, gds = value(f"gm_sat_{key}"), value(f"gds_sat_{key}")
            if not (gm > 0 and gds > 0):
                raise CharacterisationError(f"{where}: gm {gm:.4g} or gds {gds:.4g} S is not "
                                            f"positive")
            area = WIDTH * length
            rows.append(corner_fields(corner) | {
                "device": device, "l_um": number(length), "w_um": number(WIDTH),
                "vsb": number(vsb), "density_ua": number(density),
                "id_ua": number(current * 1e6), "vgs": number(value(f"vg_sat_{key}")),
                "vth": number(abs(value(f"vth_sat_{key}"))),
                "vdsat": number(abs(value(f"vdsat_sat_{key}"))),
                "gm_id": number(gm / current), "va": number(current / gds),
                "cgg_ff_um2": number(cgg * 1e15 / area),
                "cgg0_ff_um2": number(cgg0 * 1e15 / area)})

    passives = []
    for index, width in enumerate(RESISTOR_WIDTHS, 1):
        resistance = value(f"res_{index}")
        if not resistance > 0:
            raise CharacterisationError(f"{corner.name}: res_high_po w = {width:g} um reads "
                                        f"{resistance:.4g} ohm")
        passives.append(corner_fields(corner) | {
            "device": "res_high_po", "w_um": number(width), "l_um": number(RESISTOR_LENGTH),
            "value": number(resistance / 1e3), "unit": "kohm"})
    capacitance = value("mim")
    if not capacitance > 0:
        raise CharacterisationError(f"{corner.name}: cap_mim_m3_1 reads {capacitance:.4g} F")
    passives.append(corner_fields(corner) | {
        "device": "cap_mim_m3_1", "w_um": number(MIM_SIDE), "l_um": number(MIM_SIDE),
        "value": number(capacitance * 1e15), "unit": "fF"})
    return rows, passives


def write_csv(path, comment, columns, rows):
    with open(path, "w", newline="") as handle:
        handle.write(comment + "\n")
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def select(names):
    """Return the corners of everything() named in a comma list, or all of them."""
    every = corners.everything()
    if not names:
        return every
    wanted = [name.strip() for name in names.split(",") if name.strip()]
    known = {corner.name: corner for corner in every}
    unknown = [name for name in wanted if name not in known]
    if unknown or not wanted:
        raise SystemExit(f"characterise: unknown corner {', '.join(unknown) or names!r}; "
                         f"known: {', '.join(known)}")
    return [known[name] for name in wanted]


def run_corners(work, chosen, jobs):
    """Run work on every corner, jobs at a time, printing one line a corner as each ends.

    Return the results in corner order and the failures.
    """
    results, failures = {}, []

    def one(corner):
        start = time.monotonic()
        try:
            results[corner.name] = work(corner)
            summary = describe(results[corner.name])
        except (CharacterisationError, spice.SpiceError, corners.CornerError) as error:
            failures.append(str(error))
            summary = f"FAILED, {error}"
        print(f"{corner.name}: {summary} ({time.monotonic() - start:.1f} s)", flush=True)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, chosen))
    return [results[corner.name] for corner in chosen if corner.name in results], failures


def describe(result):
    if isinstance(result, tuple):
        rows, passives = result
        return f"{len(rows)} MOS points, {len(passives)} passives"
    failed = sum(1 for row in result if row["result"] != "ok")
    return f"{len(result) - failed} of {plural(len(result), 'size')} load"


# Load check of chosen sizes

def read_sizes(path):
    """Return the distinct (kind, w, l, fingers) of the MOS devices of a sizes file."""
    try:
        with open(path, "rb") as handle:
            sizes = tomllib.load(handle)
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"characterise: {path}: {error}")
    tables = sizes.get("device", {})
    if not isinstance(tables, dict):
        raise SystemExit(f"characterise: {path}: device is not a table of [device.NAME] tables")

    found = []
    for name, table in tables.items():
        if not isinstance(table, dict) or table.get("kind") not in KINDS:
            continue
        values = []
        for key in ("w", "l", "fingers", "multiplier"):
            value = table.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise SystemExit(f"characterise: {path}: device.{name} has no positive {key}")
            values.append(value)
        if int(values[2]) != values[2]:
            raise SystemExit(f"characterise: {path}: device.{name} fingers is not whole")
        size = (table["kind"], float(values[0]), float(values[1]), int(values[2]))
        if size not in found:
            found.append(size)
    if not found:
        raise SystemExit(f"characterise: {path}: no nfet_01v8 or pfet_01v8 device")
    return found


def load_deck(corner, sizes):
    """Write a deck that holds each size diode-connected across the corner's supply."""
    lines = [f"* Load check at {corner.name}"] + corners.model_lines(corner)
    lines += [".option seed=1", ""]
    for index, (kind, w, l, fingers) in sizes:
        drain = "{vdd}" if sign(kind) > 0 else "{-vdd}"
        lines += [f"Vd{index} d{index} 0 {drain}",
                  f"X{index} d{index} d{index} 0 0 {tech.DEVICES[kind]} w={exact(w)} l={exact(l)} "
                  f"nf={fingers}"]
    names = " ".join(f"i(Vd{index})" for index, _ in sizes)
    lines += ["", ".control", "set num_threads=1", "op", f"print {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def first_error(errors):
    # Skip the line-number header that precedes ngspice's message on a bad instance
    for line in errors:
        if not line.startswith("Error on line"):
            return line
    return errors[0]


def load_check(corner, sizes):
    """Return one result row per size at a corner.

    The first bad device stops an ngspice run, so a deck that fails is run again without the
    device that its error names, until the rest load or no device is named.
    """
    verdicts = {}
    remaining = list(enumerate(sizes, 1))
    with tempfile.TemporaryDirectory(prefix=f"load_check_{corner.name}_") as folder:
        for attempt in range(len(sizes)):
            output, errors, text = spice.run(f"{corner.name}_{attempt}",
                                               load_deck(corner, remaining), folder)
            if not errors:
                found = figures(output)
                for index, _ in remaining:
                    current = found.get(f"i(vd{index})")
                    ok = current is not None and math.isfinite(current) and current != 0
                    verdicts[index] = "ok" if ok else "no current printed"
                break
            named = {int(match) for match in INSTANCE.findall(text)} & {i for i, _ in remaining}
            if not named:
                for index, _ in remaining:
                    verdicts[index] = first_error(errors)
                break
            for index in named:
                verdicts[index] = first_error(errors)
            remaining = [(index, size) for index, size in remaining if index not in named]
            if not remaining:
                break
    rows = []
    for index, (kind, w, l, fingers) in enumerate(sizes, 1):
        rows.append({"corner": corner.name, "kind": kind, "w": exact(w), "l": exact(l),
                     "fingers": fingers,
                     "result": verdicts.get(index, "not run, the deck stopped first")})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m curmulti.sizing.characterise")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--corners", help="comma list of corners, all of them by default")
    parser.add_argument("--check", metavar="SIZES.toml", help="load check of a sizes file")
    parser.add_argument("--out", help="device table, or with --check the load-check table")
    parser.add_argument("--passives", default=devices.DEFAULT_PASSIVES, help="passive table")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    chosen = select(options.corners)
    start = time.monotonic()

    # Check that every chosen size loads at every corner
    if options.check:
        sizes = read_sizes(options.check)
        out = options.out or LOAD_CHECK
        print(f"characterise: load check of {plural(len(sizes), 'size')} at "
              f"{plural(len(chosen), 'corner')}", flush=True)
        results, failures = run_corners(lambda corner: load_check(corner, sizes), chosen,
                                        options.jobs)
        rows = [row for result in results for row in result]
        bad = [row for row in rows if row["result"] != "ok"]
        comment = (f"# Generated by python3 -m curmulti.sizing.characterise --check "
                   f"{os.path.basename(options.check)}; do not edit.")
        write_csv(out, comment, ("corner", "kind", "w", "l", "fingers", "result"), rows)
        for row in bad:
            print(f"{row['corner']}: {row['kind']} w = {row['w']} l = {row['l']} "
                  f"nf = {row['fingers']}: {row['result']}")
        for failure in failures:
            print(f"FAILED {failure}")
        print(f"characterise: {len(rows) - len(bad)} of {len(sizes) * len(chosen)} loads ok, "
              f"wrote {out} ({time.monotonic() - start:.1f} s)", flush=True)
        return 1 if bad or failures or len(rows) != len(sizes) * len(chosen) else 0

    # Characterise the devices and passives
    out = options.out or devices.DEFAULT_TABLE
    print(f"characterise: {plural(len(chosen), 'corner')}, {options.jobs} at a time", flush=True)
    results, failures = run_corners(characterise, chosen, options.jobs)
    if failures:
        for failure in failures:
            print(f"FAILED {failure}")
        print("characterise: no table written", flush=True)
        return 1
    write_csv(out, devices.COMMENT, devices.COLUMNS,
              [row for rows, _ in results for row in rows])
    write_csv(options.passives, devices.COMMENT, devices.PASSIVE_COLUMNS,
              [row for _, passives in results for row in passives])
    print(f"characterise: wrote {out} and {options.passives} "
          f"({time.monotonic() - start:.1f} s)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
