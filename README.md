# curmulti

curmulti emulates a large capacitor on SKY130. A 2 pF MIM capacitor, one source-degenerated transconductor and a switched current-mirror bank present G times the placed capacitance at the terminal X, where a 3-bit code sets G from 8 to 64 in steps of 8. Every device is a 1.8 V device of the kit, drawn by the project's own klayout.db primitives.

At present the primitives are drawn and signed off: the MOS devices (nfet_01v8 and pfet_01v8), the MIM capacitor cap_mim_m3_1, the poly resistor res_high_po, the P+ and N+ guard rings, the common-centroid differential pair and the interdigitated mirror array. A check of the project's own confirms the rings and dummies on every GDS that carries them. Every block is drawn as an xschem schematic, the dc, ac, sine, xdrive and loop benches judge the core on the schematic at all 15 corners, and the gm and startup benches judge the transconductor and the reference there. The layouts, the remaining benches and the views follow, and signoff/pending lists every part that is not built or not met yet.

## Ports

| Port | Direction | Description |
|---|---|---|
| X | inout | Terminal of the emulated capacitor. Its other terminal is not VSS alone, because ripple on VDD also drives a current into X |
| B0, B1, B2 | input | Code B = 4 B2 + 2 B1 + B0, static CMOS levels. G = 8 (B + 1), so codes 0, 1, 3 and 7 give G = 8, 16, 32 and 64, and codes 2, 4, 5 and 6 give 24, 40, 48 and 56 |
| VDD | supply | 1.8 V |
| VSS | supply | Ground and substrate |

Hold X at vdd/2 through a low DC impedance. Every bench of the core holds X there, and the specification's figures are judged at that level. The pin carries a DC current of its own from the mismatch of the bank, whose spread the page Monte Carlo at the typical corner gives in its section DC current into X at G = 64, and a DC resistance R on the pin moves X by R times that current. The THD row holds about vdd/2 and fails well away from it, as the THD of the current into X for 0.4 Vpp at 10 kHz shows at tt_27 and G = 64:

| Centre of the swing (V) | THD (dB) |
|---|---|
| 0.35 | -13.9 |
| 0.5 | -48.3 |
| 0.9 | -71.5 |
| 1.3 | -28.4 |

VREF follows VDD by about 0.05 V/V, and the loop holds N on VREF, so ripple on VDD drives the capacitors at N (the 2 pF and the compensation branch) and the bank repeats that current at X. At tt_27 and 10 kHz, 1 V of AC on VDD with X held draws 0.187 uA into X at G = 8 and 1.57 uA at G = 64, against 1.02 uA and 8.03 uA for 1 V of AC on X, with the sign of a capacitor from X to VDD. The specification sets no supply rejection.

The THD and supply figures above come from one set of ngspice runs of the top's schematic at commit f60ac8c, outside the sign-off: the sine bench's drive centred at each level, and the ac bench's source moved to VDD.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds every GDS and netlist, then runs `signoff run signoff/curmulti.toml` |
| `make test` | Runs `make check-layout`, then the tests (pytest) |
| `make build` | Empties build/gds, build/netlist, build/regions and build/bench, then writes CELL.gds and CELL.spice for every cell, CELL.toml for every cell with a guard ring, a netlist of every block schematic and a deck of every bench |
| `make check-layout` | Builds, then runs the guard-ring and dummy check on every cell with a region list |
| `make margins` | Builds, then checks the saturation margin of every signal-path device at the 15 corners and the five crossings |
| `make signoff` | Builds, then runs the sign-off |
| `make mc` | Builds, then runs the ac and dc benches over 500 mismatch samples at tt_27 and writes doc/mc.md (about two hours on two cores) |
| `make sine-forms` | Builds, then runs the sine bench in its short and long form at tt_27, ff_m40 and ss_125 and compares them (about 35 minutes on two cores) |
| `make sizing` | Characterises the kit's devices, sizes the core, writes the sizes file and doc/sizing.md, and load-checks every chosen size (about a minute on two cores) |

You need Python 3.11 or later with the packages of pyproject.toml (`pip install -e ".[test]"`), and the machine's tools: Magic, Netgen, KLayout, xschem, ngspice, and the sign-off command `signoff`. The project does not ship `signoff`; it is the tool that judges the design. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending, and it is not a sign-off.

CI runs `.ci/run`, which installs the package, runs `make test`, `make margins` and `make signoff`, prints signoff/pending and fails when the sign-off or the margin check fails.

## Primitives

