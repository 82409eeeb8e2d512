# curmulti

curmulti emulates a large grounded capacitor on SKY130. A 2 pF MIM capacitor, one source-degenerated transconductor and a switched current-mirror bank present G times the placed capacitance at the terminal X, where a 3-bit code sets G to 8, 16, 32 or 64. Every device is a 1.8 V device of the kit, drawn by the project's own klayout.db primitives.

At present the MOS primitives (nfet_01v8 and pfet_01v8) are drawn and signed off. The blocks, schematics and benches follow, and signoff/pending lists every part that is not built or not met yet.

## Ports

| Port | Direction | Description |
|---|---|---|
| X | inout | Terminal of the emulated capacitor; the other terminal is VSS |
| B0, B1, B2 | input | Code, static CMOS levels, B0 the least significant bit |
| VDD | supply | 1.8 V |
| VSS | supply | Ground and substrate |

## Commands

| Command | What it does |
|---|---|
| `make` | Builds every GDS and netlist, then runs `signoff run signoff/curmulti.toml` |
| `make test` | Runs the tests (pytest) |
| `make build` | Writes build/gds/CELL.gds and build/netlist/CELL.spice for every cell |
| `make signoff` | Builds, then runs the sign-off |

You need Python 3.10 or later with the packages of pyproject.toml (`pip install -e ".[test]"`), and the machine's tools: Magic, Netgen, KLayout, and the sign-off command `signoff`. The project does not ship `signoff`; it is the tool that judges the design. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending, and it is not a sign-off.

CI runs `.ci/run`, which installs the package, runs `make test` and `make signoff`, prints signoff/pending and fails when the sign-off fails.

## Primitives

Each primitive is one module in curmulti/primitives that writes one cell for the given parameters, a GDS file and its reference SPICE netlist. The netlist is written from the parameters, never from the geometry. A parameter that breaks a rule stops the call with a message that names the parameter and the rule, and no file is written.

| Module | Device | Parameters |
|---|---|---|
| nfet.py | sky130_fd_pr__nfet_01v8 | w (total over all fingers, um), l (um), fingers, multiplier |
| pfet.py | sky130_fd_pr__pfet_01v8 | w, l, fingers, multiplier |

A MOS cell holds `multiplier` copies in a row, each of `fingers` gates that share source and drain diffusion. The ports are labelled on met1.

| Port | Where |
|---|---|
| D | met1 bus above the row |
| G | met1 pad at the left end of the gate bar |
| S | met1 bus below the row |
| B | met1 over the body tap stripe (P+ tap for nfet, N+ tap in the n-well for pfet) |

The body is tied by a tap stripe under the row. Magic's latch-up checks (LU.2 for nfet, LU.3 for pfet) need every diffusion within 14.915 um of a contact of its tap. A finger taller than 14.305 um therefore gets a second stripe above the drain bus, joined to the first by a met1 strap right of the row, and the label B stays on the lower stripe.

| Finger width | Body taps |
|---|---|
| up to 14.305 um | one stripe below the row |
| 14.31 um to 28.175 um | stripes below and above the row, strapped in met1 |
| over 28.175 um | refused (LU.2 or LU.3); draw the device with more fingers |

Cell names carry the parameters, such as nfet_w4p0_l0p5_f2_m1. The limits are the kit's rules, named in curmulti/tech.py: a channel width per finger of at least 0.42 um (difftap.2), a length of at least 0.15 um (poly.1a), both on the 5 nm grid, at most 100 um each (the range of the kit's model bins), and the finger limit of the tap stripes above, which the generator derives from its own plan and the LU rule values. The size matrix in curmulti/primitives/matrix.py sets the cells that are signed off, and it holds, for each device, a cell at the one-stripe limit and at the widest finger accepted.

## Layout of the repository

| Path | Contents |
|---|---|
| curmulti/ | Python package: tech.py (layers and rule values), primitives/ |
| signoff/ | curmulti.toml, the locked curmulti.limits.toml, pending |
| doc/ | Design review, CI times |
| tests/ | Tests |
| build/ | Everything generated; never committed |
