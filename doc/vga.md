# VGA

The VGA drives the inputs of two ring3 in a pseudo-differential VCO ADC. OUTP feeds the VIN of one ring and OUTN the VIN of the other, and the gain rises with the control current ICTRL. The circuit is rendered from designs/vga.toml through templates/vga.spice.j2 into cells/vga.spice by `python -m sesringsizer netlist` (`make netlist DESIGN=designs/vga.toml`), which also writes the input common mode and the control range for the benches into benches/vga_bias.inc. Every device is a kit device: sky130_fd_pr__nfet_01v8_lvt and pfet_01v8_lvt transistors, an nfet_01v8 gate capacitor, sky130_fd_pr__res_xhigh_po_0p35 resistors and sky130_fd_pr__cap_mim_m3_1 capacitors.

| port | direction | function |
|---|---|---|
| INP, INN | input | differential input, at the input common mode of designs/vga.toml (0.9 V) |
| OUTP, OUTN | output | to the VIN of the two rings, at VCM |
| VCM | input | output common-mode reference, the ring's mid input (0.845 V, which the benches take from designs/ring3.toml) |
| ICTRL | input | control current into the block, 1.5 uA to 16 uA; the gain rises with it |
| VDDA | supply | VGA supply |
| VSS | ground | sources and substrate |

## Circuit

An NMOS input pair (pair) runs from a fixed tail current (tail). The drain current of each pair device is split by a pair of steering devices (steer) whose sources meet at the pair drain. The output-side steering device passes its share to the output, and the supply-side device, whose gate is on VCM, dumps the rest into VDDA. The gate of the output-side devices is the ICTRL pin itself. ICTRL flows into a diode (replica) whose source meets that of a second replica device with its gate on VCM, and both sources are drawn by a sink (sink) that copies the bias current. The replica pair carries the sink current at the same current density as each steering pair carries its half of the tail current, so the fraction f of the pair current that reaches the outputs equals ICTRL divided by the sink current. Above the sink current the supply-side replica turns off and a diode (clamp) on the replicas' source takes the excess, which keeps the ICTRL pin under VDDA (1.11 V to 1.12 V at 16 uA at tt, ss and ff in a control sweep with `signoff sim` on a copy of the design on 2026-12-23, not committed).

The loads are PMOS current sources (load) whose gates a common-mode amplifier (cmpair, cmload, cmtail) drives so that the midpoint of two equal poly resistors (rsense) between OUTP and OUTN equals VCM. The resistors carry no DC current at balance and set part of the differential load. Two MIM capacitors (ccomp) from the load gates to the outputs compensate the loop. The load gates are a common-mode node, so for the differential signal each capacitor is a load to AC ground.

An offset servo integrates the differential output. A five-transistor transconductor (intpair, intload) on a current of a few tens of nA (inttail, four long devices in series) charges a gate capacitor (intcap), and the integrated voltage drives one gate of a pair (aux, auxtail) whose other gate is on VCM and whose drains return a correcting current into OUTP and OUTN. The servo sets a high-pass corner of some tens of kHz (the gain was 8 dB to 13 dB down at 10 kHz in an AC sweep of 2026-12-23 on an earlier sizing of the same circuit, with a scratch deck that is not committed), far under the 1 MHz of the gain and distortion rows.

Every current comes from one bias branch, a poly resistor (rbias, 65 kohm at the nominal 2 kohm per square) into a diode (bias), mirrored in units of the same size: 14 units for the tail, 2 for the sink, 2 for the common-mode amplifier and 1 for the servo's pair.

## Hand sizing

The figures below come from three sources, named at each figure: the characterisation at the VGA's own bias (runs/vga/devices.csv, `make characterise-vga` of 2026-12-23, doc/devices.md), the whole schematic sign-off run `make vga-signoff` of 2026-12-23 at commit 4af2955 (run A, with ring3's extracted netlist as the load), and an ngspice operating point of the VGA at tt with 4.90 uA of control made with a scratch deck outside the project (run B, not committed).

### Gain control

The review of the VGA plan (V1) found that a pair whose gain is set by its tail current spans too little gain while it holds -30 dB of distortion at full scale, because its overdrive falls with its current. This design keeps the pair's current fixed and sets the gain by the steered fraction f, so the gain is A = f gm R_eff, with gm the pair's transconductance and R_eff the differential load of each output.

