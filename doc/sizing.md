# Sizing

The sizing step (`python -m sesringsizer size`, `make size`, sesringsizer/sizing.py) chooses WN, LN, WP, LP and the span centre of ring3 for the least ring current at mid input and tt that meets every binding row of the specification at tt, ss and ff with the margins below. It starts from the design file, rewrites it with status "sized" and a first line that names its generator and inputs, and writes runs/sizing.csv, the final device tables (runs/devices.csv, runs/gmid_*.csv), the start-up prediction (runs/startup.csv) and the start-up boundary file (tests/cases/startup_boundary.csv) of the sizing it settles on.

## Margins and bounds

| quantity | held to | from |
|---|---|---|
| f0 at tt, mid input, after extraction | at least 1.25 times the f0 row | specification row f0 |
| KVCO at tt, best-fit line over the span | at least 1.25 times the kvco row | specification row kvco |
| least swing over the span, every corner | at least the swing row plus 0.05 VDD | specification rows swing and startup |
| span | the span row | specification row span |
| pushing ratio at mid input, every corner | at most 0.6 | specification row pushing (0.8) |
| deviation from the best-fit line at tt | at most 4 % | specification row linearity (5 %) |
| current at tt, mid input | the current row | specification row current |
| W/L ratio | at least 1.3 times the worst self-start boundary of tt, ss and ff at 1.2 V and at 1.14 V | design review R2 |

The search keeps WN of at least three minimum widths (1.26 um), WP of at least 2 um, LP of at least 0.35 um and every length of at least 0.15 um. The span ends at 1.05 V at most, as in the reference sizing, so that the stage driving VIN keeps 90 mV under the lowest supply, and it starts at least 0.15 V above the highest Vth,N of the three corners, because the square law describes the NMOS in strong inversion only.

## Delay model

Each phase node carries the D pin of sky130_fd_sc_hd__dfxtp_1, the gate of the next PMOS, the drains of both devices of its cell and its wiring:

    C = C_D + c_gate WP LP + c_dn WN + c_dp WP + C_wire

C_D is read from the kit's Liberty file of the corner's process at the nearest temperature and then the nearest supply (tt_025C_1v80, ss_100C_1v40 and ff_n40C_1v56). c_gate is the mean of Cgg over a gate sweep from 0 to VDD in the PMOS gm/ID table, per unit gate area, which is the charge the phase moves into the next gate per volt. c_dn and c_dp are the drain junction capacitances (BSIM4 capbd at VDS = VDD/2) per unit width, saved by the characterisation with the template's drain areas. C_wire is the mean wiring per phase of the last netlist written by `signoff extract`, counting every capacitor from a phase to any other net, scaled by the phase wiring length that the layout generator draws at the candidate's sizes (layout/ring3.py, phase_wiring_um). Before any layout has been extracted, 3.3 fF is used, the figure of the first extraction.

The levels follow from the square-law fits of runs/devices.csv at the corner. The high level is where the PMOS, with its gate at the low level, carries the NMOS current. The low level is 0 V when the PMOS is then off. The trip point is the phase voltage at which the next PMOS, at VSD = VDD/2, carries the NMOS current.

The fall runs on the NMOS current from the high level to the trip point. It is lengthened by a third of the time that the previous phase takes to raise the PMOS gate from the trip point by the PMOS overdrive at the trip point, because the PMOS current fades out over that time. The rise runs on the PMOS current less the NMOS current. Its gate, the previous phase, is still falling at the NMOS rate s = I_N / C when the rise starts, so the charge moved in a rise time t is

    Q(t) = 0.5 beta (Vov,t s t^2 + s^2 t^3 / 3) = C (V_trip - V_low)

with beta = K'P (W/L)P (1 + lambdaP VDD/2) and Vov,t the PMOS overdrive at the trip point. The frequency is 1 / (N (t_fall + t_rise)) with N = 3. Every NMOS conducts except while its phase sits low, for about half of a fall and a rise in N of each, so the ring current is taken as N I_N (1 - 1/(2N)).

## Search and correction

The search is scipy's differential evolution (fixed seed, 60 generations of 40 candidates, the previous best in the first population) over WN, LN, WP, LP and the span centre, with every margin a constraint that it holds with 1 % to spare. Only the first search of the first round ranges over the whole of the bounds. Every later search stays within 15 % of the measured candidate's sizes and 30 mV of its centre, because the corrections hold near the candidate they were measured on. Among candidates of equal current it prefers the larger least swing margin, at 1 uA for 0.1 VDD. Sizes are rounded to 0.01 um and the centre to 5 mV.

