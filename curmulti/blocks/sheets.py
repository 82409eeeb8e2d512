"""Block symbols, block schematics and benches, typed out."""

import argparse
import os
import sys
import tomllib

from curmulti.blocks.mirror_bank import PINS, PORTS, SIZES, Sheet

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), "..", ".."))
XSCHEM = os.path.join(ROOT, "xschem")
COMMAND = "python3 -m curmulti.blocks.sheets"
BLOCK_VERSION = "3.4.7"
BENCH_VERSION = "3.4.5"

# Pin offsets of the kit's resistor and of xschem's voltage source, beside the bank's
OFFSETS = {**PINS, "res_high_po": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
           "vsource": {"p": (0, -30), "m": (0, 30)}, "isource": {"p": (0, -30), "m": (0, 30)},
           "res": {"P": (0, -30), "M": (0, 30)},
           "vcvs": {"p": (0, -30), "m": (0, 30), "cp": (-40, -20), "cm": (-40, 20)}}
KINDS = {"in": "ipin", "inout": "iopin", "out": "opin"}

# Symbol pins in port order; in on the left, out and inout on the right. The bank's come from its generator.
DIRECTIONS = {kind: direction for direction, kind in KINDS.items()}
SYMBOLS = {
    "cap_array": (("X", "inout"), ("N", "inout"), ("VSS", "inout")),
    "gm_cell": (("VDD", "inout"), ("VSS", "inout"), ("VREF", "in"), ("N", "in"), ("PG", "in"),
                ("PL", "out"), ("NL", "out")),
    "bias": (("VDD", "inout"), ("VSS", "inout"), ("VDDS", "inout"), ("VREF", "out"), ("PG", "out"),
             ("VCP", "out"), ("VCN", "out")),
    "mirror_bank": tuple((name, DIRECTIONS[kind]) for name, kind in PORTS),
    "curmulti": (("X", "inout"), ("B0", "in"), ("B1", "in"), ("B2", "in"), ("VDD", "inout"), ("VSS", "inout")),
}

# Block devices: name, origin, then the nets (MOS: drain, gate, source, body; resistor: ends and body;
# capacitor: top and bottom plates). A resistor of several segments, or a MOS given an inner net, is a chain
# of devices in series through that net.
CELLS = {
    "cap_array": dict(
        corner=(-200, -300), ports=(-200, -200),
        titles=(("Capacitor array with the compensation branch at N", 0.4),),
        devices=(
            ("CMAIN", (0, -100), ("N", "X")),
            ("RCOMP", (200, -100), ("N", "NC", "VSS"), "RC"),
            ("CCOMP", (200, 20), ("NC", "VSS")),
        )),
    "gm_cell": dict(
        corner=(-400, -560), ports=(-400, -460),
        titles=(("Follower pair transconductor, N on side A and VREF on side B", 0.4),
                ("Side A output feeds the PMOS gate line, side B feeds the NMOS gate line through MQD and MQC", 0.3)),
        devices=(
            ("MCA", (0, -300), ("DA", "PG", "VDD", "VDD")),
            ("MIA", (0, -150), ("DA", "N", "SA", "VSS")),
            ("MSA", (0, 0), ("SA", "DA", "VSS", "VSS")),
            ("MOA", (0, 150), ("PL", "DA", "VSS", "VSS")),
            ("RDEG", (250, -150), ("SA", "SB", "VSS"), "RD"),
            ("MCB", (500, -300), ("DB", "PG", "VDD", "VDD")),
            ("MIB", (500, -150), ("DB", "VREF", "SB", "VSS")),
            ("MSB", (500, 0), ("SB", "DB", "VSS", "VSS")),
            ("MOB", (500, 150), ("QD", "DB", "VSS", "VSS")),
            ("MQD", (750, -300), ("QD", "QD", "VDD", "VDD")),
            ("MQC", (950, -300), ("NL", "QD", "VDD", "VDD")),
            ("CDA", (250, 100), ("DA", "VSS")),
            ("CDB", (750, 100), ("DB", "VSS")),
        )),
    "bias": dict(
        corner=(-400, -560), ports=(-400, -460),
        titles=(("Constant-gm reference with start-up, VREF and the cascode biases", 0.4),
                ("The start-up branch draws only from VDDS, so its settled current is read at that pin", 0.3)),
        sections=(((0, -420), "Beta multiplier"),
                  ((450, -420), "VREF, a replica of the follower input over its source level"),
                  ((800, -420), "Cascode biases"),
                  ((0, 150), "Start-up: MST feeds N1 from VDDS until MSS senses the running reference")),
        devices=(
            ("MB3", (0, -300), ("PG", "PG", "VDD", "VDD")),
            ("MB4", (200, -300), ("N1", "PG", "VDD", "VDD")),
            ("MB2", (0, -150), ("PG", "N1", "NR", "VSS")),
            ("MB1", (200, -150), ("N1", "N1", "VSS", "VSS")),
            ("RB", (20, 0), ("NR", "VSS", "VSS"), "RBM"),
            ("MVS", (450, -300), ("VREF", "PG", "VDD", "VDD")),
            ("MVR", (450, -150), ("VREF", "VREF", "VS", "VSS")),
            ("RVR", (470, 0), ("VS", "VSS", "VSS"), "RV"),
            ("MCPB", (800, -300), ("VCP", "VCP", "VDD", "VDD")),
            ("MCPS", (800, -150), ("VCP", "N1", "VSS", "VSS")),
            ("MCNS", (1000, -300), ("VCN", "PG", "VDD", "VDD")),
            ("MCNB", (1000, -150), ("VCN", "VCN", "VSS", "VSS")),
            ("MTR", (0, 300), ("SU", "VSS", "VDDS", "VDDS"), "TR"),
            ("MSS", (250, 300), ("SU", "N1", "VSS", "VSS")),
            ("MST", (450, 300), ("VDDS", "SU", "N1", "VSS")),
        )),
}