Each primitive is one module in curmulti/primitives that writes one cell for the given parameters, a GDS file and its reference SPICE netlist. The netlist is written from the parameters, never from the geometry, and every length in names and netlists is written from whole nanometres with every digit kept. A parameter that breaks a rule stops the call with a message that names the parameter and the rule, and no file is written.

Two limits hold for every cell, because the layout tools fail past them. No coordinate may lie more than 1073741.823 um from the origin (2^30 - 1 nm, where KLayout's boolean operations, and so the layout check, stop working), and a cell may hold at most 200,000 shapes. A cell past either is refused with a message that names the size parameters of its generator, such as "w, l, multiplier: the cell needs more than 200000 shapes".

The drawing helpers in curmulti/primitives/layout.py are shared by every primitive and by the blocks that follow. `contact_stack()` draws a row of licon cuts with li, mcons and met1 over them, and `via_stack()` draws the vias from one metal up to another with a pad of each metal, sized for its enclosures and least area.

| Module | Device | Parameters |
|---|---|---|
| nfet.py | sky130_fd_pr__nfet_01v8 | w (total over all fingers, um), l (um), fingers, multiplier |
| pfet.py | sky130_fd_pr__pfet_01v8 | w, l, fingers, multiplier |
| mim_cap.py | sky130_fd_pr__cap_mim_m3_1 | w, l (one unit, um), multiplier |
| res_high_po.py | sky130_fd_pr__res_high_po | w, l (one body, um), segments, multiplier |
| guard_ring.py | none | kind (p or n), width, length (the opening, um), rows |
| mirror_array.py | nfet_01v8 or pfet_01v8 units | device, w, l, fingers (one unit), pattern |
| diff_pair.py | nfet_01v8 or pfet_01v8 units | device, w, l, fingers (one unit), multiplier (units a side), form (row or cross) |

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

Cell names carry the parameters, such as nfet_w4p0_l0p5_f2_m1. The limits are the kit's rules, named in curmulti/tech.py: a channel width per finger of at least 0.42 um (difftap.2), a length of at least 0.15 um (poly.1a), both on the 5 nm grid, a finger at most 100 um wide and a length at most 20.2 um (model.wmax and model.lmax, the last bins of the kit's combined model library, past which ngspice finds no model), and the finger limit of the tap stripes above, which the generator derives from its own plan and the LU rule values. For each device the size matrix holds a cell at the one-stripe limit and one at the widest finger accepted.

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

A ring alone holds no device, and sign-off cannot match a cell without one, so a bare ring is never written. `guard_ring.bare()` returns its drawing for the tests, and `guard_ring.write_around()` places the smallest MOS primitive of the ring's type in the middle (nfet_w0p42_l0p15_f1_m1 in a P+ ring, pfet_w0p42_l0p15_f1_m1 in an N+ ring), keeps its implants 0.38 um (psd.2) from the ring's, and ties its body to the ring through the substrate or the shared n-well. These cells carry the ring's name and the device's, such as ringp_w5p0_l4p0_r2_nfet_w0p42_l0p15_f1_m1, with ports D, G, S and the ring's supply, and they are the ones signed off.

### Mirror array

A mirror array is a grid of equal units of w, l and fingers that share one gate G and one source S. The pattern gives each unit's group by a capital letter, rows joined by / with the first row on top, and each group's drains are joined to a port of their own, D and the letter (DA, DB and so on). The design's arrays use R for the reference unit, N for the unit copy at N, and A, B, C and D for the groups of 7, 8, 16 and 32 copies.

| Port | Where |
|---|---|
| D and the group's letter | met3 riser right of the rows |
| G | met3 riser right of the rows |
| S | met3 riser over the left end of the rows |
| B | met1 of the guard ring |

Each row is drawn like a MOS cell with one copy a unit. Every unit has a gate bar of its own, its sources go down to the row's source bus, and its drains and gate go up in met1 to met2 tracks above the row, one track a net. The tracks of all rows meet their met3 riser on the right. A dummy unit stands at both ends of every row, with its gate, source and drain tied in met1 to the row's body tap. The netlist holds each dummy with every terminal on B, and LVS matches it like any other device. Every row has a tap stripe below it, joined in met1 to a two-row guard ring around the array: a P+ ring for nfet, and an N+ ring in an n-well that covers the whole array for pfet. The ring keeps the array's bounding box 0.505 um clear of its tap, which keeps the implants apart by psd.2 and every diffusion at least 0.63 um from the ring.

The generator refuses a pattern that is not common-centroid. A group of two or more units must have its centroid exactly on the array's, and the pattern must hold at least one such group (ABBA, not AB). A group of one unit may lie at most one unit pitch off the centre in each direction, because only one unit can sit there. The design's pattern puts A on the centre and R and N one pitch to either side of it.