Each candidate that the search proposes is corrected by 29 schematic runs with drain areas: five inputs at tt and three at ss and ff, mid input at VDD plus and minus 60 mV at every corner, and both span ends at each crossed corner, each a 30 ns transient with a 200 uA, 20 ps kick and three flip-flop loads. The crossed corners (signoff/ring3_crossings.toml, the ends of the operating range) are measured and reported, and a swing under the swing row there is printed as a miss, but they do not constrain the search. A run that held them as constraints, with each crossed corner modelled by the fits of the limits corner of the same process plus a measured swing offset, did not converge in six rounds (1512 ngspice runs, `make size` of 2026-12-22), because the model has no description of the swing loss at vin_lo that binds there, so the offset changed with every candidate. The ratio of ngspice to the model (frequency), their difference (swing and pushing) and the current ratio at tt become the corrections of the next search, taken against the position in the span. A search round ends when the search proposes the measured candidate again, or when the measured candidate meets every margin with its wiring added and the new proposal would save less than 2 % of its current. At most six searches run in a round.

A sizing round first runs the characterisation (12 runs) and the start-up study at 1.2 V and at 1.14 V (66 runs) at the candidate's lengths and span, then searches, then draws the best candidate, extracts it with `signoff extract` and runs the same 29 runs on the extracted netlist. The ratio of the extracted f0 at tt to the corrected model with wiring becomes the extraction factor of the next round. The floor moves with a candidate's vin_hi in proportion to the tool's equation (4), anchored on the study of the round. The sizing is taken when a round ends on the candidate that it characterised and studied, and every margin holds on the extracted netlist. At most six rounds run, and the step fails without writing anything when the sizing still changes after them.

## Outputs

runs/sizing.csv holds one row a figure of the final round: the uncorrected model with no wiring beside the schematic runs (frequency and swing at every input and corner, pushing, current), the model with wiring beside the extracted netlist at tt mid input, the extracted figures at every corner, the start-up boundaries at 1.2 V and 1.14 V with the tool's equation (4) beside them, the floor, the ratio, the wiring and node capacitance, and N with the resolution. N is the fewest odd number of cells, at least three, for which N x f_osc reaches the effective frequency of the design file's [adc] feff_mhz, 1875 MHz by default (three times the f0 margin). The resolution is log2(f_tune / f_s x N) with f_tune the extracted tuning range at tt and f_s from [adc] fs_mhz, 100 MHz by default. The step prints the table and a miss line wherever the model is more than 15 % from ngspice at mid input.

## The sized design

`make size` on 2026-12-22 started from the reference sizing with no extracted layout and settled in four rounds and 805 ngspice runs (223, 281, 165 and 136), taking 23 minutes on 8 cores. An earlier run of the same step without the crossed corners took the same path to the same sizing in 601 runs, and the figures of the sign-off and crossing runs below were made on that sizing.

| round | candidate characterised and studied | best of the round | extracted f0 at tt |
|---|---|---|---|
| 1 | reference: WN 1.26, LN 0.5, WP 6, LP 0.5 um, 0.750 to 1.050 V | WN 1.28, LN 1.34, WP 2.0, LP 0.35 um, 0.745 to 1.045 V | 735.3 MHz |
| 2 | the best of round 1 | WN 1.26, LN 0.94, WP 2.0, LP 0.35 um, 0.635 to 0.935 V | 608.0 MHz |
| 3 | the best of round 2 | WN 1.26, LN 1.0, WP 2.0, LP 0.35 um, 0.655 to 0.955 V | 639.9 MHz |
| 4 | the best of round 3 | the same | 639.9 MHz |

The first round's fits were made at the reference lengths, so its model overrated the current that a 1.34 um NMOS needs, and its extracted f0 came out 18 % above the margin. The second round undershot by 2.7 %, and its extraction factor (0.969) moved the third. The sized design is WN = 1.26 um, LN = 1.0 um, WP = 2.0 um, LP = 0.35 um and a span of 0.655 V to 0.955 V, at r = 4.535 against a floor of 3.627. WN, WP and LP sit at their least values. The search drives them there because the next PMOS gate is the largest part of the node, so the smallest gate gives the least current for the f0 margin, and the NMOS length then sets the ratio.

## Model against ngspice

Final round of `make size` on 2026-12-22, schematic runs with drain areas and no wiring against the model with no wiring, both uncorrected.

| corner | input | model | ngspice | error |
|---|---|---|---|---|
| tt | 0.655 V | 322.1 MHz | 404.2 MHz | -20.3 % |
| tt | 0.730 V | 552.9 MHz | 610.3 MHz | -9.4 % |
| tt | 0.805 V | 829.6 MHz | 858.1 MHz | -3.3 % |
| tt | 0.880 V | 1152.6 MHz | 1124.0 MHz | +2.5 % |
| tt | 0.955 V | 1524.8 MHz | 1385.1 MHz | +10.1 % |
| ss | 0.655 V | 293.6 MHz | 347.6 MHz | -15.5 % |
| ss | 0.805 V | 699.2 MHz | 711.7 MHz | -1.8 % |
| ss | 0.955 V | 1242.9 MHz | 1119.0 MHz | +11.1 % |
| ff | 0.655 V | 348.7 MHz | 455.5 MHz | -23.4 % |
| ff | 0.805 V | 1049.2 MHz | 1071.2 MHz | -2.0 % |
| ff | 0.955 V | 2048.7 MHz | 1813.5 MHz | +13.0 % |