# Blocks of the top in netlist order: instance, cell, origin, and the nets that differ from the pin names
TOP_BLOCKS = (
    ("xcap", "cap_array", (0, -400), {}),
    ("xgm", "gm_cell", (0, -150), {}),
    ("xbias", "bias", (0, 150), {"VDDS": "VDD"}),
    ("xbank", "mirror_bank", (600, -150), {"NCOPY": "N"}),
)

# Bench nets of the top's ports and of the nets that a bench reads
BENCH_NETS = {"X": "x", "VDD": "vdd", "VSS": "0", "B0": "b0", "B1": "b1", "B2": "b2", "N": "n", "VREF": "vref",
              "NCOPY": "ncopy"}

# Instance of the top in a bench, and its nets N and VREF as the bench reaches them
DUT = "xdut"
TOP_NODES = tuple(f"{DUT}.{BENCH_NETS[net]}" for net in ("N", "VREF"))

# Bench sources: name, symbol, value, and the nets of its plus and minus pins
SUPPLY = ("VDD", "vsource", '"\\{vdd\\}"', "vdd", "0")
CODE_SOURCES = tuple((f"VB{bit}", "vsource", "0", f"b{bit}", "0") for bit in range(3))


def held(x_value):
    """The supply, an X source of the given value and the code sources."""
    return (SUPPLY, ("VX", "vsource", f'"{x_value}"', "x", "0"), *CODE_SOURCES)


def control(bench, step, codes, steps, appended=True, nodes=TOP_NODES, settle="", before=""):
    """A bench's control script: the shared start, then each code's operating point, guard and steps.

    settle holds lines that run after each code's first operating point and end with the one
    that the guard reads. before holds lines that run once, ahead of the codes.
    """
    lines = [".control", "set num_threads=1"]
    if appended:
        lines += ["set appendwrite", "set wr_singlescale"]
    lines += [f"set node_n = {nodes[0]}", f"set node_vref = {nodes[1]}", f"set bench_points = {bench}_points.txt",
              f"echo bench {bench} > op_points.txt", f"echo bench {bench} > $bench_points", "op",
              "let vdd_level = v(vdd)", "set vdd_v = $&vdd_level"]
    lines += before.splitlines()
    lines += ["", f"* {step}", f"foreach code {' '.join(str(code) for code in codes)}",
              "  .include $ROOT/xschem/tb/code.spice", "  op"]
    lines += [f"  {line}" if line else "" for line in settle.splitlines()]
    lines += ["  .include $ROOT/xschem/tb/guard.spice"]
    return "\n".join(lines + [f"  {line}" if line else "" for line in steps.splitlines()] + ["end", ".endc"])