```
ADBDCDCADBDCD
CDDCDBDDCDBDC
DADCDRANDCDAD
CDBDCDDBDCDDC
DCDBDACDCDBDA
```

A finger must stay within the reach of one tap stripe (14.305 um, LU.2 or LU.3). The netlist holds one device a unit and one a dummy, with m=1, so that the kit's mismatch models draw each unit apart.

### Differential pair

A differential pair is two devices A and B, each of `multiplier` units, placed on one centroid: ABBA repeated in one row (form row), or AB repeated over BA repeated (form cross). It is drawn like a mirror array whose groups have gates of their own, with a dummy at both ends of every row and a guard ring. Both forms need an even multiplier.

| Port | Where |
|---|---|
| DA, DB | met3 risers right of the rows |
| GA, GB | met3 risers right of the rows |
| S | met3 riser over the left end of the rows |
| B | met1 of the guard ring |

### Size matrix

The size matrix in curmulti/primitives/matrix.py sets the cells that are signed off, and signoff/curmulti.toml lists the same cells in the same order.

| Primitive | Cells |
|---|---|
| nfet, pfet | 7 each: the smallest, the one-stripe and two-stripe finger limits, several fingers and copies |
| mim_cap | 4: a 1 um unit, 1 by 20 um units at the capm.6 limit, four 8 um units, and one 16 um unit of 0.52 pF |
| res_high_po | 6: every width, the shortest body, one to four segments, one to three copies |
| guard_ring | 3 of each kind: the tightest opening around the smallest MOS, 5 by 4 um with 2 rows, 20 by 15 um with 3 rows |
| mirror_array | 6: a 1:1 mirror (ABBA) of the smallest unit of each type, the one-stripe finger limit, four groups in three rows, and the design's 65-unit array of 4 um by 2 um units for nfet and pfet |
| diff_pair | 4: the smallest unit in a row, 10/1 units crossed, four 4/0.5 units a side in a row, and the one-stripe finger limit crossed |

The tests check each generator's limits, compare the drawn MIM area, resistor squares, ring opening and each mirror group's centroid with figures worked by hand, and compare `capacitance()` and `resistance()` with the kit's models in ngspice at 30 C. A test also loads nfet_01v8 and pfet_01v8 at the length limit in ngspice and shows the next 5 nm step failing.

Outside CI you can draw a random set of cells over every generator and sign them off. The draw is fixed by its seed, and it writes a signoff configuration beside the cells.

```
python3 -m tests.cases.random_cells SEED COUNT OUTDIR
cd OUTDIR && signoff run probe.toml --only drc,lvs,pex
python3 -m curmulti.checks.built_cells OUTDIR
```

## Guard-ring and dummy check

R-C extraction cannot see guard rings or dummies, so the project's own check reads them from the GDS. You give it a GDS and a list of the regions that must be guarded, and it reports each item of each region as it goes.

```
python -m curmulti.checks.guard_rings build/gds/CELL.gds build/regions/CELL.toml
```

| Item | Passes when |
|---|---|
| Devices | The region's box holds at least one gate |
| Ring | A tap polygon with a hole holds every diffusion of the region. Tap on all four sides with no hole is reported as a ring that is not closed |
| Implant and well | A P+ ring lies under psdm, clear of nsdm and outside the n-well. An N+ ring lies under nsdm, clear of psdm and inside the n-well |
| Supply | The ring's net, traced from the tap through li1 and the metals up to met4, carries the region's supply label and no other |
| Clearance | The least distance from the ring to the region's diffusion is at least the designed spacing |
| Dummies | Where the region asks for them, the first and last diffusion of every row have every gate, source and drain on the ring's net |
| Coverage | Every gate of the cell lies in a listed region |

It also prints the least clearance over all regions. Each box is clipped to its cell's extent before it is judged, so a box larger than the cell judges the same devices. The exit status is 0 when every item passes, 1 on any miss, and 2 when the input can't be read: a missing or garbled GDS or region list, an unknown cell, an empty list, a missing, unknown or ill-typed key, a box past a GDS coordinate, or a cell that reaches past 1073741.823 um from the origin.

Each region is one table of a TOML file.

```
[[region]]
cell = "mirn_w0p42_l0p15_f1_ABBA"
name = "array"
box = [0.505, 0.505, 8.21, 4.12]   # um, the devices to be guarded
kind = "p"                         # p: P+ ring in the substrate, n: N+ ring in an n-well
supply = "B"                       # label the ring must carry
spacing = 0.63                     # designed clearance from the ring to the diffusion, um
dummies = true                     # every row must end in a dummy at both ends
```

