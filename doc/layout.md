# Layout of ring3 and csring3

The ring3 layout is drawn by a laygo2 generator (layout/ring3.py) on a laygo2 technology written for sky130A (layout/sky130a.py). It holds the three delay cells of the ring, each an NMOS transconductor under a PMOS load, the n-well with its tap row, the VDDR strap and a p+ guard ring. Every device size is read from the design file when the generator runs, so a changed design file gives a redrawn block. The figures below are for the reference sizing of designs/ring3.toml (WN = 1.26 um, LN = 0.5 um, WP = 6 um, LP = 0.5 um).

## Floorplan

The three cells stand side by side at a pitch of four tracks (3.10 um for the sized design, whose 1.27 um NMOS is the longest gate, and 1.56 um at the reference sizing's 0.5 um). Each cell has a one-finger sky130_fd_pr__nfet_01v8_lvt in the lower row and a one-finger sky130_fd_pr__pfet_01v8_lvt above it, with source on the left, gate in the middle and drain on the right. All gates are vertical poly with their contact below the diffusion. The source and drain diffusions extend exactly SD_LENGTH of sesringsizer/rules.py (0.285 um) beyond the gate, which is the length the netlist template uses for ad, as, pd and ps.

VIN runs on met1 through the NMOS gate contacts. The NMOS sources reach the bottom side of the guard ring on li1. A met1 strap joins the NMOS drain to the PMOS drain of its cell. Each phase then crosses to the next PMOS gate on a met2 row of its own between the two device rows, with a via at the drain strap and a via on the gate contact. The rows are staggered so that no cell has its gate via and its drain via side by side, and a gate contact that lies below its via row climbs to it on met1. PH2 returns to the PMOS gate of cell 0 on the lowest row, which is the ring feedback metal and is drawn by one separate call in the generator.

The PMOS row sits in one continuous n-well that also holds an n+ tap row above the devices. VDDR is a met2 strap of its own over the top of the PMOS row and the tap row, with one via on every PMOS source and six vias on the tap row. It touches no other supply. A closed p+ guard ring of tap, li1 and met1 surrounds the block and is tied to VSS.

| port | label layer | place |
|---|---|---|
| VIN | met1 (68/5) | VIN line along the NMOS gate contacts |
| PH0, PH1, PH2 | met1 (68/5) | drain strap of cell 0, 1 and 2 between the rows |
| VDDR | met2 (69/5) | VDDR strap |
| VSS | met1 (68/5) | bottom side of the guard ring |

For the sized design the bounding box, with the implants, is 7.39 um by 11.44 um, which is the 84.5 um2 that signoff reports as ring3.area_um2 (77.8 um2 at the reference sizing).

## Technology

All laygo2 coordinates are integers in nanometres. The layer map holds the drawing, label and pin purposes of the sky130A GDS layers that the block uses.

| template | contents |
|---|---|
| nmos, pmos | diffusion, poly with end cap and gate contact pad, licon, npc, li1, mcon and met1 on the gate and on the source and drain, nsdm or psdm, lvtn enclosing the gate by 0.18 um, n-well for the PMOS |
| ptap | p+ tap strip in psdm with licon, li1, mcon and met1, horizontal or vertical |
| ntap | n+ tap strip in nsdm and n-well with licon, li1, mcon and met1 |
| via_mcon, via_via1 | contact with its landing pads, centred on a grid point |

The track pitch is half the contacted poly pitch of the longest gate (L + 0.28 um, 0.775 um for the sized design). It is widened where a short gate would bring via pads on neighbouring tracks too close, and the source and drain li1 then bridge from the contacts to the tracks. The placement grid has the contacted poly pitch (1.55 um for the sized design) in x and 0.40 um rows in y, and a cell takes two placement columns. The routing grid li1_met1 carries li1 on the tracks and met1 on the rows with mcon at the crossings. The routing grid met1_met2 carries met1 on the tracks and met2 on the rows with via1 at the crossings.

A PMOS gate contact lies 0.235 um below its diffusion against 0.19 um for the NMOS, because a poly licon must clear psdm by 0.11 um. Where a short gate leaves the source and drain li1 near the gate li1 pad, the contact steps down further.

## Running the generator

From the repository root:

    make layout

which runs `python layout/ring3.py --design designs/ring3.toml --out build/gds/ring3.gds` in the project's virtual environment.

The generator creates the output folder and prints the bounding box of the top cell ring3. tests/test_layout.py builds the GDS into a temporary folder under build/, checks that ring3 is the only top cell and that every port label lies on its metal, and redraws the block with WN divided by 3 and with WP halved.

laygo2 0.6.9 writes the GDS through its gds interface (gdspy 1.6.13) but writes its integer coordinates as micrometres and leaves Text objects out. The export therefore reads the laygo2 file with klayout.db, scales it by 1/1000 and writes the port labels of the laygo2 design on their label layers. The layout check below and the LEF writer of the views read the GDS with klayout.db too.

## Layout check

layout/check.py (`make check-layout`, run by `make test` before signoff) reads the GDS of the block that DESIGN draws (build/gds/ring3.gds or build/gds/csring3.gds) with klayout.db and checks the structure that signoff's drc, lvs and pex do not judge. Its design file (`--design`, designs/ring3.toml by default) names the topology, whose cell netlist sets the rule for the PMOS on VDDR. Connectivity comes from klayout.db's LayoutToNetlist over the drawn layers diff (less poly), tap, poly, licon, li1, mcon, met1, via and met2, and each port is found by its label on li1, met1 or met2.

A PMOS is a gate of poly over p+ diffusion in the n-well. Each PMOS is matched by the port on its gate, or by having no port there, to the PMOS of the cell netlist that the design file renders from its topology's template. It must have as many diffusions on VDDR as they have, and the layout must hold as many of each kind as the netlist. A switch must therefore never touch VDDR, while a supply device has its source on VDDR and its drain elsewhere.

| block | PMOS | gate | diffusions on VDDR |
|---|---|---|---|
| ring3 | XP0, XP1, XP2 (loads) | PH2, PH0, PH1 | 1 |
| csring3 | XP0, XP1, XP2 (switches) | PH2, PH0, PH1 | 0 |
| csring3 | XPS0, XPS1, XPS2 (starving), XPB (bias) | VBP, no port | 1 |

| check | fails with |
|---|---|
| the top cell is the cell of the design file's topology | the top cell of FILE is CELL, not the CELL of DESIGN |
| the p+ tap (tap inside psdm) merges into exactly one polygon with a hole | the p+ guard ring is not one closed loop |
| every diffusion lies inside that hole | the p+ guard ring does not surround every device |
| every piece of p+ tap is on the net of the VSS label | the p+ guard ring is not connected to VSS |
| the net of the VDDR label holds met2 | VDDR has no met2 strap |
| the layout holds a PMOS | the layout holds no PMOS |
| the gate of every PMOS is on a port, or on no port, as the gate of a PMOS of the netlist is | the PMOS at (x, y) um has its gate on NET, which no PMOS of CELL has |
| a PMOS that the netlist puts on VDDR has a diffusion on VDDR | VDDR does not reach the source of the PMOS at (x, y) um |
| a PMOS that the netlist keeps off VDDR has no diffusion on VDDR | VDDR reaches the PMOS at (x, y) um, which CELL keeps off VDDR |
| a PMOS that the netlist puts on VDDR has no more diffusions there than in the netlist | the PMOS at (x, y) um has 2 diffusions on VDDR, not 1 |
| each kind of PMOS, by gate port and diffusions on VDDR, is as many as in the netlist | the layout holds N PMOS with the gate on NET and ... on VDDR, not the M of CELL |
| every n+ tap is on the net of the VDDR label | VDDR does not reach the n-tap at (x, y) um |
| no other port label is on that net | VDDR shares a net with PORT |

A missing or unreadable file, a layout without exactly one top cell, an empty top cell, a port without a label and a missing or unreadable design file or one of an unknown topology fail as well. The check does not look at spacing, widths, device sizes, the nets other than VDDR and the PMOS gates, or the parasitics, which signoff checks, nor at whether the guard ring is continuous on li1 and met1 as well as on tap. Note that a PMOS whose gate has lost its port is judged as one on a net of no port, so a csring3 switch cut from its phase is reported as a PMOS that VDDR does not reach.

tests/test_layout_check.py passes the built ring3 and fails copies made in the test with a gap cut across the guard ring, the strap removed, one source via removed, the strap shorted to the top of the guard ring, both diffusions of XP0 on VDDR, VSS relabelled onto VIN, a stray diffusion outside the ring, a diffusion on the ring's band and one reaching 5 nm onto it from the hole (a diffusion that only touches the ring from inside the hole passes), an empty top cell, two top cells, a garbled file and a missing file. It passes the built csring3 and fails copies of it with the gap, the strap removed, the XPS0 source via removed, the strap shorted to the guard ring, VSS relabelled onto VIN, the XP0 source taken off XPS0 and up to the strap, XPS0 shorted from drain to source, XPB shorted so that VBP is on VDDR, a second p-diffusion across the XP0 gate and the XP0 diffusion removed. It fails each layout against the other's design file, and a missing, a garbled and an unknown-topology design file.

## Faults

Each fault is a patch under tests/faults whose first lines say that it is a deliberate test bug. signoff's faults check applies it to a copy of the project, rebuilds the layout with `make layout` and requires the named check to fail.

| fault | patch to layout/ring3.py | must fail |
|---|---|---|
| guard_missing | no guard ring | `make check-layout`, with "the p+ guard ring is not one closed loop" |
| strap_missing | no met2 VDDR strap | `make check-layout`, with "VDDR has no met2 strap" |
| feedback_open | no PH2 return to the PMOS gate of cell 0 | lvs |
| spacing_cut | the VIN met1 line one row lower, 100 nm under the met1 of the NMOS gate contacts | drc |

The faults of csring3 are patches to layout/csring3.py, rebuilt with `make layout DESIGN=designs/csring3.toml`.

| fault | patch to layout/csring3.py | must fail |
|---|---|---|
| csring3_guard_missing | no guard ring | `make check-layout DESIGN=designs/csring3.toml`, with "the p+ guard ring is not one closed loop" |
| csring3_strap_missing | no met2 VDDR strap | `make check-layout DESIGN=designs/csring3.toml`, with "VDDR has no met2 strap" |

The circuit fault of csring3, bias_diode_open, patches templates/csring3.spice.j2 and layout/csring3.py alike, so that lvs still matches: the drain of the bias PMOS XPB is cut off from VBP, which leaves VBP to the bias NMOS alone and the starving PMOS fully on. It is rebuilt with `make netlist layout benches DESIGN=designs/csring3.toml` and must fail spec:linearity. On a patched copy (2026-12-23) `signoff sim signoff/csring3.toml tune --corner tt` gave a deviation of 13.8 % against the 5 % row, and the other rows that the tune, push and startup benches judged held there (push and startup at tt, ss and ff, pushing at 0.51 to 0.76 x KVCO against the 0.8 limit). The aggressor, mc and jitter benches were not run on it. csring3's own deviation of 5.04 % already misses the row (signoff/pending), so until csring3 meets it this fault is caught by a row that also fails without it.

## Sign-off

`signoff run signoff/ring3.toml --only drc,lvs,pex` was run on the reference sizing.

| check | what ran | result |
|---|---|---|
| drc | the kit's KLayout deck sky130A_mr.drc and Magic's drc(full) rules | pass, no violation |
| lvs | Magic extraction and netgen against cells/ring3.spice | pass, 6 devices and 6 ports match, port order as configured |
| pex | Magic extraction with resistance and capacitance | pass, 14.24 fF and 91 resistors of wiring |

The capacitance that the extracted netlist places on each phase, counted over every capacitor on the net, is 3.07 fF on PH0, 3.13 fF on PH1 and 3.43 fF on PH2. About 1.8 fF of it on PH0 and PH1 and 1.1 fF on PH2 couples to VDDR, mostly between the 6 um drain and source straps of the PMOS. PH2 has 1.1 fF to VSS from its longer met2 return.

For the sized design (`signoff extract signoff/ring3.toml` of 2026-12-24) the phases carry 1.75 fF (PH0), 1.88 fF (PH1) and 2.49 fF (PH2) of wiring, 2.04 fF on average. PH2 carries the ring feedback back across the block on the lowest met2 row and has the most, and its swing, like that of PH1, falls below PH0's at the low end of the span (doc/crossings.md).

The same three checks passed on layouts drawn from copies of the design file with other sizes.

| WN | LN | WP | LP |
|---|---|---|---|
| 0.42 um | 0.5 um | 6 um | 0.5 um |
| 1.26 um | 0.5 um | 3 um | 0.5 um |
| 1.237 um | 0.5 um | 2.345 um | 0.5 um |
| 1.26 um | 0.5 um | 3 um | 1 um |
| 1.26 um | 0.5 um | 0.42 um | 1 um |
| 0.84 um | 0.15 um | 4 um | 0.35 um |
| 0.42 um | 0.15 um | 0.6 um | 0.35 um |
| 2 um | 0.8 um | 4.5 um | 0.5 um |

The other signoff groups (lock, lef, spec, rebuilt, goals and faults) were not run, nor were the kit's antenna and density rules. These runs came before the layout check above, which was not run on the layouts of this table.

## csring3

The current-starved rival csring3 is drawn by layout/csring3.py on the same technology (layout/sky130a.py) and with the same guard ring, n-well and VDDR strap scheme as ring3. Every size is read from the nmos, pmos, nstarve, pstarve, nbias and pbias sections of the design file. The figures below are for the starting sizes of the first csring3 sizing run (nmos 0.42 um by 0.15 um, pmos 1.68 um by 0.35 um, nstarve 1 um by 0.5 um, pstarve 4 um by 0.5 um). The candidate that designs/csring3.toml now holds is 8.18 um by 17.39 um (doc/sizing.md).

### Floorplan

Each cell of the ring is one column of four one-finger devices, and the bias branch takes a fourth column on the right. The columns are 1.56 um apart at these sizes. The rows are, from the bottom:

| row | contents |
|---|---|
| VIN | gate contacts of XNS0 to XNS2 and XNB, joined by one met1 line |
| starving NMOS | XNS0 to XNS2 and XNB, sources to the bottom side of the guard ring on li1 |
| inverter NMOS | XN0 to XN2, mirrored so that the gate contact lies above the diffusion, joined to the starving NMOS below by met1 (NS0 to NS2) |
| gate contacts | the XNn contact and, one row higher, the XPn contact, joined on poly, npc and met1 |
| inverter PMOS | XP0 to XP2 |
| VBP | gate contacts of XPS0 to XPS2 and XPB, joined by one met1 line, with PS0 to PS2 crossing under it on li1 |
| starving PMOS | XPS0 to XPS2 and XPB |
| tap | n+ tap row |

A met1 strap joins the drain of XNn to the drain of XPn on the left track of the column. Each phase then crosses to the gate contacts of the next cell on a met2 row of its own. PH1 runs on the row of the NMOS gate contacts and PH2, the ring feedback to cell 0, on the row of the PMOS gate contacts. PH0 runs one row higher and climbs to the gate of cell 1 on met1 over the PMOS gate. The phase wiring therefore stays between the two inverter rows and does not depend on the widths of the starving devices.

In the bias column the VBP line ends on a met1 strap from the drain of XPB down to the drain of XNB. The inverter rows of that column are empty.

XNB and XPB are drawn at the widths of the nbias and pbias sections, at the lengths of nstarve and pstarve, which the design loader requires them to share. Each starving row is as tall as the wider of its cell devices and its bias device, and the VDDR vias sit as low on the starving PMOS sources as the narrower of XPSn and XPB needs. A wider bias device raises the rows above it without changing the shapes of the phase nets, so phase_wiring_um does not depend on the bias sizes.

The inverters sit on the track pitch of ring3, taken from their own longer gate (0.39 um here). The starving devices take the pitch of the longer starving gate for their source and drain tracks. The column pitch is the larger of four inverter tracks and the diffusion spacing of two neighbouring starving devices, rounded up to whole tracks, so starving gates longer than 0.72 um widen the columns. nsdm, psdm and lvtn are drawn as one shape over each stack of rows, because the gaps between stacked devices are narrower than their spacing rules.

Both PMOS rows and the tap row sit in one continuous n-well. VDDR is a met2 strap of its own over the top of the starving PMOS row and the tap row, with one via on the source of XPS0 to XPS2 and XPB and eight vias on the tap row. A closed p+ guard ring of tap, li1 and met1 surrounds the block and is tied to VSS.

| port | label layer | place |
|---|---|---|
| VIN | met1 (68/5) | VIN line along the starving NMOS gate contacts |
| PH0, PH1, PH2 | met1 (68/5) | drain strap of cell 0, 1 and 2 between the inverter rows |
| VDDR | met2 (69/5) | VDDR strap |
| VSS | met1 (68/5) | bottom side of the guard ring |

At those sizes `python layout/csring3.py --design designs/csring3.toml --out build/gds/csring3.gds` printed a bounding box of 8.18 um by 12.99 um, which is the 106.26 um2 that signoff reports as csring3.area_um2. The guard ring measures 7.93 um by 12.74 um over its outer edges and leaves 7.25 um by 12.06 um inside.

phase_wiring_um of layout/csring3.py gives 5.92 um, 5.52 um and 6.30 um for PH0, PH1 and PH2. It counts the drain metal over both inverter drains, the strap between them, the met2 row, the gate climb and the met1 between the two gate contacts of the next cell.

### Sign-off

At the same sizes `signoff extract signoff/csring3.toml` matched the layout to cells/csring3.spice, and `signoff run signoff/csring3.toml --only drc`, `--only lvs` and `--only pex` passed: no drc violation, 14 devices and 6 ports matched in the configured port order, and 21.16 fF of wiring. The extracted netlist holds 1.85 fF on PH0, 1.83 fF on PH1 and 2.01 fF on PH2, counted over every capacitor on the net.

The same extract, drc and lvs passed on layouts drawn from design files under build/ with other sizes, each against a netlist written by `python -m sesringsizer netlist` from the same file.

| nmos | pmos | nstarve | pstarve |
|---|---|---|---|
| 0.42 / 0.15 | 1.68 / 0.35 | 0.42 / 0.15 | 0.42 / 0.35 |
| 0.84 / 0.15 | 0.84 / 0.35 | 0.42 / 0.15 | 0.42 / 0.35 |
| 0.84 / 0.15 | 1.68 / 0.35 | 4 / 2 | 8 / 2 |
| 0.42 / 0.15 | 0.84 / 0.35 | 4 / 2 | 0.42 / 0.35 |
| 0.84 / 0.15 | 0.84 / 0.35 | 0.42 / 0.15 | 8 / 2 |
| 0.84 / 0.15 | 1.68 / 0.35 | 4 / 0.15 | 8 / 0.35 |
| 0.42 / 0.15 | 0.84 / 0.35 | 0.42 / 2 | 0.42 / 2 |
| 0.84 / 0.15 | 0.84 / 0.35 | 1.37 / 0.73 | 5.29 / 1.21 |
| 0.42 / 0.15 | 1.68 / 0.35 | 0.43 / 0.39 | 0.43 / 0.39 |
| 0.42 / 0.15 | 1.68 / 0.35 | 2.13 / 0.41 | 3.07 / 0.51 |
| 0.84 / 0.15 | 0.84 / 0.35 | 1 / 0.5 | 4 / 0.5 |
| 4 / 0.15 | 8 / 0.35 | 0.42 / 0.15 | 0.42 / 0.35 |
| 2.13 / 0.15 | 4.37 / 0.35 | 1.5 / 0.8 | 3.3 / 0.6 |

Sizes are W / L in um. The bias devices of these runs were drawn at the starving sizes. The largest of these gives a block of 15.86 um by 20.19 um. With every device at the greatest width of the sizing step's bounds (nmos 4 / 0.15, pmos 8 / 0.35, nstarve 4 / 2, pstarve 8 / 2 um) lvs passed and drc failed LU.3 in six places, a p-diffusion more than 15 um from an n-tap (plan:layout:csring3-latchup in signoff/pending).

On 2026-12-23 the bias sizes below (W / L in um) were written into copies of designs/csring3.toml under build/csring3_bias/NAME/design.toml, with the other sections as committed (nmos 1.22 / 0.15, pmos 1.17 / 0.35, nstarve 1.2 / 0.35, pstarve 7.91 / 0.35) unless the table gives them. For each copy `python -m sesringsizer netlist --design D --out build/csring3_bias/NAME/csring3.spice --span-out build/csring3_bias/NAME/span.inc` wrote the netlist and `python layout/csring3.py --design D --out build/csring3_bias/NAME/csring3.gds` drew the layout. `signoff run build/csring3_bias/NAME/signoff.toml --only drc,lvs` then judged them, with a copy of signoff/csring3.toml whose schematic and layout name those two files.

| name | nmos | pmos | nstarve | nbias | pstarve | pbias | block (um) | drc | lvs |
|---|---|---|---|---|---|---|---|---|---|
| a | 1.22 / 0.15 | 1.17 / 0.35 | 1.2 / 0.35 | 1.2 / 0.35 | 7.91 / 0.35 | 7.91 / 0.35 | 8.18 by 17.39 | pass | pass |
| b | 1.22 / 0.15 | 1.17 / 0.35 | 1.2 / 0.35 | 0.6 / 0.35 | 4 / 0.35 | 8 / 0.35 | 8.18 by 17.39 | pass | pass |
| c | 1.22 / 0.15 | 1.17 / 0.35 | 1.2 / 0.35 | 0.42 / 0.35 | 7.91 / 0.35 | 0.42 / 0.35 | 8.18 by 17.39 | pass | pass |
| d | 1.22 / 0.15 | 1.17 / 0.35 | 0.42 / 0.35 | 4 / 0.35 | 0.42 / 0.35 | 8 / 0.35 | 8.18 by 20.19 | pass | pass |
| e | 4 / 0.15 | 8 / 0.35 | 4 / 2 | 4 / 2 | 8 / 2 | 8 / 2 | 15.86 by 29.79 | fail, LU.3 in six places | pass |
| f | 1.22 / 0.15 | 1.17 / 0.35 | 1.2 / 0.35 | 8 / 0.35 | 7.91 / 0.35 | 0.42 / 0.35 | 8.18 by 24.19 | pass | pass |
| g | 1.22 / 0.15 | 1.17 / 0.35 | 4 / 0.35 | 0.42 / 0.35 | 8 / 0.35 | 0.42 / 0.35 | 8.18 by 20.19 | pass | pass |

Every run but e ended SIGNOFF PARTIAL with drc and lvs passed, and e ended SIGNOFF FAIL on drc. strmcmp found the layouts of a and e equal to those that the generator drew from the same files before the bias devices had sizes of their own. The layout of b from that earlier generator failed lvs against the netlist of b, with XNB and XPB at the starving widths. The pex, lef and other signoff groups were not run on these layouts.

tests/test_layout_csring3.py builds the design file, four of the sizes above and two bias cases (nbias and pbias at 0.42 um, and at 8 um beside starving devices of 0.42 um). It checks the top cell, the port labels on their metals, the drawn gate sizes, XNB and XPB at the bias widths beside the starving widths, the closed guard ring around every diffusion and a VDDR met2 strap whose net holds no other port, and it runs layout/check.py on each layout against its own design file. It also checks that phase_wiring_um is the same for other bias widths, and fails a missing, a garbled and an undersized design file. Its cases that widen nstarve or pstarve expect a longer phase wiring and fail, because the floorplan keeps the phases clear of the starving devices.