# Passes of the xdrive bench's trim of its DC source
X_TRIMS = 3

# The DC current into X would move X by a quarter volt through 1 MOhm, so each pass moves VDC by
# the error of X. The error shrinks by about gX times 1 MOhm a pass.
X_TRIM = "\n".join(["", f"* Trim VDC until X sits at vdd/2, {X_TRIMS} passes", f"repeat {X_TRIMS}",
                     "  let vdc_next = v(xdc) - v(x) + $vdd_v / 2", "  alter vdc dc = $&vdc_next", "  op", "end"])


# gm bench: the bias cell feeds PG and VREF, each input swings 0.05 V about VREF in opposite phase,
# and a copy of VREF holds both outputs through ammeters
GM_CELLS = (
    ("xbias", "bias", (0, 150), {"VDD": "vdd", "VSS": "0", "VDDS": "vdd", "VREF": "vref", "PG": "pg",
                                 "VCP": "vcp", "VCN": "vcn"}),
    ("xgm", "gm_cell", (0, -150), {"VDD": "vdd", "VSS": "0", "VREF": "inb", "N": "ina", "PG": "pg",
                                   "PL": "pl", "NL": "nl"}),
)
GM_SOURCES = (
    SUPPLY,
    ("VINA", "vsource", '"dc 0 sin(0 0.05 10k)"', "ina", "vref"),
    ("VINB", "vsource", '"dc 0 sin(0 -0.05 10k)"', "inb", "vref"),
    ("EHOLD", "vcvs", "1", "hold", "0", "vref", "0"),
    ("VPL", "vsource", "0", "hold", "pl"),
    ("VNL", "vsource", "0", "nl", "hold"),
)
GM_CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-5 abstol=1e-14 vntol=1e-9

* Record the operating point for the post's check
echo bench gm > op_points.txt
op
print all >> op_points.txt

* Run two periods at a fixed 50 ns step; the post reads the second
tran 50n 200u 0 50n
linearize
wrdata gm_points.txt v(ina) v(inb) i(vpl) i(vnl)
.endc"""

# startup bench: each copy of the bias cell has its own supply, and an ammeter feeds its start-up pin
# from that supply. Each waveform is read 1 ms after it reaches vdd.
STARTUP_WAVES = (
    ("ramp_10us", "pwl(0 0 10u \\{vdd\\})", 10e-6),
    ("ramp_1ms", "pwl(0 0 1m \\{vdd\\})", 1e-3),
    ("ramp_100ms", "pwl(0 0 100m \\{vdd\\})", 100e-3),
    ("dip", "pwl(0 \\{vdd\\} 1m \\{vdd\\} 1.001m 0.5 2.001m 0.5 12.001m \\{vdd\\})", 12.001e-3),
)
READ_DELAY = 1e-3
STARTUP_CELLS = tuple(
    (f"xw{index}", "bias", (0, 400 * index - 1000),
     {"VDD": f"w{index}", "VSS": "0", "VDDS": f"u{index}", "VREF": f"vref{index}", "PG": f"pg{index}",
      "VCP": f"vcp{index}", "VCN": f"vcn{index}"})
    for index in range(1, len(STARTUP_WAVES) + 1))
STARTUP_SOURCES = (("VLEVEL", "vsource", '"\\{vdd\\}"', "level", "0"),) + tuple(
    source for index, (_, wave, _) in enumerate(STARTUP_WAVES, 1)
    for source in ((f"VW{index}", "vsource", f'"{wave}"', f"w{index}", "0"),
                   (f"VU{index}", "vsource", "0", f"w{index}", f"u{index}")))


def startup_control():
    """The startup bench's control script: one transient, then each waveform read after it settles."""
    stop = max(settled for _, _, settled in STARTUP_WAVES) + READ_DELAY
    lines = [".control", "set num_threads=1", "echo bench startup > startup_points.txt", "",
             "* Power all four copies in one run", f"tran 100u {stop * 1e3:g}m"]
    for index, (name, _, settled) in enumerate(STARTUP_WAVES, 1):
        at = f"at={(settled + READ_DELAY) * 1e3:g}m"
        lines += ["", f"* Read {name}: vdd, its supply, the bias cell's VDD pin and its start-up pin VDDS",
                  f"let vdd_pin_w{index} = -i(vw{index}) - i(vu{index})",
                  f"meas tran vdd_w{index} find v(level) {at}",
                  f"meas tran supply_w{index} find v(w{index}) {at}",
                  f"meas tran vdd_a_w{index} find vdd_pin_w{index} {at}",
                  f"meas tran vdds_a_w{index} find i(vu{index}) {at}",
                  f"echo wave {name} read_s {settled + READ_DELAY:g} level_v $&vdd_w{index} supply_v $&supply_w{index}"
                  f" main_a $&vdd_a_w{index} start_a $&vdds_a_w{index} >> startup_points.txt"]
    return "\n".join(lines + [".endc"])