The generators write these lists under build/regions. A mirror array or differential pair lists its rows with a spacing of 0.63 um and asks for dummies, and a ring cell lists its one device without them. `make check-layout` runs the check on every built cell that has a list, and fails a built cell that has no list but whose GDS holds a ring, either a tap polygon with a hole or tap on all four sides of its devices. `make test` runs it first.

## Hand sizing

The core's numbers are set by code in curmulti/sizing, before any schematic is drawn. `make sizing` runs three steps, and you commit what they write.

| Step | Command | Writes |
|---|---|---|
| Device table | `python3 -m curmulti.sizing.characterise` | curmulti/sizing/device_table.csv and passive_table.csv: vgs, vth, vdsat, gm/Id, Early voltage and gate capacitance of nfet_01v8 and pfet_01v8 against current density, and the res_high_po and MIM values, at the 15 corners and five crossings, one ngspice deck per corner |
| Sizing | `python3 -m curmulti.sizing --search` | curmulti/sizing/sizes.toml (every device's W, L, fingers and multiplier, and the predicted figures) and doc/sizing.md |
| Load check | `python3 -m curmulti.sizing.characterise --check curmulti/sizing/sizes.toml` | curmulti/sizing/load_check.csv: every chosen MOS size loaded at every corner and crossing |

Without `--search` the sizing rereads the choice from the sizes file and rewrites both outputs, which a test compares with the committed ones. With it, the sizing first sizes the followers' drain capacitors so that every follower mode is damped at least 0.7 with 50 fF of layout capacitance on each follower source, then searches the compensation, and repeats both until neither moves. doc/sizing.md sets the sizing's Gm and Q beside the gm and ac benches from curmulti/sizing/schematic_figures.toml, which `python3 -m curmulti.measure.predictions` writes, so you run the sizing again after it. The crossings are ss_m40_1v62, ff_125_1v62, sf_m40_1v62, ss_m40_rclow and ff_125_rchigh (curmulti/sizing/corners.py).

| Module | Contents |
|---|---|
| derivation.py | Y(s) at X by nodal analysis in sympy, with G = K + 1, Rs = 1/Gm and Q to second order in w |
| model.py | The same model in numbers: Y, C_eq and Q, the poles at X under current drive, and the loop gain and phase margin at N |
| design.py | Topology and sizes, the bias and headroom at each corner, Gm with the followers' gain and the output copies' gain, and the compensation search |
| follower.py | The followers' own loop as a nodal network with the VREF branch and the core's nodes X and N, its modes, and the size of the drain capacitors |
| mismatch.py | Unit current sigma from the kit's matching constants, and the DC current into X |
| budgets.py | The architecture's budgets, judged at their worst place |

## Blocks

Each block is one xschem schematic in xschem/, drawn from the kit's device symbols with the sizes of curmulti/sizing/sizes.toml. xschem/xschemrc sources the kit's xschemrc under $PDK_ROOT and adds xschem/ to the library path, so you can open a block with `xschem --rcfile xschem/xschemrc xschem/gm_cell.sch`. `make build` netlists every block into build/netlist/CELL.spice with xschem in batch mode, in a home folder of its own. The netlist is xschem's normal form, not its LVS form, so every MOS line keeps ad, as, pd and ps and the benches on the schematic see the junction capacitance (the design review, case S11). Netgen's setup for the kit deletes these properties, with mult, nf, nrd, nrs, sa, sb and sd, before it compares MOS devices, so LVS compares W and L only. The netlister fails, and leaves no netlist, when xschem exits with an error, writes no netlist, writes IS MISSING for a symbol it can't find, or writes an empty subcircuit for a symbol without a schematic.

| Block | Ports | Contents |
|---|---|---|
| cap_array | X, N, VSS | The 2 pF MIM capacitor between X and N, and the compensation branch at N (res_high_po in series with a MIM capacitor to VSS) |
| gm_cell | VDD, VSS, VREF, N, PG, PL, NL | The flipped-voltage-follower pair with the degeneration resistor between its sources and a MIM capacitor from each follower's drain to VSS, N on side A and VREF on side B, and the outputs to the PMOS (PL) and NMOS (NL) gate lines |
| mirror_bank | VDD, VSS, PL, NL, PG, VCP, VCN, B0, B1, B2, X, NCOPY | The gate-line diodes and their capacitors, the N copy on NCOPY, the 7 + 8 + 16 + 32 cascoded X-side units, and the cascode-gate switches with their code inverters |
| bias | VDD, VSS, VDDS, VREF, PG, VCP, VCN | The constant-gm reference with its resistor, VREF, the cascode biases, and the start-up branch fed from VDDS: MST feeds the NMOS reference line N1 from VDDS while the trickle MTR holds its gate up, until the sense device MSS, a unit of that line, pulls the gate down |
| curmulti | X, B0, B1, B2, VDD, VSS | The top. VDDS is joined to VDD and NCOPY to N here |

Scripts type out every schematic and symbol in xschem/, and you never edit one: change its script or the sizes file and run the script again. The first line of each file names its script. The mirror bank comes from the sizes file, and each unit is an instance of its own (MPX_D_0 to MPX_D_31 for group D), because a vector instance or m= on a unit would hide it from the kit's mismatch models and from the tests. The top comes from the symbols' pin table in curmulti.blocks.sheets: it places the four blocks, labels each pin with its net where the symbol draws the pin, and refuses a join to a pin that a symbol lacks. curmulti.blocks.sheets holds the pin table of every symbol, taking the mirror bank's from that block's script, the placement of the cap_array, gm_cell and bias devices with their nets, and the benches with their sources and control scripts. It takes W, L, fingers, multiplier and segment count from the sizes file, draws a resistor of several segments, and the start-up trickle MTR, as a chain of devices in series, and refuses a device with no sizes entry, an entry of another cell, or an entry of the cell that it does not draw.

```
python3 -m curmulti.blocks.sheets             # writes the symbols, cap_array, gm_cell, bias and xschem/tb/*.sch
python3 -m curmulti.blocks.mirror_bank        # writes xschem/mirror_bank.sch
python3 -m curmulti.blocks.top                # writes xschem/curmulti.sch from the pin table
```

The tests compare every netlisted device with the sizes file (kind, W, L, nf and count), count the units of each group and trace each group's cascode switch back to its code bit, check the diffusion areas of every MOS line, and check that every committed schematic and symbol equals a fresh one from its script. xschem/tb/code.spice, xschem/tb/guard.spice, xschem/tb/admittance.spice and xschem/tb/probe.spice, the includes of the benches, have no script in the project, and you edit them as text.

## Benches

The benches are xschem schematics in xschem/tb, netlisted into build/bench, and `signoff run` runs each at every corner with the kit's models. Each deck steps the codes itself through xschem/tb/code.spice, which sets B0 to B2 for a code, and after every operating point it includes xschem/tb/guard.spice, with the variables node_n and node_vref naming N and VREF as the deck sees them. The guard writes the point's node voltages and prints |V(N) - VREF|, and the bench's post script in curmulti/measure prints a figure of that code only when N is within 0.2 V of VREF and no node lies more than 10 mV outside the rails. Otherwise the figure is printed as failed with the reason, which signoff counts as not measured. N has no DC path but the loop, so an operating point can settle with N at a rail, and the guard keeps such a point from being read.

| Bench | Codes | Figures |
|---|---|---|
| dc | 0, 1, 3, 7, X held at vdd/2 | iq_g64_ua (supply current at G = 64), ix_g8_ua to ix_g64_ua (current into X, positive into the pin) |
| ac | 0 to 7, X held at vdd/2, 1 kHz to 100 kHz at 20 points a decade | ceq_gN_pf and q_gN at 10 kHz for G = 8 to 64, ratio_16_8, ratio_32_16, ratio_64_32, flat_dev_pct, c_fit_pf and cp_fit_pf (slope and intercept of C_eq against G) |
| sine | 0, 1, 3, 7, 0.4 Vpp at 10 kHz on X about vdd/2, one AC point at 10 kHz, then 60 us of settling and one period at a fixed 50 ns step | thd_gN_db (THD of the current into X), xcheck_ceq_gN_pct and xcheck_q_gN_pct (the transient's C_eq and Q against the AC point's), with ceq_ac_gN_pf, ceq_tran_gN_pf, q_ac_gN and q_tran_gN |
| xdrive | 0, 1, 3, 7, 1 A of AC current into X, X held at vdd/2 through 1 MOhm, 10 kHz to 1 GHz at 40 points a decade | zeta_g8 to zeta_g64 (least damping ratio of the modes at X from 10 kHz to 300 MHz) |
| loop | 0 and 7, the four blocks joined as in the top, X held at vdd/2, a Tian probe between the N copy's port and N, 1 Hz to 1 GHz at 40 points a decade | pm_g8_deg and pm_g64_deg (phase margin of the loop at N), unity_g8_khz and unity_g64_khz |

C_eq and Q come from curmulti/measure/admittance.py. The ac and sine decks both write the admittance through xschem/tb/admittance.spice and both posts read it through the same function, so that the sine bench compares its transient with the figures that the ac bench reports. It refuses a C_eq that is not positive, because a current read with the wrong sense would otherwise give ratios that pass. The dc bench also runs 40 mismatch samples at tt_27 for the stretch row ix_g64_3sigma, and the ac bench 40 for the ratio rows. doc/core_figures.md sets the sizing's predictions beside the figures of one run of the dc, ac and gm benches at tt_27, and names the run.

```
signoff sim signoff/curmulti.toml ac --corner tt_27 --schematic --samples 0
make sine-forms                               # the sine bench's two forms, which the page below reads
python3 -m curmulti.measure.predictions       # rewrites doc/core_figures.md, a few minutes
```

### Sine bench

The sine bench drives X with 0.4 Vpp at 10 kHz about vdd/2 at each octave code. At each code it first runs one AC point at 10 kHz, then a transient. The post, curmulti/measure/sine.py, takes the drive and the current into X over the whole periods after settling and prints the THD of the current over harmonics 2 to 10. It forms Y1, the current's fundamental over the drive's, and prints the absolute deviation in percent of C_eq = Im(Y1)/w and of Q = Im(Y1)/Re(Y1) from the AC point's. The sign of Q is kept, so a Re(Y) of the wrong sign reads near 200%. The deck writes its step, settling time and count of periods to sine_form.txt, and the post refuses a record whose step or count differs from it, a step that is not fixed, a part of a period, a drive more than 1% from 0.2 V in amplitude or more than 5 mV from vdd/2 in its mean, and a code without its guard line.

| Form | Step | Settling | Periods | Tolerances | Runs from |
|---|---|---|---|---|---|
| short (xschem/tb/sine.sch) | 50 ns | 60 us | 1 (3,201 points a code) | ngspice's defaults | the sign-off |
| long (xschem/tb/sine_long.sch) | 10 ns | 100 us | 4 | reltol 1e-5, abstol 1e-14, vntol 1e-9 | `make sine-forms` |

Both forms come from curmulti.blocks.sheets. signoff/curmulti.toml picks the deck through its variable sine_deck, so `make sine-forms` runs the long form with `-D sine_deck=sine_long` and the same post, and curmulti/measure/sine_forms.py fails when the two forms differ by more than 1 dB in THD or 0.5% in Q at any code of tt_27, ff_m40 or ss_125. The long form restores the default tolerances after each transient, so that the next code's AC point runs as in the ac bench. tests/test_sine.py holds the post's tests on synthetic records and one run of G = 8 at tt_27 with ngspice's fourier analysis after the transient, whose THD, C_eq and Q the post must match (a second calculation). It also runs the built sine deck on an ideal top of 16 pF with Q = 16, where the post must read both within 0.5%, and again with tests/faults/admittance_real_doubled.patch applied to the includes, a deliberate bug that doubles Re(Y) in the shared admittance include and must push every xcheck_q reading past its limit. `python3 -m curmulti.measure.predictions` sets the two forms side by side in doc/core_figures.md from build/sine_forms, so you run `make sine-forms` before it.

### Monte Carlo

`make mc` runs the ac and dc benches with 500 mismatch samples at tt_27 through `signoff sim --samples 500` and writes doc/mc.md from the run's spec/values.csv with curmulti/measure/mc.py. The page gives the least, the greatest, the mean, sigma and the mean plus and minus 3 sigma of each code ratio, and the mean and sigma of the DC current into X at G = 64, each against its stretch row. signoff sim exits non-zero when a stretch row misses, so make goes on to the page's script, and the script fails a run that lacks any of the 500 samples or whose mean and 3 sigma disagree with signoff's own. The sign-off's rows in CI keep their 40 samples.

### Stability benches

In use X is driven by a current, and a bench that holds X with a voltage source cannot see the resonance that the bank's gate lines make with the capacitance at X. The xdrive bench therefore drives X with an AC current and writes the impedance at X for each octave code. The DC current into X (about 0.27 uA at G = 64, tt_27) would lift X by a quarter volt through the 1 MOhm, so at each code the deck moves the DC source VDC by the error of X three times before the guard reads the point, and X then sits within a millivolt of vdd/2, where the margin check judges the devices. The post refuses a code whose X lies more than 10 mV from vdd/2.

The post script, curmulti/measure/xdrive.py, fits a rational function to each table by vector fitting (curmulti/measure/vectfit.py) and prints the least damping ratio of the judged poles, a real pole counting as 1 and a right-half-plane pole as negative. It keeps the fit with the fewest poles, 1 to 26, whose largest error relative to the table is at most 1e-6, and fails the figure when no fit meets that bound. The table runs to 1 GHz and the judged band to 300 MHz, so that a mode near 300 MHz is fixed by the points above it. A pole is judged when its natural frequency lies in the band, its term reaches the fit bound somewhere in the table, and a second fit, of the table cut at 600 MHz, holds a pole within 2% in frequency and 0.02 in damping of it. A fit over a wide table can add a spare pair of arbitrary damping, and such a pair moves when the table's end moves. A fit of the same table with one more pole was tried as the second fit and kept the spare pairs of the cluttered test case in place. The log lists every pole with the reason why it was not judged. The figure fails when no pole is judged. tests/test_xdrive.py holds the fit to impedance tables of the sizing's small-signal model with known poles, tests/cases/xdrive_*.txt, which tests/cases/xdrive_tables.py writes (the tables begin with the bench's own first line, so the script, not the file, says that they are generated). The cluttered table holds a 2 MHz mode damped 0.7 behind forty seeded pole and zero pairs from 10 MHz to 5 GHz, as a circuit's many poles, with one seed at each code's place. At three seeds the fit over the whole table adds a pair less damped than any true pole, which the second fit does not find, and the post reads 0.700. At seed 11 both fits find a pair damped 0.682, so the post reads 0.682, and the test is a listed miss (a strict xfail).

Each follower of the gm_cell is a loop of its own, and capacitance on its source (SA, SB) lowers that loop's damping, so the layout's wiring there counts. tests/test_follower.py runs the xdrive bench on a copy of the project whose gm_cell holds 50 fF on each follower source (tests/cases/follower_sources.spice). At fs_m40 every octave code must read 0.5 or more. At tt_27 the fit must find the follower's mode within 10% in frequency and 0.05 in damping of the sizing's follower_mode_tt_27.

The loop bench holds cap_array, gm_cell, mirror_bank and bias as the top joins them, except that the N copy's port drives the net ncopy, and the probe VPROBE (a voltage source from ncopy to n) and IPROBE (a current source into ncopy) close the loop. xschem/tb/probe.spice runs two AC sweeps, one with each source, and curmulti/measure/loop.py forms the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -V(ncopy)/V(n) from the voltage run and Ti = (1 - I)/I from the current run, I being the probe current into n. It reads the phase margin at the single unity-gain crossing from the phase unwrapped from 1 Hz, so an unstable loop reads a negative margin. The sweep starts far under the loop's first pole (35 to 50 Hz), where a loop of the right sense lags by 1.1 to 1.7 degrees at every corner. The post fails a loop whose phase at 1 Hz lies within 15 degrees of 180 (the wrong sense) or more than 15 degrees from both 0 and 180 (a sense that cannot be told), one that starts below unity gain, and one that crosses unity more than once. Because the bench holds the blocks, signoff/curmulti.toml lists them as cells, schematic only until their layouts exist.

doc/stability.md compares both benches with each other and with the sizing at tt_27 and G = 64. With X held, the closed-loop poles of the loop at N are also poles of the admittance at X, so the poles of the loop bench's joined node are set against those of the xdrive table turned into the block's admittance. You rewrite it with `python3 -m curmulti.measure.stability`, which runs both benches through `signoff sim`, and tests/test_stability.py holds the same comparison. Since the followers' drain capacitors, the pole match between the two benches and the resonance against the sizing fail, and the test lists both as misses (doc/design_review.rst, row S15). The phase margin still agrees with the sizing.

The fault msb_half_width (tests/faults/msb_half_width.patch, written by tests/faults/msb_half_width.py) halves W of the 32 units of group D in the mirror bank schematic. signoff plants it in a copy of the project, and ratio_64_32 on the schematic must fail. The fault degeneration_short_xdrive (written by tests/faults/degeneration_short.py) joins the follower source SB to SA in the gm_cell schematic, which shorts the degeneration resistor, and xdrive_g64 on the schematic must fail.

### Transconductor and reference benches

The gm and startup benches hold blocks of their own rather than the core, so they carry no operating-point guard of N. Each post script checks its own operating point instead.

| Bench | Device under test | Stimulus | Figures |
|---|---|---|---|
| gm | gm_cell, biased by the bias cell | Inputs 0.05 V peak each, in opposite phase about VREF (0.2 Vpp differential) at 10 kHz, both outputs held at VREF by a copy of it through ammeters, two periods at a fixed 50 ns step | gm_us, gm_thd_db, branch_mod_a, branch_mod_b |
| startup | Four copies of the bias cell, each with its own supply | VDD ramped from 0 in 10 us, 1 ms and 100 ms, and dipped from vdd to 0.5 V in 1 us, held 1 ms and brought back over 10 ms, all in one transient | iref_ratio and release_ratio for each waveform, also printed as iref_ratio_WAVE and release_ratio_WAVE |

The gm post, curmulti/measure/gm.py, reads the second period. gm_us is the differential output current (the current sunk at PL less the current sourced at NL) over the differential input, with the sign that a negative loop at N needs. gm_thd_db is the THD of that current over harmonics 2 to 10. branch_mod_a and branch_mod_b are the peak deviation of each output from its mean, over that mean; the outputs mirror the followers' shunt currents 1:1, so a value of 1 means a shunt cut off, and gm_thd_db is then printed as failed. Before it reads anything the post refuses a node more than 10 mV past a rail and an output at rest outside 0.5 to 2 times the sizing's typical reference current. curmulti/measure/harmonics.py, which the sine bench shares, takes the harmonics of a record with a fixed step over a whole number of periods after settling, and refuses any other record.

The startup post, curmulti/measure/startup.py, reads each waveform 1 ms after its supply reaches vdd. Without the start-up device the beta multiplier still leaves its zero-current state through leakage, slowly in the cold and quickly when hot, so a reading taken long after the supply settles would not tell a working start-up from a dead one (doc/design_review.rst, finding 4, gives the fault's run). iref_ratio is the bias cell's VDD current over the sizing's predicted value at tt_27. The VDD pin carries four branches of the reference current (MB3, MB4, MVS, and MCPB with MCNS), so release_ratio is the VDDS current over a quarter of the VDD current. A supply more than 1 mV from vdd at the reading fails both figures of its waveform, and release_ratio is not read when iref_ratio is under 0.5, because the reference is then not running.

```
signoff sim signoff/curmulti.toml gm --corner ss_m40
signoff sim signoff/curmulti.toml startup --corner ff_m40
```

| Fault | Patch | Must fail |
|---|---|---|
| degeneration_short | SB joined to SA in the gm_cell schematic, the same change as degeneration_short_xdrive (tests/faults/degeneration_short.py) | gm_thd on the schematic |
| startup_disabled | MST's gate on VSS in the bias schematic (tests/faults/startup.py) | startup on the schematic |
| startup_stuck_on | MST's gate on VDDS in the bias schematic (tests/faults/startup.py) | startup_release on the schematic |

## Saturation margins

`make margins` runs one operating point per corner, at the 15 corners and the five crossings, at the four octave codes on build/netlist/curmulti.spice, with X at vdd/2, and reads vds and vdsat of every signal-path device from ngspice: every MOSFET of the gm_cell, and the units, cascodes, gate-line diodes and N copy of the mirror bank. Units of a group that is off at the code are left out. It prints the least |vds| - |vdsat| of each corner with its device and code, writes build/margins/summary.txt, and fails when a margin is under 50 mV (the architecture, section Headroom) or when a corner can't be judged.

```
python3 -m curmulti.checks.margins build --corner ss_m40
```

## Running ngspice

Every ngspice run of the project outside the sign-off goes through `curmulti.spice.run(name, text, folder)`: the sizing's characterisation and load check, the margin check and the tests. It writes the deck and a .spiceinit that sets one thread into the run folder, runs ngspice in batch mode, and returns the printed output with every line that reports an error. The callers fail on any such line. A failed convergence aid ("Warning: Dynamic gmin stepping failed") counts as an error only when no later aid completes the same operating point, because ngspice goes on to true gmin stepping and source stepping, and the start-up loop of the bias cell sends the cold corners' operating points there.

A run is bounded by the analysis points that its deck asks for, at most 100,000, and never by seconds, so a slow host judges a deck as a fast one does. The runner counts op, dc, ac, noise and tran lines, multiplies them by the foreach and repeat loops around them, and follows includes inside the project. It refuses a deck that it cannot count, such as one with a parameter in a sweep or a while loop, and one over the limit, before ngspice starts. ngspice's own iteration limits bound the work at each point.

## Layout of the repository

| Path | Contents |
|---|---|
| curmulti/ | Python package: tech.py (layers and rule values), primitives/, checks/, sizing/, blocks/ (netlisting, and the mirror bank and top scripts), spice.py (the one ngspice runner), measure/ (bench post scripts) |
| xschem/ | Block schematics and symbols, xschemrc, and the benches in tb/ |
| signoff/ | curmulti.toml, the locked curmulti.limits.toml, pending |
| doc/ | Design review, sizing report, core figures against the sizing, CI times |
| tests/ | Tests, cases/ with the scripts and decks that make their inputs, and faults/ with the planted faults |
| build/ | Everything generated; never committed |