The supply current of run A is 114.0 uA at the least control and 118.6 uA at the greatest. Below the sink current the supply carries 20 bias units (the branch, 14 tail, 2 sink through the replicas, 2 common-mode and 1 servo units), and above it 18 units and ICTRL, so both readings give a bias unit of 5.70 uA. The sink then takes 11.4 uA, and the steered fraction runs from 1.5/11.4 = 0.13 to 1 over the control range, a span of 17.6 dB if the gain followed f alone. Run A spans 19.3 dB at tt, from 7.79 dB to 27.13 dB, because at the least control the pair also works in the linear region (Headroom).

| corner | gain at 1.5, 2.7, 4.9, 8.9, 16 uA (dB), run A | span (dB) |
|---|---|---|
| tt | 7.79, 11.03, 14.32, 18.96, 27.13 | 19.3 |
| ss | 8.19, 11.52, 15.01, 20.40, 26.77 | 18.6 |
| ff | 7.51, 10.64, 13.75, 17.84, 27.64 | 20.1 |

At the greatest control the pair device carries 44.0 uA with a gm of 0.700 mS (the noise bench's operating point in run A, gm/ID 15.9 /V), so the 27.13 dB (22.7 times) of tt put R_eff at 32.4 kohm. Each sense resistor is 108.6 kohm at the nominal sheet resistance (19 um by 0.35 um), so the output resistance of the loads sets most of R_eff. The load's lambda at 0.75 um is 0.64 /V at tt (runs/vga/devices.csv), an output resistance of about 35 kohm at 44 uA, and 108.6 kohm in parallel with it is 26.5 kohm, within 20 % of the measured figure.

### Distortion

At the greatest control the input is 23.3 mVpp differential for 500 mVpp of output (run A, thd at tt). For a pair with gm/ID of 15.9 /V the third harmonic of the pair alone is about (11.6 mV / 126 mV)^2 / 12, -63 dB, so the -37.5 dB that run A measures at tt comes from the output stage, where each output swings 125 mV around VCM across the loads' output resistance. The longer the load, the lower this distortion (see Trade-offs).

At the least control the input is 203.5 mVpp (run A, tt). The pair's drains sit only 58 mV above its tail there (run B), so the pair works in the linear region, where its current at a given drain voltage is linear in the gate voltage. Run A measures -51.1 dB at tt, -54.7 dB at ss and -45.0 dB at ff at the least control. A square-law pair in saturation with the 0.134 V of overdrive that the characterisation gives at tt (VGS 0.670 V against Vth 0.536 V) would reach about (102 mV / 134 mV)^2 / 32, -35 dB.

| corner | thd at least / greatest control (dB), run A | input at full scale, least / greatest (mVpp) |
|---|---|---|
| tt | -51.1 / -37.5 | 203.5 / 23.3 |
| ss | -54.7 / -36.7 | 195.5 / 24.3 |
| ff | -45.0 / -38.8 | 209.1 / 21.9 |

### Bandwidth

Each output carries the input of one ring (three gates of 1.26 um by 1.33 um, ring3's NMOS at the time of run A, and their wiring, about 45 fF), one compensation capacitor of 15 um2 (about 30 fF), the drains of two loads (21 um2 of drain and 150 um of gate overlap, about 58 fF), one steering drain (about 16 fF) and a gate of the servo, about 150 fF in all. With R_eff of 32.4 kohm the output pole lies near 33 MHz. The droop of run A at tt, 1.53 dB from 2 MHz to 20 MHz, corresponds to a single pole at 30.6 MHz, and the gain of 22.7 at that pole is a gain-bandwidth of about 695 MHz into the rings. The droop reaches 2.20 dB at ss, where R_eff and the capacitances are highest, and 0.99 dB at ff.

### Noise

The thermal channel noise of the pair and its loads, sqrt(2 x 4kT x 2/3 x (gm_pair + gm_load)) / gm_pair with gm_load = 0.652 mS, is 7.81 nV/rtHz at tt (run A, vn_hand_nv). The noise bench measures 11.07 nV/rtHz at 5 MHz, 1.42 times the hand figure. The rest is flicker noise of the pair and loads, the sense resistors and the servo's pair.

### Offset

The servo drives the differential output to the input offset of its own transconductor, so the output offset is that of the intpair devices, 1 um by 4 um each. With the kit's Vth mismatch coefficient of 5.456 mV um for nfet_01v8_lvt, the pair's difference has a sigma of sqrt(2) x 5.456 / sqrt(4) = 3.86 mV, 11.6 mV at 3 sigma. Run A measures 13.9 mV at 3 sigma over 40 samples at tt, against the 30 mV of the row. Without the servo (the fault vga_servo_open) the same samples reach 184 mV at 3 sigma.

### Headroom

Node voltages at tt with 4.90 uA of control (run B):

| node | voltage (V) |
|---|---|
| tail (S) | 0.230 |
| pair drains (DN, DP) | 0.288 |
| replica sources (X) | 0.287 |
| ICTRL | 0.829 |
| load gates (PG) | 0.742 |
| outputs | 0.849 |

The pair's drain-source voltage is 58 mV at this control and rises as ICTRL lifts the steering gates. The loads keep 0.355 V of source-drain voltage at VCM and 0.23 V at the top of the full-scale swing. The tail units keep 0.23 V of drain-source voltage.

### Common-mode loop

The gain bench drives VCM with an AC source at the greatest control and takes h = v(out_cm)/v(VCM). The sense midpoint returns the output common mode with unity gain, so the loop gain is T = h/(1 - h). This is exact only where VCM reaches the outputs through the common-mode amplifier alone. VCM also drives the supply-side steering and replica gates, but the replica moves the ICTRL pin with VCM, so the split, and the output current, do not change to first order. Run A prints a phase margin of 79 degrees at 7.3 MHz at tt, 82 degrees at 4.6 MHz at ss and 74 degrees at 12.8 MHz at ff. Without the compensation capacitors the margin falls to 24 to 38 degrees (fault vga_compensation_removed on a patched copy), and the loop still settles after the supply ramp, so the cm row does not catch that fault (signoff/pending).

The common-mode error of run A is 6.1 mV to 7.5 mV, largest at the least control, where the loads carry least current and the offset of the small common-mode amplifier (0.42 um by 8 um) is referred to the outputs. The supply ramp runs for 1.2 us, and the row takes its last 100 ns.

### Current

The supply current at the greatest control is 18 bias units and ICTRL, 118.6 uA at tt in run A against the 0.2 mA of the row.

## Results

All rows of the specification are met on the schematic at tt, ss and ff in run A (SIGNOFF FAIL only because the VGA has no layout, so the rows on an extracted netlist stand in signoff/pending).

| row | limit | worst in run A | where |
|---|---|---|---|
| gain_max | at least 24 dB | 26.77 dB | ss |
| gain_min | at most 12 dB | 8.19 dB | ss |
| gain_step | at least 1 dB | 3.12 dB | ff |
| bandwidth | at most 3 dB | 2.20 dB | ss |
| cm | at most 10 mV | 7.55 mV | ss |
| thd | at most -30 dB | -36.75 dB | ss |
| noise | at most 30 nV/rtHz | 11.07 nV/rtHz | tt |
| current | at most 0.2 mA | 0.119 mA | tt |
| system_linearity | at most 3 % | 0.94 % | ff |
| offset | at most 30 mV (3 sigma) | 13.9 mV | tt, 40 samples |

The system bench finds its full-scale input with two passes of a step response. In run A it reached 482 mV to 500 mV of output swing, short of 500 mV by up to 3.6 % at the least control, and the deviation is taken over that swing.

## Sizing by the tool

designs/vga.toml now holds the sizing step's candidate (`make size DESIGN=designs/vga.toml` of 2026-12-23, run D, doc/sizing.md), which started from the hand sizing above. The step searched the tail's units, the pair's, loads' and common-mode loads' widths and the servo tail's units for the least current at the greatest control with the margins of doc/sizing.md. It did not settle in its six rounds (480 ngspice runs, 47 minutes on eight cores), and wrote the candidate of round 3 with status "candidate", the measured candidate with the least current that held every margin.

| round | tail / servo units | pair, load, cmload width (um) | current at tt (mA) | least margin in the schematic runs |
|---|---|---|---|---|
| 1 (hand sizing) | 14 / 1 | 16.0, 75.0, 2.0 | 0.1186 | cm, 7.55 mV against 5 mV |
| 2 | 14 / 2 | 16.0, 52.53, 2.0 | 0.1243 | cm, 4.82 mV |
| 3 (written) | 12 / 2 | 20.16, 38.07, 2.0 | 0.1121 | droop, 1.99 dB against 2 dB |
| 4 | 12 / 1 | 25.4, 27.59, 2.0 | 0.1066 | thd, -32.71 dB against -33 dB |
| 5 | 13 / 1 | 32.0, 27.59, 2.0 | 0.1131 | thd, -32.16 dB |
| 6 | 13 / 1 | 40.32, 23.49, 1.41 | 0.1133 | thd, -30.92 dB |

The hand sizing met every row but not the margins on cm (7.55 mV) and droop (2.20 dB at ss). The step gave the servo a second unit, because one unit returns only about three sigma of the pair's and loads' mismatch current, and two of the 40 offset samples of earlier sizing runs with a narrower pair lay beyond it at 45 mV and 50 mV. It narrowed the loads for bandwidth and took two tail units away. Rounds 4 to 6 narrowed the loads further and missed the thd margin, because the model's distortion at the greatest control does not fall with the load width as steeply as the benches' (Model against the benches below).

| row | limit | hand sizing (run A) | tool's candidate (round 3) |
|---|---|---|---|
| gain_max | at least 24 dB | 26.77 dB (ss) | 27.38 dB (ss) |
| gain_min | at most 12 dB | 8.19 dB (ss) | 6.12 dB (ss) |
| gain_step | at least 1 dB | 3.12 dB (ff) | 3.61 dB (ff) |
| bandwidth | at most 3 dB | 2.20 dB (ss) | 1.99 dB (ss) |
| cm | at most 10 mV | 7.55 mV (ss) | 3.80 mV (tt) |
| thd | at most -30 dB | -36.75 dB (ss) | -33.90 dB (ss) |
| noise | at most 30 nV/rtHz | 11.07 nV/rtHz | 11.16 nV/rtHz |
| current | at most 0.2 mA | 0.1186 mA | 0.1121 mA |
| system_linearity | at most 3 % | 0.94 % (ff) | 1.15 % (ff) |
| offset | at most 30 mV (3 sigma) | 13.9 mV | 12.1 mV |

The figures of the tool's candidate are those of round 3's schematic runs (`signoff sim` of every bench on the candidate, with ring3's extracted netlist as the load). The candidate draws 5.5 % less current than the hand sizing, halves the common-mode error and keeps more servo reach, and gives up 2.9 dB of distortion margin at the greatest control. The whole schematic sign-off of the candidate, `make vga-signoff` of 2026-12-23 (run C), gave the same figures, SIGNOFF OPEN on the rows that wait for a layout and on the uncaught fault vga_compensation_removed, with the other three faults caught.

### Model against the benches

At round 3's candidate the uncorrected model (runs/sizing_vga.csv) is within 1 dB of the benches on the greatest gain at every corner (-0.40, -0.40 and -0.97 dB) and on the droop. The least gain is 0.46 dB high at tt, 1.02 dB low at ss and 2.62 dB high at ff. The model's current is 16 % high at tt and 28 % at ss, because the bias table takes the kit's typical resistors at every corner and the mirrors' units carry less than the bias diode at their lower drain voltage. The gain-bandwidth is 8 % high at tt and 22 % at ss. The thd at the greatest control is 8 dB to 9 dB under the benches at every corner, so the output stage distorts more than the loads' characterised output sweep and the square-law pair account for, and its growth as the loads narrow is larger in the benches (-37.5 dB at 75 um to -30.9 dB at 23.5 um at tt) than in the model. The noise is 32 % under the bench, as the hand figure was (Noise). The common-mode error of the model before its correction is some 20 times the bench's, because the common-mode amplifier's devices are scaled from tables at other lengths and its balance from the load's table, so only its corrected form guides the search. Every miss stands in signoff/pending (plan:model:aim-vga).

## Trade-offs

The loads set the balance between gain, distortion at the greatest control and bandwidth. At 1 um (two 100 um devices a side) the gain at the greatest control reached 29.5 dB at ss but the droop was 3.8 dB at ss. At 0.5 um (one 100 um device) the droop fell to 0.9 dB but the gain fell to 23.3 dB at ss and the common-mode error reached 10.8 mV. These were schematic runs with `signoff sim` on 2026-12-23 on copies of the design, not committed. The design uses 0.75 um.

## Benches

The benches and the figures each prints are listed in the benches reference (VGA benches). The gain, thd, noise and offset benches load each output with an unpowered extracted ring3, whose input capacitance is at least that of a running ring because its NMOS channels are formed. The band and system benches run both rings with their flip-flop loads.