# sine bench forms: time step, settling time, whole periods read after it and the transient's tolerances.
# The short form runs in the sign-off; the long form runs from make with the same post script as the
# reference that the short form is checked against.
SINE_FORMS = {"sine": ("short form", 50e-9, 60e-6, 1, ""),
              "sine_long": ("long form", 10e-9, 100e-6, 4, "reltol=1e-5 abstol=1e-14 vntol=1e-9")}
SINE_HZ = 10e3
SINE_AMPLITUDE_V = 0.2

# Tolerances restored after a tight transient, so that the next code's AC point runs as in the ac bench
DEFAULT_OPTIONS = "reltol=1e-3 abstol=1e-12 vntol=1e-6"


def seconds(value):
    """A time in SPICE's units, exactly as written."""
    for scale, unit in ((1e-6, "u"), (1e-9, "n")):
        count = value / scale
        if abs(count - round(count)) < 1e-9 * count:
            return f"{round(count)}{unit}"
    raise ValueError(f"{value} s is not a whole number of ns or us")


def sine_bench(form):
    """The sine bench in one form: an AC point at 10 kHz, then the transient, at each octave code."""
    words, step, settle, periods, options = SINE_FORMS[form]
    stop = settle + periods / SINE_HZ
    tran = [f"tran {seconds(step)} {seconds(stop)} 0 {seconds(step)}", "linearize"]
    if options:
        tran = [f"option {options}", *tran, f"option {DEFAULT_OPTIONS}"]
    tran = "\n".join(tran)
    before = "\n".join([
        "", "* Record the form for the post",
        f"echo step_s = {step:g} > sine_form.txt", f"echo settle_s = {settle:g} >> sine_form.txt",
        f"echo periods = {periods} >> sine_form.txt", "echo bench sine > sine_tran.txt"])
    return (f"sine bench, {words}: 0.4 Vpp at 10 kHz on X about vdd/2 at each octave code, with an AC point at 10 kHz",
            "top", held(f"dc \\{{vdd/2\\}} ac 1 sin(\\{{vdd/2\\}} {SINE_AMPLITUDE_V:g} {SINE_HZ / 1e3:g}k)"),
            control("sine", "Step the octave codes", (0, 1, 3, 7), f"""
* Read the admittance at 10 kHz as the ac bench does
ac lin 1 10k 10k
.include $ROOT/xschem/tb/admittance.spice

* Run {seconds(settle)} of settling and {periods} period{'s' if periods > 1 else ''} at a fixed {seconds(step)} step
{tran}
echo point g$gain_v >> sine_tran.txt
set wr_vecnames
wrdata sine_tran.txt v(x) i(vx)
unset wr_vecnames""", before=before))