At mid input the model is within 3.3 % at every corner, inside the aim of 15 %. At vin_lo it is 16 % to 23 % slow and at vin_hi 10 % to 13 % fast, so its KVCO is about a third too steep. The square law underrates the NMOS near threshold at vin_lo, where subthreshold current adds to it, and the fall of the previous phase is slower than the model's straight ramp at vin_hi. The model's swing is 5 % to 9 % high over most of the span and about 30 % high at vin_lo (0.98 against 0.73 to 0.76 VDD), because a slow fall leaves the phase short of 0 V before its PMOS turns on again. The model's current at tt mid input is 11 % under ngspice (0.0384 against 0.0432 mA), and its pushing ratio 24 % to 33 % under (0.044 to 0.056 against 0.066 to 0.074). The schematic runs correct all of these in the search, which is why the sizing converges although the model does not hold 15 % at the span ends.

With wiring (1.96 fF per phase, scaled from the round's extraction) the model gives 637.1 MHz at tt mid input against 639.9 MHz on the extracted netlist, 0.4 % apart. The node capacitance at tt is 8.42 fF: 1.68 fF of flip-flop D pin, 3.35 fF of PMOS gate, 0.54 fF and 0.90 fF of NMOS and PMOS drain, and 1.96 fF of wiring.

## Sized design against the reference sizing

Reference sizing: `signoff run signoff/ring3.toml --only spec` (and `--only lvs` for the area) on a clone of commit 81c0b40, 2026-12-22. Sized design: the whole `make signoff` run of 2026-12-22 on the sized design, which passed with all nine faults caught. Both on the extracted ring (rc).

| figure | reference sizing | sized design |
|---|---|---|
| WN / LN, WP / LP | 1.26 / 0.5 um, 6 / 0.5 um | 1.26 / 1.0 um, 2.0 / 0.35 um |
| span | 0.750 V to 1.050 V | 0.655 V to 0.955 V |
| W/L ratio | 4.762 | 4.535 |
| current at tt, mid input | 0.1035 mA | 0.0422 mA |
| f0 at tt | 589.8 MHz | 639.9 MHz |
| f0 at ss and ff (printed, not gated) | 483.9 and 748.1 MHz | 535.6 and 787.1 MHz |
| KVCO at tt | 1990 MHz/V | 2543 MHz/V |
| deviation at tt | 1.08 % | 2.87 % |
| least tune swing, tt / ss / ff | 0.827 / 0.826 / 0.829 VDD | 0.772 / 0.786 / 0.763 VDD |
| least startup swing, tt / ss / ff | 0.826 / 0.826 / 0.829 VDD | 0.777 / 0.791 / 0.768 VDD |
| pushing ratio at mid input, tt / ss / ff | 0.123 / 0.125 / 0.119 | 0.066 / 0.072 / 0.062 |
| aggressor error, tt / ss / ff | 0.42 / 0.26 / 0.33 mV | 0.24 / 0.14 / 0.18 mV |
| f0 spread (sigma over mean, 40 samples) | 0.0153 | 0.0120 |
| period jitter at tt | 2.00 ps | 3.41 ps |
| area (bounding box) | 77.8 um2 | 80.0 um2 |
| wiring on the three phases and the supplies (ring3.wiring_fF) | 14.24 fF | 10.70 fF |

The sized ring draws 41 % of the reference current and meets the f0 row with the 25 % margin that the reference missed. Its smaller node raises the period jitter by 1.7 times, which the specification prints but does not bound. The gate area of the PMOS falls from 3 um2 to 0.7 um2 and that of the NMOS rises from 0.63 um2 to 1.26 um2, and the f0 spread over the mismatch samples falls from 0.0153 to 0.0120. The pushing ratio is about half the reference's at every corner.

## Faults

pmos_below_startup_swing and pmos_below_startup_start (tests/faults) set WP to half the PMOS width at the lowest self-start boundary of the committed boundary file, which is 0.51 um for the sized design (tt, r = 2.302), and are rebuilt with `make netlist layout`. Half of that width is above 0.42 um, so LP is not doubled. The first fault must fail the swing row and the second the startup row in signoff's faults check, and both did in the run above. tests/test_sizing.py holds both patches, and gm_width_third, to their rule against the committed design and boundary file.

## Not run

The sizing step does not run in CI, because it takes several hundred ngspice runs; CI holds its outputs through the device, start-up and sizing tests and the whole sign-off. The two-finger PMOS and the gate contacted at both ends were not drawn, because the search chose the least PMOS (2 um), whose drain strap is a third of the reference's. The crossed corners constrain nothing (see above). The model has no term for the swing loss at vin_lo.
