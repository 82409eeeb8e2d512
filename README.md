# curmulti

curmulti emulates a large grounded capacitor on SKY130. A 2 pF MIM capacitor, one source-degenerated transconductor and a switched current-mirror bank present G times the placed capacitance at the terminal X, where a 3-bit code sets G to 8, 16, 32 or 64. Every device is a 1.8 V device of the kit, drawn by the project's own klayout.db primitives.

At present the primitives are drawn and signed off: the MOS devices (nfet_01v8 and pfet_01v8), the MIM capacitor cap_mim_m3_1, the poly resistor res_high_po and the P+ and N+ guard rings. The blocks, schematics and benches follow, and signoff/pending lists every part that is not built or not met yet.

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
| mim_cap.py | sky130_fd_pr__cap_mim_m3_1 | w, l (one unit, um), multiplier |
| res_high_po.py | sky130_fd_pr__res_high_po | w, l (one body, um), segments, multiplier |
| guard_ring.py | none | kind (p or n), width, length (the opening, um), rows |

### MOS transistors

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

Cell names carry the parameters, such as nfet_w4p0_l0p5_f2_m1. The limits are the kit's rules, named in curmulti/tech.py: a channel width per finger of at least 0.42 um (difftap.2), a length of at least 0.15 um (poly.1a), both on the 5 nm grid, at most 100 um each (the range of the kit's model bins), and the finger limit of the tap stripes above, which the generator derives from its own plan and the LU rule values. For each device the size matrix holds a cell at the one-stripe limit and one at the widest finger accepted.

### MIM capacitor

A mim_cap cell is an array of `multiplier` units in parallel, placed in rows as near a square as the count allows. Each unit is a capm rectangle of w by l on a shared met3 bottom plate, with a via3 array up to the met4 top plate. The netlist holds one sky130_fd_pr__cap_mim_m3_1 with w, l and m, top plate first.

| Port | Where |
|---|---|
| TOP | met4 top plate, which covers every row of units and none of the places a row leaves empty |
| BOT | met3 strip left of the units, part of the bottom plate |

A side must be at least 1 um (capm.1), and the longer side at most 20 times the shorter (capm.6). The typical capacitance is `mim_cap.capacitance()`, the kit model's 2 fF/um2 of area and 0.19 fF/um of perimeter on sides 0.025 um shorter than drawn, so a 16 um square unit holds 522.5 fF.

### Poly resistor

A res_high_po cell holds `multiplier` parallel copies of `segments` straight bodies. The bodies stand side by side and are joined in series by met1, alternately at the top and the bottom, so no bend is drawn. Each body end is a head of 0.19 um by 2 um licon slots across the body, and l is the length between the slots' front edges, as the kit's model takes it. The netlist holds one sky130_fd_pr__res_high_po with w and l for each body.

| Port | Where |
|---|---|
| R0 | met1 bus below the bodies |
| R1 | met1 bus above the bodies; with an even number of segments, a met1 riser right of each copy brings the chain's end up to it |
| B | met1 over the P+ tap stripe under the R0 bus |

The width must be one that the kit models: 0.35, 0.69, 1.41, 2.85 or 5.73 um (rpm.1b to rpm.1f). Each head then holds 1, 1, 2, 4 or 8 slots (rpm.1g to rpm.1k). l must be at least 0.51 um, because Magic reads the body as the poly between the slots less 0.08 um at each end, and that must meet the 0.35 um width of P+ poly.1a. The typical resistance is `res_high_po.resistance()`, the kit model's 317.39 ohm/sq body on a width narrowed below 0.69 um and lengthened by 0.247 um, plus one head of 345.83 ohm um over that width plus 0.156 um.

### Guard rings

A guard ring is a tap ring around an opening of width by length, with `rows` rows of contacts, li and met1 all round. The P+ ring (kind p) sits in the substrate with psdm and is labelled VSS. The N+ ring (kind n) has nsdm and an n-well that covers the ring and the whole opening, and is labelled VDD. The implant stops 0.125 um inside the opening, so the opening must be at least 0.63 um each way (psd.2).

A ring alone holds no device, and sign-off cannot match a cell without one. `guard_ring.write_around()` therefore places the smallest MOS primitive of the ring's type in the middle (nfet_w0p42_l0p15_f1_m1 in a P+ ring, pfet_w0p42_l0p15_f1_m1 in an N+ ring), keeps its implants 0.38 um (psd.2) from the ring's, and ties its body to the ring through the substrate or the shared n-well. These cells carry the ring's name and the device's, such as ringp_w5p0_l4p0_r2_nfet_w0p42_l0p15_f1_m1, with ports D, G, S and the ring's supply, and they are the ones signed off.

### Size matrix

The size matrix in curmulti/primitives/matrix.py sets the cells that are signed off, and signoff/curmulti.toml lists the same cells in the same order.

| Primitive | Cells |
|---|---|
| nfet, pfet | 7 each: the smallest, the one-stripe and two-stripe finger limits, several fingers and copies |
| mim_cap | 4: a 1 um unit, 1 by 20 um units at the capm.6 limit, four 8 um units, and one 16 um unit of 0.52 pF |
| res_high_po | 6: every width, the shortest body, one to four segments, one to three copies |
| guard_ring | 3 of each kind: the tightest opening around the smallest MOS, 5 by 4 um with 2 rows, 20 by 15 um with 3 rows |

The tests check each generator's limits, compare the drawn MIM area, resistor squares and ring opening with figures worked by hand, and compare `capacitance()` and `resistance()` with the kit's models in ngspice at 30 C.

## Layout of the repository

| Path | Contents |
|---|---|
| curmulti/ | Python package: tech.py (layers and rule values), primitives/ |
| signoff/ | curmulti.toml, the locked curmulti.limits.toml, pending |
| doc/ | Design review, CI times |
| tests/ | Tests |
| build/ | Everything generated; never committed |