# Benches: title, device under test (the top cell, its blocks with the N copy's port apart, or the bench's
# own instances), sources (name, symbol, value and a net for each pin) and the control script
BENCHES = {
    "dc": ("dc bench: quiescent current and the current into X at each octave code, X held at vdd/2", "top",
           held("dc \\{vdd/2\\}"), control("dc", "Step the octave codes", (0, 1, 3, 7), """
* Record the supply current and the current into X, in uA
let supply_ua = -i(vdd) * 1e6
let x_ua = -i(vx) * 1e6
echo point g$gain_v supply_ua $&supply_ua x_ua $&x_ua >> dc_points.txt""", appended=False)),
    "ac": ("ac bench: admittance at X from 1 kHz to 100 kHz at all eight codes, X held at vdd/2 through its source",
           "top", held("dc \\{vdd/2\\} ac 1"), control("ac", "Step all eight codes", range(8), """
* Sweep the admittance into X, 20 points a decade so that 10 kHz is on the grid
ac dec 20 1k 100k
.include $ROOT/xschem/tb/admittance.spice""")),
    **{form: sine_bench(form) for form in SINE_FORMS},
    "xdrive": ("xdrive bench: impedance at X driven by a current at each octave code, X held at vdd/2 through 1 MOhm",
               "top", (SUPPLY, ("IX", "isource", '"dc 0 ac 1"', "0", "x"),
                ("RDC", "res", "1meg", "x", "xdc"), ("VDC", "vsource", '"dc \\{vdd/2\\}"', "xdc", "0"),
                *CODE_SOURCES), control("xdrive", "Step the octave codes", (0, 1, 3, 7), """
* Sweep the impedance at X, 1 A into X, 40 points a decade
ac dec 40 10k 1g
echo point g$gain_v >> xdrive_points.txt
wrdata xdrive_points.txt v(x)""", settle=X_TRIM)),
    "loop": ("loop bench: the blocks joined as in the top, with a Tian probe from the N copy's port to N, X held at vdd/2",
             "blocks", (*held("dc \\{vdd/2\\}"), ("VPROBE", "vsource", '"dc 0 ac 0"', "ncopy", "n"),
              ("IPROBE", "isource", '"dc 0 ac 0"', "0", "ncopy")),
             control("loop", "Step the codes at both ends of the range", (0, 7),
                     ".include $ROOT/xschem/tb/probe.spice", nodes=(BENCH_NETS["N"], BENCH_NETS["VREF"]))),
    "gm": ("gm bench: the gm_cell biased by the bias cell, 0.2 Vpp differential at 10 kHz about VREF, outputs held at VREF",
           GM_CELLS, GM_SOURCES, GM_CONTROL),
    "startup": ("startup bench: four copies of the bias cell, each powered by its own supply waveform",
                STARTUP_CELLS, STARTUP_SOURCES, startup_control()),
}


def number(value):
    """A size as xschem's attribute shows it: 4.0 as 4, 0.69 as 0.69."""
    return f"{value:g}"


def comment(source):
    return f"# Generated by {COMMAND} from {source}. Do not edit."


def sides(cell):
    """Each pin's side, end and row: in on the left, out and inout on the right, 20 apart from the top."""
    pins = SYMBOLS[cell]
    rows = max(sum(direction == "in" for _, direction in pins), sum(direction != "in" for _, direction in pins))
    used, found = {-1: 0, 1: 0}, {}
    for name, direction in pins:
        sign = -1 if direction == "in" else 1
        found[name] = (sign, 150 * sign, 10 - 10 * rows + 20 * used[sign])
        used[sign] += 1
    return found, 10 * rows


def symbol(cell):
    """A block symbol: a box with its pins stacked on both sides in port order."""
    found, half = sides(cell)
    lines = [comment("its pin table"), f"v {{xschem version={BLOCK_VERSION} file_version=1.2}}",
             "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"', "}",
             f"T {{@symname}} {number(-4.5 * (len(cell) + 4))} -6 0 0 0.3 0.3 {{}}",
             f"T {{@name}} 135 {-half - 12} 0 0 0.2 0.2 {{}}",
             f"P 4 5 130 {-half} -130 {-half} -130 {half} 130 {half} 130 {-half} {{}}"]
    for name, direction in SYMBOLS[cell]:
        sign, x, y = found[name]
        layer = 7 if direction == "inout" else 4
        lines += [f"B 5 {number(x - 2.5)} {number(y - 2.5)} {number(x + 2.5)} {number(y + 2.5)} "
                  f"{{name={name} dir={direction}}}",
                  f"L {layer} {min(x, 130 * sign)} {y} {max(x, 130 * sign)} {y} {{}}",
                  f"T {{{name}}} {125 * sign} {y - 4} 0 {1 if sign > 0 else 0} 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"


def entry(sizes, cell, name):
    """One device's sizes entry, refused if it is missing or belongs to another cell."""
    row = sizes["device"].get(name)
    if row is None:
        raise ValueError(f"{name}: no sizes entry")
    if row.get("cell") != cell:
        raise ValueError(f"{name}: the sizes file puts it in {row.get('cell')}, the schematic in {cell}")
    return row


def chain(count, first, last, inner):
    """The bus labels at the two ends of a chain of count devices from first to last."""
    if count == 1:
        return first, last
    between = inner if count == 2 else f"{inner}[1:{count - 1}]"
    return f"{first},{between}", f"{between},{last}"


def place(page, sizes, cell, name, origin, nets, inner=None):
    """One sized device with a label on each pin; a chain is one bus instance."""
    row = entry(sizes, cell, name)
    kind, (x, y) = row["kind"], origin
    size = f"W={number(row['w'])} L={number(row['l'])}"
    if kind == "cap_mim_m3_1":
        if len(nets) != 2 or inner:
            raise ValueError(f"{name}: a capacitor takes two nets")
        attributes = f"name={name} model={kind} {size} MF={row['multiplier']} spiceprefix=X"
        page.instance(x, y, f"sky130_fd_pr/{kind}.sym", attributes, OFFSETS[kind], dict(zip(("c0", "c1"), nets)))
        return
    if kind == "res_high_po":
        if len(nets) != 3 or row["multiplier"] != 1:
            raise ValueError(f"{name}: a resistor takes two ends and a body, multiplier 1")
        count = row["segments"]
        if count > 1 and not inner:
            raise ValueError(f"{name}: {count} segments need an inner net")
        top, bottom = chain(count, nets[0], nets[1], inner)
        label = name if count == 1 else f"{name}[{count - 1}:0]"
        attributes = f"name={label} {size} model={kind} spiceprefix=X mult=1"
        page.instance(x, y, f"sky130_fd_pr/{kind}.sym", attributes, OFFSETS[kind],
                      {"P": top, "M": bottom, "B": nets[2]})
        return
    if kind not in ("nfet_01v8", "pfet_01v8") or len(nets) != 4:
        raise ValueError(f"{name}: a {kind} is not drawn here")

    # Draw a series MOS chain as one bus from the source end to the drain end
    drain, gate, source, body = nets
    multiplier, label = row["multiplier"], name
    if inner:
        source, drain = chain(multiplier, source, drain, inner)
        multiplier, label = 1, f"{name}[{multiplier - 1}:0]"
    attributes = f"name={label} {size} nf={row['fingers']} mult={multiplier} model={kind} spiceprefix=X"
    page.instance(x, y, f"sky130_fd_pr/{kind}.sym", attributes, OFFSETS[kind],
                  {"D": drain, "G": gate, "S": source, "B": body})


def block(cell, sizes):
    """A block schematic: its titles, its ports from the symbol table, then its devices."""
    spec = CELLS[cell]
    page = Sheet()
    (x, y), (px, py) = spec["corner"], spec["ports"]
    for index, (words, size) in enumerate(spec["titles"]):
        page.text(x, y + 40 * index, words, size)
    for (sx, sy), words in spec.get("sections", ()):
        page.text(sx, sy, words)
    for index, (name, direction) in enumerate(SYMBOLS[cell]):
        page.pin(px, py + 30 * index, name, KINDS[direction])
    for name, origin, nets, *inner in spec["devices"]:
        place(page, sizes, cell, name, origin, nets, *inner)

    # Refuse a sizes entry of this cell that the sheet does not draw
    drawn = {device[0] for device in spec["devices"]}
    extra = sorted(name for name, row in sizes["device"].items() if row.get("cell") == cell and name not in drawn)
    if extra:
        raise ValueError(f"{cell}: sizes entries not drawn: {', '.join(extra)}")
    return page.file(BLOCK_VERSION, comment("the sizes file"))


def blocks(page, names=None, apart=()):
    """The top's blocks, each with a label on each pin where its symbol draws it.

    names maps a top net to the net drawn, and a pin in apart keeps a net of its own instead of
    the top's join.
    """
    names = names or {}
    for instance, cell, (x, y), joined in TOP_BLOCKS:
        found = {pin: (px, py) for pin, (_, px, py) in sides(cell)[0].items()}
        unknown = [pin for pin in joined if pin not in found]
        if unknown:
            raise ValueError(f"{cell} has no pin {', '.join(unknown)}")
        nets = {pin: pin if pin in apart else joined.get(pin, pin) for pin in found}
        page.instance(x, y, f"{cell}.sym", f"name={instance}", found,
                      {pin: names.get(net, net) for pin, net in nets.items()})


def cells(page, instances):
    """A bench's own block instances, each pin on the net that the bench gives it."""
    for instance, cell, (x, y), nets in instances:
        found = {pin: (px, py) for pin, (_, px, py) in sides(cell)[0].items()}
        if set(nets) != set(found):
            missing, unknown = sorted(set(found) - set(nets)), sorted(set(nets) - set(found))
            raise ValueError(f"{instance}: {cell} pins without a net: {missing}, nets of no pin: {unknown}")
        page.instance(x, y, f"{cell}.sym", f"name={instance}", found, nets)


def bench(name):
    """A bench: its device under test, its sources and the control script."""
    title, dut, sources, script = BENCHES[name]
    page = Sheet()
    if isinstance(dut, str):
        top = -700 if dut == "blocks" else -300
    else:
        top = min(y for _, _, (_, y), _ in dut) - 300
    page.text(-300, top, title, 0.4)
    if dut == "blocks":
        blocks(page, BENCH_NETS, apart=("NCOPY",))
    elif dut == "top":
        offsets = {pin: (x, y) for pin, (_, x, y) in sides("curmulti")[0].items()}
        page.instance(0, 0, "curmulti.sym", f"name={DUT}", offsets, {pin: BENCH_NETS[pin] for pin in offsets})
    else:
        cells(page, dut)

    # Sources in a row
    for index, (source, kind, value, *nets) in enumerate(sources):
        pins = tuple(OFFSETS[kind])
        if len(nets) != len(pins):
            raise ValueError(f"{name}: {source} has {len(nets)} nets, its symbol {len(pins)} pins")
        page.instance(300 + 120 * index, 150, f"devices/{kind}.sym", f"name={source} value={value}",
                      OFFSETS[kind], dict(zip(pins, nets)))
    page.lines.append(f'C {{devices/code_shown.sym}} -300 250 0 0 {{name=control only_toplevel=false value="\n'
                      f'{script}\n"}}')
    return page.file(BENCH_VERSION, comment("its bench table"))


def files(sizes):
    """Every file typed here, by its path under xschem/."""
    found = {f"{cell}.sym": symbol(cell) for cell in SYMBOLS}
    found.update({f"{cell}.sch": block(cell, sizes) for cell in CELLS})
    found.update({f"tb/{name}.sch": bench(name) for name in BENCHES})
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type out the block symbols, three block schematics and the benches.")
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--folder", default=XSCHEM)
    args = parser.parse_args(argv)
    with open(args.sizes, "rb") as handle:
        sizes = tomllib.load(handle)
    for path, text in files(sizes).items():
        target = os.path.join(args.folder, path)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        with open(target, "w") as handle:
            handle.write(text)
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
