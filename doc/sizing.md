# Sizing

The sizing step (`python -m sesringsizer size`, `make size`) chooses the sizes and the span centre of a ring for the least ring current at mid input and tt that meets every binding row of the specification at tt, ss and ff with the margins below, and holds the swing at the crossed corners of signoff/ring3_crossings.toml, the ends of the operating range. It starts from the design file, rewrites it with status "sized" and a first line that names its generator and inputs, and writes a sizing table and the final device tables of the sizing it settles on. The design file's topology names the cell model: two-device for ring3 (WN, LN, WP, LP), current-starved for csring3 (the starving devices' WNS, LNS, WPS, LPS) and vga for the VGA, whose step is described under VGA below. For ring3 the step writes runs/sizing.csv, the device tables in runs/ (runs/devices.csv, runs/gmid_*.csv), the start-up prediction (runs/startup.csv) and the start-up boundary file (tests/cases/startup_boundary.csv). For csring3 (`make size DESIGN=designs/csring3.toml`) it writes runs/sizing_csring3.csv and the device tables in runs/csring3/.

The package keeps each part in a folder. sesringsizer/models/ holds one cell model for each topology, sesringsizer/sizing/ holds the search, the rounds, the runs of a candidate and the readers, and sesringsizer/views/ holds the views made from a sized design (xschem, Verilog-A, datasheet, record, model check). The modules at the top of the package (design files, characterisation, measurement, tables) serve all of them. A module imports only modules of its own folder or of a layer below it, in the order base, models, sizing, views and the commands (linearity, rival, supply, \_\_main\_\_), with no cycle within a layer, which tests/test_layers.py holds. The step's modules are listed in that order.

| module | contents |
|---|---|
| sesringsizer/sizes.py | the searched sizes of a ring with their rounding and design-file sections, the model's estimate, the step's error |
| sesringsizer/liberty.py | the D pin in the kit's Liberty |
| sesringsizer/models/twodevice.py | the cell model of ring3: delay model, first-order model, corner data, start-up floor |
| sesringsizer/models/starved.py | the cell model of csring3: delay model, bias branch, corner data |
| sesringsizer/models/amplifier.py | the cell model of the VGA (VGA below) |
| sesringsizer/sizing/readers.py | the specification's rows with the margins below, the reference ring's figures, the wiring of an extracted netlist |
| sesringsizer/sizing/search.py | the cell model of each ring topology, corrected model figures, margins, differential evolution, corrections from measured runs |
| sesringsizer/sizing/runs.py | wiring estimate, schematic and extracted runs of a candidate, design files, extraction through `signoff extract` |
| sesringsizer/sizing/rounds.py | the rounds of a ring's step |
| sesringsizer/sizing/outputs.py | a ring's sizing table, sized design file and device tables |
| sesringsizer/sizing/amplifier.py | the VGA's margins, rounds, schematic runs through `signoff sim`, grid search and outputs |

A cell model gives its sizes and their bounds, its corner data from a round's device tables (prepare), its estimate of frequency, current and swing at an input, supply and wiring, any margins of its own (the ratio floor of ring3), and rows of its own in the sizing table. A topology that has no cell model fails with a message that lists the ones the step has, and the design loader refuses a topology that it does not know.

## Margins and bounds

These hold for both rings, except the W/L ratio, which is ring3's own. csring3's f0 and KVCO are also held within 5 % of ring3's (csring3 below).

| quantity | held to | from |
|---|---|---|
| f0 at tt, mid input, after extraction | at least 1.25 times the f0 row | specification row f0 |
| KVCO at tt, best-fit line over the span | at least 1.25 times the kvco row | specification row kvco |
| least swing over the span, tt, ss and ff | at least the swing row plus 0.05 VDD | specification rows swing and startup |
| swing at both span ends, every crossed corner | at least the swing row plus 0.02 VDD | specification rows swing and startup, at the corners of signoff/ring3_crossings.toml |
| span | the span row | specification row span |
| pushing ratio at mid input, every corner | at most 0.6 | specification row pushing (0.8) |
| deviation from the best-fit line at tt | at most 4 % | specification row linearity (5 %) |
| current at tt, mid input | the current row | specification row current |
| W/L ratio | at least 1.3 times the worst self-start boundary of tt, ss and ff at 1.2 V and at 1.14 V | design review R2 |

For ring3 the search keeps WN of at least three minimum widths (1.26 um), WP of at least 2 um, LP of at least 0.35 um and every length of at least 0.15 um. The span ends at 1.05 V at most, as in the reference sizing, so that the stage driving VIN keeps 90 mV under the lowest supply, and it starts at least 0.15 V above the highest Vth,N of the three corners, because the square law describes the NMOS in strong inversion only.

## Delay model of ring3

Each phase node carries the D pin of sky130_fd_sc_hd__dfxtp_1, the gate of the next PMOS, the drains of both devices of its cell and its wiring:

    C = C_D + C_gate(VDD - V) + c_dn WN + c_dp WP + C_wire

C_D is read from the kit's Liberty file of the corner's process at the nearest temperature and then the nearest supply (tt_025C_1v80, ss_100C_1v40 and ff_n40C_1v56 for the corners of the specification). C_gate is the gate capacitance of the next PMOS at the phase voltage V, which is its VSG = VDD - V, from the Cgg sweep of the PMOS gm/ID table per unit gate area. It is small while the next PMOS is off (1.5 fF at VSG = 0 for the sized design at tt) and three times that in strong inversion, so a phase moves less charge above VDD - |Vth,P| than below it. c_dn and c_dp are the drain junction capacitances (BSIM4 capbd at VDS = VDD/2) per unit width, saved by the characterisation with the template's drain areas. C_wire is the mean wiring per phase of the last netlist written by `signoff extract`, counting every capacitor from a phase to any other net, scaled by the phase wiring length that the layout generator draws at the candidate's sizes (layout/ring3.py, phase_wiring_um). Before any layout has been extracted, 3.3 fF is used, the figure of the first extraction. The node capacitance printed in runs/sizing.csv (node_ff) takes C_gate as its mean over the sweep.

The levels follow from the square-law fits of runs/devices.csv at the corner. The trip point is the phase voltage at which the next PMOS, at VSD = VDD/2, carries the NMOS current. The high level is where the PMOS, with its gate at the low level of the previous phase, carries the NMOS current.

The fall runs on the NMOS current from the high level to the trip point, integrated over the phase voltage with C(V) / I_N(V). It is lengthened by a third of the time that the previous phase takes to raise the PMOS gate from the trip point by the PMOS overdrive at the trip point, because the PMOS current fades out over that time. The rise runs on the PMOS current less the NMOS current. Its gate, the previous phase, is still falling at the NMOS rate s = I_N / C at the trip point when the rise starts, so the charge moved in a rise time t is

    Q(t) = 0.5 beta (Vov,t s t^2 + s^2 t^3 / 3) = Q(V_low to V_trip)

with beta = K'P (W/L)P (1 + lambdaP VDD/2), Vov,t the PMOS overdrive at the trip point and the right side the charge of the node from the low level to the trip point. The frequency is 1 / (N (t_fall + t_rise)) with N = 3. Every NMOS conducts except while its phase sits low, for about half of a fall and a rise in N of each, so the ring current is taken as N I_N (1 - 1/(2N)).

### Swing loss

A phase does not fall to 0 V. After it crosses the trip point it keeps falling on its NMOS for one stage delay, t_fall + t_rise, until the previous phase crosses the trip point on its own fall and turns this phase's PMOS back on. Over the last part of that delay, while the previous phase falls from VDD - |Vth,P| to the trip point, the PMOS current grows with the square of its overdrive and takes back a third of the fall, so the phase falls for

    t_past = t_fall + t_rise - t_on / 3

with t_on that time. The rise of the next phase moves its PMOS from saturation into triode while this phase is its gate. The gate charge of that PMOS grows from two thirds to the whole of Cox W L times its overdrive, and the third that moves lifts this phase by

    dV = Cox W L (VDD - V - |Vth,P|) / (3 C)

at the phase voltage V that it has reached after t_rise. Cox W L is taken as 1.5 times the rise of Cgg over the gate sweep of the PMOS table. The low level is where the phase stands after t_past with this lift. It sets the high level of the next phase, whose PMOS gate falls only to it, and the charge of the next rise, so the low level is solved as the fixed point of the edges it sets, by secant steps from 0.1 mV to within 10 uV in at most 60 steps. A ring whose fixed point is not found in those steps is taken as one that cannot switch.

The first-order model that the step used before the swing loss was added (sesringsizer.models.twodevice.first_order: the low level at 0 V, the high level with the PMOS gate at 0 V and the mean gate capacitance on every edge) is kept beside the delay model, and runs/sizing.csv prints both against the schematic runs.

A hand calculation in tests/test_sizing.py holds the swing loss at one cell: a constant node capacitance of 11.33 fF, an NMOS held in saturation at 0.66 V of input (Vth,N = 0.6 V), and a channel capacitance of 2.7 fF. The test iterates the equations above on their own to their fixed point, and the model agrees with it within 0.1 % on the low level, the lift and the frequency. A lift or a turn-on share twice or half as large moves the low level by at least 4 %.

## Search and correction

The search is scipy's differential evolution (fixed seed, 60 generations of 40 candidates, the previous best in the first population) over WN, LN, WP, LP and the span centre, with every margin a constraint that it holds with 1 % to spare. Only the first search of the first round ranges over the whole of the bounds. Every later search stays within 15 % of the last measured candidate's sizes and 30 mV of its centre, because the corrections hold near the candidate they were measured on. A search that walks from the round's own candidate also stays within the same distance of that candidate, because the extraction factor of the round was measured there. Without that second bound the searches of one round could move up to six times 15 % from it, and the factor was applied far from where it was measured. In a replay of csring3 from run 16's candidate without it (2026-12-23, stopped in its fifth round), the extracted f0 went 591, 677, 616 and 688 MHz in rounds 1 to 4, across the f0 match and back. Among candidates of equal current it prefers the larger least swing margin, at 1 uA for 0.1 VDD. Sizes are rounded to 0.01 um and the centre to 5 mV.

Each candidate that the search proposes is corrected by schematic runs with drain areas: the tune bench's seven inputs at tt and three inputs at ss and ff, mid input at VDD plus and minus 60 mV at tt, ss and ff, and both span ends at each of the six crossed corners (31 runs), each a 30 ns transient with a 200 uA, 20 ps kick and three flip-flop loads. Every run saves the three phases, and its swing is that of the least phase, as in the tune and startup benches. The ratio of ngspice to the model (frequency), their difference (swing and pushing) and the current ratio at tt become the candidate's correction, taken against the position in the span, and the swing at each crossed corner is corrected at both span ends in the same way. Each measured candidate of a round keeps its own correction, and a search corrects each sizing that it tries by the measured candidate nearest to it, counting each size by the log of its ratio and the centre by its shift, both in steps of the trust region. The round's best is the measured candidate that meets every margin at the least current, or, while none meets them, the one that misses by least, and the next search starts from it. A search round ends when the search proposes a measured candidate again, or when the best meets every margin with its wiring added and the new proposal would save less than 2 % of its current. At most six searches run in a round.

A correction measured at one candidate does not carry far. At fast_hot_1v26 and vin_lo the delay model's swing is about 0.06 VDD above ngspice, and it follows a longer PMOS and a higher span too little: on the schematic, LP of 0.40 um against 0.35 um or a span 30 mV higher lifts the swing there from 0.62 to 0.74 VDD, while at slow_cold_1v14 and vin_hi the longer PMOS drops it from 0.78 to 0.56 VDD. With one correction for every sizing and the last proposal as the best, the searches of `make size` on 2026-12-24 swung between the two ends of that range and did not settle.

A sizing round first runs the characterisation at tt, ss, ff and the six crossed corners, each at its own temperature and supply (36 runs), and the start-up study at 1.2 V and at 1.14 V (66 runs) at the candidate's lengths and span, then searches, then draws the best candidate, extracts it with `signoff extract` and runs the same 31 runs on the extracted netlist. The ratio of the extracted f0 at tt to the corrected model with wiring becomes the extraction factor of the next round. The extracted swing less the corrected model's swing with wiring, at every measured input of every corner and crossed corner, becomes the swing offset that the next round's searches add. It carries what the schematic cannot show: the phases of the drawn ring carry unequal wiring (PH2, the feedback wire, about 0.7 fF more than PH0), so their swings differ, and at fast_hot_1v26 and vin_lo the least phase of the extracted ring swings about 0.03 VDD less than the schematic. When the build folder holds an extraction drawn at the start's own sizes, round 1 takes its extraction factor and swing offsets from 31 runs of it before its first search. The floor moves with a candidate's vin_hi in proportion to the tool's equation (4), anchored on the study of the round. The sizing is taken when a round ends on the candidate that it characterised and studied, and every margin, the crossed corners' swing among them, holds on the extracted netlist. At most six rounds run. When the sizing still changes after the sixth, the step picks the round whose extracted candidate has the greatest least margin, the earliest among equal ones. It writes that candidate to the design file with status "candidate" and a header that names its round, and writes that round's sizing table and device tables. The device tables, the start-up prediction and the boundary file are those of the candidate that the round characterised, which can differ from its best. The step then prints an unmet line for every margin that the candidate misses, with its extracted figure and its bound, and exits with an error.

The crossed corners differ from the corners of the specification in temperature or supply, so each is characterised at its own. An earlier form of the step modelled each crossed corner with the fits of the specification corner of the same process and the first-order model, plus a measured swing offset. It did not converge in six rounds (1512 ngspice runs, `make size` of 2026-12-22), because the first-order model has no swing loss and the offset changed with every candidate.

## Outputs

runs/sizing.csv holds one row a figure of the final round: the uncorrected delay model and the first-order model, both with no wiring, beside the schematic runs (frequency and swing at every input and corner, the swing at both span ends of every crossed corner, pushing, current), the model with wiring beside the extracted netlist at tt mid input, the extracted figures at every corner and crossed corner, the extracted swing offsets at every measured input, the start-up boundaries at 1.2 V and 1.14 V with the tool's equation (4) beside them, the floor, the ratio, the wiring and node capacitance, and N with the resolution. N is the fewest odd number of cells, at least three, for which N x f_osc reaches the effective frequency of the design file's [adc] feff_mhz, 1875 MHz by default (three times the f0 margin). The resolution is log2(f_tune / f_s x N) with f_tune the extracted tuning range at tt and f_s from [adc] fs_mhz, 100 MHz by default. When the step stops at the round limit, the rows are those of the round whose candidate it writes.

The delay model aims to be within 10 % of the schematic frequency and 0.05 VDD of the schematic swing at every input of the span at tt, ss and ff. The step prints a miss line for every point outside that aim, and every such point stands as a plan:model:aim row in signoff/pending, which tests/test_sizing.py holds against runs/sizing.csv.

## The sized design

`make size` on 2026-12-24 started from the sizing of the step's run of 2026-12-22 (WN = 1.26 um, LN = 1.33 um, WP = 2.0 um, LP = 0.35 um, span 0.695 V to 0.995 V) with that sizing's extraction in the build folder, and settled in three rounds and 771 ngspice runs (381, 226 and 164), taking 45 minutes on 8 cores.

| round | candidate characterised and studied | best of the round | extracted f0 at tt |
|---|---|---|---|
| 1 | the start: WN 1.26, LN 1.33, WP 2.0, LP 0.35 um, 0.695 to 0.995 V | WN 1.26, LN 1.34, WP 2.01, LP 0.36 um, 0.710 to 1.010 V | 639.0 MHz |
| 2 | the best of round 1 | WN 1.26, LN 1.27, WP 2.0, LP 0.36 um, 0.695 to 0.995 V | 629.8 MHz |
| 3 | the best of round 2 | the same | 629.8 MHz |

Round 1 took its extraction factor (0.990) and swing offsets from the start's extraction, on which the least phase at fast_hot_1v26 and vin_lo swung 0.590 VDD against the 0.62 VDD margin. Its first, global search moved far from the start (WN 1.62, LN 1.69 um, LP 0.37 um, span 30 mV higher), and the next five searches, each corrected by the candidates measured nearest to it, came back to a PMOS 0.01 um longer and a span 15 mV higher. Round 2 traded that span for a shorter NMOS, and round 3's search proposed a sizing that would save less than 2 % of the current, so the round ended on its candidate.

The sized design is WN = 1.26 um, LN = 1.27 um, WP = 2.0 um, LP = 0.36 um and a span of 0.695 V to 0.995 V, at r = 5.600 against a floor of 4.626. WN and WP sit at their least values. The binding margins are the swing of the least phase at fast_hot_1v26 and vin_lo (0.621 VDD extracted against 0.62 VDD) and f0 after extraction (629.8 MHz against 625 MHz).

## Model against ngspice

Final round of `make size` on 2026-12-24, schematic runs with drain areas and no wiring against the delay model and the first-order model, both with no wiring and uncorrected (runs/sizing.csv). The swing of ngspice is that of the least phase.

| corner | input | ngspice | delay model | error | first-order | error | swing, ngspice | swing, delay model | swing, first-order |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.695 V | 445.9 MHz | 443.5 MHz | -0.5 % | 380.7 MHz | -14.6 % | 0.803 | 0.802 | 0.974 |
| tt | 0.745 V | 567.5 MHz | 573.6 MHz | +1.1 % | 515.9 MHz | -9.1 % | 0.847 | 0.841 | 0.962 |
| tt | 0.795 V | 703.4 MHz | 716.1 MHz | +1.8 % | 666.6 MHz | -5.2 % | 0.857 | 0.853 | 0.948 |
| tt | 0.845 V | 847.1 MHz | 872.3 MHz | +3.0 % | 832.9 MHz | -1.7 % | 0.850 | 0.848 | 0.932 |
| tt | 0.895 V | 991.8 MHz | 1041.6 MHz | +5.0 % | 1015.0 MHz | +2.3 % | 0.835 | 0.832 | 0.913 |
| tt | 0.945 V | 1132.1 MHz | 1219.6 MHz | +7.7 % | 1213.4 MHz | +7.2 % | 0.818 | 0.811 | 0.892 |
| tt | 0.995 V | 1265.3 MHz | 1384.6 MHz | +9.4 % | 1429.3 MHz | +13.0 % | 0.796 | 0.788 | 0.868 |
| ss | 0.695 V | 381.3 MHz | 395.4 MHz | +3.7 % | 340.7 MHz | -10.7 % | 0.810 | 0.801 | 0.972 |
| ss | 0.845 V | 699.7 MHz | 738.8 MHz | +5.6 % | 698.6 MHz | -0.2 % | 0.839 | 0.837 | 0.932 |
| ss | 0.995 V | 1021.7 MHz | 1139.1 MHz | +11.5 % | 1161.4 MHz | +13.7 % | 0.788 | 0.782 | 0.873 |
| ff | 0.695 V | 520.5 MHz | 515.2 MHz | -1.0 % | 436.1 MHz | -16.2 % | 0.801 | 0.800 | 0.977 |
| ff | 0.845 V | 1069.4 MHz | 1104.8 MHz | +3.3 % | 1066.7 MHz | -0.3 % | 0.868 | 0.861 | 0.932 |
| ff | 0.995 V | 1656.0 MHz | 1830.1 MHz | +10.5 % | 1927.2 MHz | +16.4 % | 0.808 | 0.792 | 0.859 |

The delay model is within 0.02 VDD of the schematic swing at every input and corner, where the first-order model is 0.05 to 0.18 VDD high, and within 10 % of the schematic frequency at every point but vin_hi at ss (+11.5 %) and ff (+10.5 %), which stand as plan:model:aim in signoff/pending. At vin_lo the swing loss and the gate charge that follows the phase voltage take the error from -11 % to -16 % down to 4 % or less. At vin_hi both models are fast, because the previous phase's fall there is slower than the model's ramp at the NMOS rate of the trip point. The pushing ratio of the model is 7 % to 18 % under ngspice, and its current at tt mid input 10 % under (0.0397 against 0.0439 mA). The schematic runs correct all of these in the search.

At the crossed corners the delay model's swing is within 0.02 VDD of ngspice at tt and slow_cold_1v26, and high elsewhere: by 0.029 and 0.035 VDD at fast_hot_1v14, by 0.056 VDD at fast_hot_1v26 and vin_lo, and by 0.038 VDD at slow_cold_1v14 and vin_hi. These are the two ends that bound the span and the PMOS length, and the offsets measured there are what the search corrects.

| crossed corner | input | swing, ngspice | swing, delay model | swing, first-order |
|---|---|---|---|---|
| fast_hot_1v14 | 0.695 V | 0.705 | 0.740 | 0.963 |
| fast_hot_1v14 | 0.995 V | 0.704 | 0.732 | 0.860 |
| fast_hot_1v26 | 0.695 V | 0.650 | 0.706 | 0.972 |
| fast_hot_1v26 | 0.995 V | 0.750 | 0.760 | 0.892 |
| slow_cold_1v14 | 0.695 V | 0.930 | 0.944 | 0.979 |
| slow_cold_1v14 | 0.995 V | 0.753 | 0.790 | 0.819 |
| slow_cold_1v26 | 0.695 V | 0.890 | 0.882 | 0.985 |
| slow_cold_1v26 | 0.995 V | 0.843 | 0.828 | 0.869 |
| tt_1v14 | 0.695 V | 0.828 | 0.827 | 0.970 |
| tt_1v14 | 0.995 V | 0.773 | 0.771 | 0.846 |
| tt_1v26 | 0.695 V | 0.773 | 0.776 | 0.977 |
| tt_1v26 | 0.995 V | 0.810 | 0.801 | 0.885 |

The extracted least phase swings less than the schematic at every corner, by 0.03 to 0.07 VDD against the corrected model with wiring (the swing_offset_extracted rows of runs/sizing.csv), most at vin_lo. At fast_hot_1v26 and vin_lo the schematic swings 0.650 VDD and the extracted least phase 0.621 VDD.

The first run of the step, at its own sizing (LN = 1.0 um, span 0.655 V to 0.955 V), had only the first-order model, which was within 3.3 % at mid input at every corner, 16 % to 23 % slow at vin_lo and 10 % to 13 % fast at vin_hi, with its swing 5 % to 9 % high over most of the span and about 30 % high at vin_lo.

With wiring (2.04 fF per phase, scaled from the round's extraction) the delay model gives 655.8 MHz at tt mid input against 629.8 MHz on the extracted netlist, 4.1 % apart. The node capacitance at tt with the mean gate capacitance is 8.57 fF.

## Sized design against the earlier sizings

Reference sizing: `signoff run signoff/ring3.toml --only spec` (and `--only lvs` for the area) on a clone of commit 81c0b40, 2026-12-22, and the crossing run of doc/crossings.md at that sizing. First sizing: the whole `make signoff` and `make crossings` runs of 2026-12-22 on the sizing of the first run of the step. Sized design: the whole sign-off run of 2026-12-24 at commit 570350f (the record in runs/) and the crossing run of 2026-12-24 at commit bc0393e. All on the extracted ring (rc). The swings of the reference and first sizings are those of PH0, which the benches then measured alone, and those of the sized design are those of the least phase.

| figure | reference sizing | first sizing | sized design |
|---|---|---|---|
| WN / LN, WP / LP | 1.26 / 0.5 um, 6 / 0.5 um | 1.26 / 1.0 um, 2.0 / 0.35 um | 1.26 / 1.27 um, 2.0 / 0.36 um |
| span | 0.750 V to 1.050 V | 0.655 V to 0.955 V | 0.695 V to 0.995 V |
| W/L ratio | 4.762 | 4.535 | 5.600 |
| ngspice runs of the sizing step | none | 805 in 4 rounds | 771 in 3 rounds |
| current at tt, mid input | 0.1035 mA | 0.0422 mA | 0.0429 mA |
| f0 at tt | 589.8 MHz | 639.9 MHz | 629.6 MHz |
| f0 at ss and ff (printed, not gated) | 483.9 and 748.1 MHz | 535.6 and 787.1 MHz | 524.8 and 783.8 MHz |
| KVCO at tt | 1990 MHz/V | 2543 MHz/V | 2141 MHz/V |
| deviation at tt | 1.08 % | 2.87 % | 1.68 % |
| least tune swing, tt / ss / ff | 0.827 / 0.826 / 0.829 VDD | 0.772 / 0.786 / 0.763 VDD | 0.778 / 0.771 / 0.789 VDD |
| least startup swing, tt / ss / ff | 0.826 / 0.826 / 0.829 VDD | 0.777 / 0.791 / 0.768 VDD | 0.776 / 0.769 / 0.786 VDD |
| least tune swing, slow_cold 1.14 V / 1.26 V | 0.614 VDD at 1.14 V, the least of all crossed corners | 0.765 / 0.856 VDD | 0.708 / 0.831 VDD |
| least tune swing, fast_hot 1.14 V / 1.26 V | not recorded, above 0.614 VDD | 0.648 / 0.592 VDD | 0.674 / 0.621 VDD |
| least tune swing, tt 1.14 V / 1.26 V | not recorded, above 0.614 VDD | 0.775 / 0.739 VDD | 0.750 / 0.762 VDD |
| least startup swing, fast_hot 1.14 V / 1.26 V | not recorded | 0.650 / 0.594 VDD | 0.670 / 0.616 VDD |
| pushing ratio at mid input, tt / ss / ff | 0.123 / 0.125 / 0.119 | 0.066 / 0.072 / 0.062 | 0.069 / 0.074 / 0.067 |
| aggressor error, tt / ss / ff | 0.42 / 0.26 / 0.33 mV | 0.24 / 0.14 / 0.18 mV | 0.18 / 0.11 / 0.15 mV |
| f0 spread (sigma over mean, 40 samples) | 0.0153 | 0.0120 | 0.0101 |
| period jitter at tt | 2.00 ps | 3.41 ps | 3.21 ps |
| area (bounding box) | 77.8 um2 | 80.0 um2 | 84.5 um2 |

The sized design holds the swing row with its least phase at every corner of the operating range, for 2 % more current than the first sizing and 41 % of the reference's. The least margin lies at fast_hot_1v26 and vin_lo: 0.021 VDD in the kicked run and 0.016 VDD in the start-up run, whose 0.3 fF of extra load sits on PH2, the phase that already carries the most wiring. The PMOS at 0.36 um is what lifts the low level there, and it lowers the high level at slow-cold and vin_hi, where 1.14 V leaves 0.708 VDD. The slow-cold deviation is 3.07 % at 1.14 V. The jitter bench moves by up to about 10 % from run to run at this sizing (plan:bench:jitter-seed), so the first and present sizings are not told apart by it.

## csring3

csring3 is the current-starved rival of the ultrasonic paper (section V.A, its current-starved VCO figures) at three stages, with ring3's ports, devices and flip-flop loads. Each cell is an inverter (the switches XNn and XPn, on the previous phase) between a starving NMOS XNSn with its gate on VIN and a starving PMOS XPSn with its gate on the bias node VBP. The bias branch is an NMOS XNB on VIN feeding the diode-connected PMOS XPB. Its devices have the starving devices' lengths and widths of their own (the design file's [nbias] and [pbias]), so their widths set the mirror ratio. The sizing step searches the starving devices' widths and lengths (WNS, LNS, WPS, LPS), the switches' widths (WN, WP, at the least lengths of 0.15 um and 0.35 um), the bias branch's widths (WNB, WPB) and the span centre, within these bounds:

| quantity | least | greatest |
|---|---|---|
| WNS | 0.42 um | 4 um |
| LNS | 0.15 um | 2 um |
| WPS | 0.42 um | 8 um |
| LPS | 0.35 um | 2 um |
| WN | 0.42 um | 4 um |
| WP | 0.42 um | 8 um |
| WNB | 0.42 um | 4 um |
| WPB | 0.42 um | 8 um |
| span centre | 0.55 V, or 0.10 V above the highest Vth,N plus half the span | 0.90 V |

The design file names the record of ring3's last whole sign-off run in its [match] section (runs/signoff_ring3.csv). The step reads ring3's extracted f0 and KVCO at tt from it, refuses a record whose run did not end SIGNOFF PASS or lacks either figure, and holds csring3's f0 and KVCO after extraction within 5 % of them either side, or above the f0 and KVCO margins of the table above where those are higher. csring3 has no ratio floor and no constraint of its own.

The search holds csring3's deviation to the linearity row (5 %) itself, without ring3's 4 % aim. No extracted candidate of runs 1 to 17 below met the row while also holding f0 and KVCO within 5 % of ring3's. Before the bias branch's widths were searched, the two that matched both deviated by 5.40 % and 5.46 %, and those under 5 % reached 1804 MHz/V at most, against the 1996 MHz/V that the match needs. With those widths searched, candidates met the row at 2.26 % to 4.40 % and missed the match by 0.4 % of f0 at the nearest. Run 18, whose searches stay near the round's candidate as well (Search and correction), met the row and the match together in its fourth, fifth and sixth rounds.

### Delay model of csring3

Each phase node carries the D pin of sky130_fd_sc_hd__dfxtp_1, the gates of the next inverter's two switches and the drains of this inverter's two switches, at the capacitance per um of width of the switches' gm/ID tables (mean Cgg over the gate sweep, median Cdb), and the wiring of the last extraction scaled by the phase wiring length (layout/csring3.py, phase_wiring_um).

The starving NMOS carries I_N = 0.5 K'N (W/L)NS (VIN - Vth,N)^2 (1 + lambdaN VDD/2). The bias NMOS, at its own W/L and with the starving NMOS's fit, carries the same law with its drain at VDD - VSG, or the triode law where that drain is under its overdrive, and the diode's VSG is where the diode, at its own W/L, carries it. The starving PMOS copies the diode's VSG at VSD = VDD/2, I_P = 0.5 K'P (W/L)PS (VSG - |Vth,P|)^2 (1 + lambdaP VDD/2), so the mirror gives the cells (W/L)PS / (W/L)PB of the bias current where lambda is small. Each edge moves the phase node on its starved current. It starts when the previous phase has turned the switch on, which is taken at the gate drive at which the switch carries the starved current with its source at the starving device's saturation voltage:

    V_on,N = (VIN - Vth,N) + Vth,SN + sqrt(2 I_N / (K'SN (W/L)SN))

and the same for the PMOS switch below VDDR. The previous phase moves at its own edge's rate meanwhile. Each edge ends on its switch in triode, with the gate at the far rail and the source at the starving device's saturation voltage, whose resistance

    R_N = 1 / (K'SN (W/L)SN (VDD - Vth,SN - (VIN - Vth,N)))

with the node adds one time constant (and R_P the same for the PMOS switch with the diode's overdrive), so

    t_fall = C (VDD/2) / I_N + C (V_on,N - VDD/2) / I_P + C R_N
    t_rise = C (VDD/2) / I_P + C (V_on,P - VDD/2) / I_N + C R_P

and f = 1 / (N (t_fall + t_rise)), that is 1 / (2 N t_d) for the mean stage delay t_d. A switch that has no drive left over its source cannot switch the ring. Switches that turn on at VDD/2 and have no resistance leave each edge at C (VDD/2) / I. The time constant is the part of the delay that does not shrink with the starved current, so it compresses the tuning curve towards the top of the span, and it was added after the study below showed that compression in ngspice and not in the model. The supply current is the bias branch plus a node's charge C VDD for each of the N cells in every period. The phases swing from rail to rail, because a phase goes on moving for N - 1 stage delays after it crosses VDD/2, so the model's swing is 1 and the schematic runs give the swing correction. The fits of the starving NMOS are taken over the input span, and those of the switches and the starving PMOS over the window that ends at VDD (doc/devices.md).

The model's error grows with the distance from the candidate that the corrections were measured on, so for csring3 every search stays in the trust region, the first search of the first round too. Eleven runs of the step were made on 2026-12-22, six more on 2026-12-23 and one on 2026-12-24, and none settled. Runs 1 to 17 were stopped, run 18 reached the round limit, and what each changed is in the table. Extracted figures are at tt, as f0, KVCO, deviation and current.

| run | searched with | stopped in | extracted candidates |
|---|---|---|---|
| 1 | deviation at most 4 %, first search over the whole bounds | round 3 | 619 MHz, 1737 MHz/V, 4.87 %, 71.2 uA; 621 MHz, 2062 MHz/V, 5.40 %, 75.0 uA |
| 2 | at most 5 %, first search over the whole bounds | round 1 | none. The first search proposed switches of 0.69 um and 0.99 um, the PMOS switch an eighth as strong (K' W/L) as its starving PMOS, where ngspice ran at 1091 MHz at tt and mid input against at most 656 MHz from the corrected model, and the pushing ratio at ss of the later proposals was 0.83 to 1.03 |
| 3 | as 2, with V_on under VDD at vin_hi held as a margin | round 1 | none. No proposal met it (least margins -0.24 and -0.21), because this first-order V_on passes VDD in rings that run (1.49 V at 0.95 V in at the first start, where ngspice gave 943 MHz) |
| 4 | as 2, with each switch held at least as strong (K' W/L) as its starving device | round 1 | none. The first proposal (WNS 3.87, LNS 0.99, WPS 6.48, LPS 0.87, WN 2.13, WP 3.45 um) gave 1021 MHz, 10.4 % and 98.5 uA on the schematic |
| 5 | as 2, every search in the trust region | round 1 | none, stopped to take the extraction factor at every input |
| 6 | as 5, the extraction factor at every tt input | round 3 | 621 MHz, 1519 MHz/V, 4.97 %, 38.3 uA; 645 MHz, 2022 MHz/V, 5.46 %, 50.3 uA |
| 7 | as 6, LNS of at least 0.5 um, from WNS 1.45, LNS 0.5, WPS 7.9, LPS 0.35, WN 1.2, WP 1.2 um | round 3 | 643 MHz, 1804 MHz/V, 4.81 %, 56.4 uA; 621 MHz, 1809 MHz/V, 5.10 %, 53.5 uA |
| 8 | as 7, from the best of run 7's second round, with an aim of 6 % that the step took as the lesser of it and the row, so 5 % | round 1 | none. The KVCO margin stayed between -0.01 and -0.13 over five searches |
| 9 | as 6, from the best of run 6's second round, with the same 5 % | round 4 | 632 MHz, 1763 MHz/V, 5.10 %, 58.6 uA; 653 MHz, 1834 MHz/V, 6.62 %, 66.3 uA; 663 MHz, 2058 MHz/V, 5.72 %, 64.0 uA |
| 10 | as 9, the deviation not held | round 3 | 674 MHz, 1868 MHz/V, 5.83 %, 58.8 uA; 659 MHz, 1982 MHz/V, 5.87 %, 50.5 uA. The third round's searches could not put the span's centre under 0.84 V, which is Vth,N at ff (0.54 V for its 0.32 um NMOS) plus 0.15 V plus half the span |
| 11 | as 10, the span starting 0.10 V above the highest Vth,N, from the best of run 10's second round (WNS 1.08 um, LNS 0.32 um, WPS 7.8 um, LPS 0.35 um, WN 1.07 um, WP 1.19 um, 0.675 V to 0.975 V) | round 4 | 600 MHz, 1844 MHz/V, 5.69 %, 32.5 uA; 605 MHz, 1902 MHz/V, 10.2 %, 32.5 uA; 660 MHz, 1858 MHz/V, 12.8 %, 37.4 uA |
| 12 | the committed settings of 2026-12-22 together (the row's 5 %, every search in the trust region, the extraction factor at every tt input, the span 0.10 V above the highest Vth,N, the bias branch at the starving sizes), from the candidate of run 6 | round 4 | 696 MHz, 2295 MHz/V, 6.34 %, 71.7 uA; 631 MHz, 2258 MHz/V, 5.52 %, 65.4 uA; 595 MHz, 2275 MHz/V, 5.21 %, 58.2 uA |
| 13 | as 12 with the bias widths WNB and WPB searched, from a start with a weaker mirror (WNS 1.7 um, WPS 8 um, WP 2 um, WNB 0.85 um, WPB 7.91 um, the rest as run 6's candidate), at which the schematic runs gave 778 MHz, 3.40 /V, 2.50 % and 43.6 uA at tt | round 2 | 732 MHz, 2106 MHz/V, 5.39 %, 30.9 uA. The six schematic candidates of round 2 deviated by 4.68 % to 5.61 % while the searches narrowed the PMOS switch to 0.82 um |
| 14 | as 13, with the deviation held at 4 % | round 1 | none. Its first two searches proposed the sizes of run 13, because the aim did not bind yet |
| 15 | as 13, with the mirror gain (W/L)PS / (W/L)PB x (W/L)NB / (W/L)NS held at 0.5 at most and each switch at least a quarter as strong (K' W/L at tt) as its starving device, from run 13's start with WNB 0.84 um and WP 2.2 um | round 1 | none. Its four schematic candidates deviated by 2.34 % to 4.32 %, as in run 13, because neither margin bound |
| 16 | as 13, with the switch resistance in the delay model | round 4 | 706 MHz, 2166 MHz/V, 4.23 %, 31.6 uA; 670 MHz, 2066 MHz/V, 3.58 %, 35.5 uA; 659 MHz, 2090 MHz/V, 4.40 %, 31.9 uA |
| 17 | as 16, with the deviation held at 4 % | round 4 | 714 MHz, 2207 MHz/V, 4.09 %, 34.6 uA; 639 MHz, 1821 MHz/V, 2.26 %, 27.7 uA; 670 MHz, 2173 MHz/V, 3.38 %, 31.5 uA |
| 18 | as 16, each round's searches held within the trust region of the round's candidate as well as of the last measured best, from run 16's third round, the deviation judged on the tune bench's 7 inputs | the round limit | 614 MHz, 1969 MHz/V, 4.21 %, 26.7 uA; 619 MHz, 2104 MHz/V, 4.31 %, 25.7 uA; 612 MHz, 2009 MHz/V, 4.80 %, 27.4 uA; 638 MHz, 2047 MHz/V, 4.70 %, 27.0 uA; 644 MHz, 2043 MHz/V, 3.74 %, 26.4 uA; 650 MHz, 2007 MHz/V, 3.35 %, 27.6 uA |

Runs 1 to 6 started from WNS 1 um, LNS 0.5 um, WPS 4 um, LPS 0.5 um, WN 0.42 um, WP 1.68 um and 0.65 V to 0.95 V, at which the schematic runs gave 656 MHz, 2329 MHz/V, 4.60 % and 32.0 uA at tt. In runs 7 and 8 the span had to start at least 0.15 V above the highest Vth,N (0.52 V at ff for a 0.51 um NMOS), too high for the KVCO. Runs 6 and 9 moved between the KVCO and the deviation from round to round. Runs 9 and 10 start from the best of run 6's second round (WNS 1.2 um, LNS 0.35 um, WPS 7.91 um, LPS 0.35 um, WN 1.22 um, WP 1.17 um, 0.66 V to 0.96 V), the one extracted candidate of runs 6 to 9 that matched ring3's f0 and KVCO. designs/csring3.toml held the starting sizing of each run.

For csring3 the extraction factor of the next round is taken at each of the five tt inputs and read against the position in the span at every corner, where ring3 takes one factor at mid input. The extraction slows the top of csring3's span more than its bottom: in the second round of the run that aimed at 4 %, the extracted frequency over the schematic one was 0.80 at vin_lo and 0.75 at vin_hi, and the deviation rose from 4.78 % to 5.40 %.

tests/test_starved.py holds the model to a hand calculation at one point (0.85 V in, starving NMOS W/L 2, diode W/L 8, switches W/L 2.8 and 4.8, a 6.89 fF node): 32 uA on both edges, turn-on at 1.27809 V and 1.26640 V, switch resistances of 8928.57 ohm and 9259.26 ohm, a fall of 336.71 ps, a rise of 336.47 ps, 495.17 MHz and 44.28 uA, all within 1e-6. A second case halves the bias NMOS (W/L 1): its 16 uA sets the diode at 0.682843 V, the rise runs on 16 uA, and the fall takes 482.71 ps, the rise 394.69 ps, 379.91 MHz and 25.42 uA, within 1e-6. A switch whose threshold takes the whole drive above its source cannot switch the ring. A third case puts a diode of W/L 0.84 beside a bias NMOS of W/L 2, whose drain then sits under its overdrive, and holds the bias branch to a bisection on the triode law. Another adds lambda on both starving devices and solves the bias branch by bisection, and another puts the switches' turn-on at VDD/2, where the frequency is I / (N C VDD) and half the current is the bias branch. Twice the node capacitance halves the frequency, and a stronger NMOS switch shortens only the fall and a stronger PMOS switch only the rise.

### Linearity at ring3's ratio

ring3's extracted KVCO over f0 was 2101 / 625.1 = 3.36 /V in its record of 2026-12-22, on which this study was run (2141 / 629.6 = 3.40 /V in the present record), and csring3 must match both figures within 5 %, so it must tune about 2.9 to 1 over its 300 mV span. `make rival-linearity` (`python -m sesringsizer linearity`, sesringsizer/linearity.py) characterises the design at tt and searches the uncorrected delay model, without wiring, for the least deviation among the sizings within the bounds above whose KVCO over f0 lies within 1 % of a given ratio (differential evolution with a fixed seed, 80 generations of 90 sizings, the rounded sizes judged). It then runs the model's best sizing at ring3's ratio in ngspice as the check of the curve at one point (schematic, tt, the sizing step's 30 ns kicked runs at its five inputs), and runs the design with one section's width scaled at a time, in the model and in ngspice. The study was run twice on 2026-12-23 on the candidate of run 6 with its bias branch at the starving sizes, first with the delay model of commit 323a4f2, which had no switch resistance (runs/linearity_csring3.csv at that commit), and then with the committed model (runs/linearity_csring3.csv).

| KVCO over f0 | least deviation, model without switch resistance | least deviation, committed model |
|---|---|---|
| 2.50 /V | 5.08 % | 1.90 % |
| 2.75 /V | 2.56 % | 0.71 % |
| 3.00 /V | 1.26 % | 0.38 % |
| 3.25 /V | 0.18 % | 0.23 % |
| 3.50 /V | 0.18 % | 0.04 % |
| 3.75 /V | 0.19 % | 0.18 % |
| 4.00 /V | 0.25 % | 0.11 % |
| 4.50 /V | 0.31 % | 0.48 % |
| 5.00 /V | 0.83 % | 0.89 % |

In both forms of the model the expansion of the square-law starved current and the compression of the switches balance somewhere between about 3 /V and 4 /V, and ring3's 3.36 /V lies in that trough. In the first form the best sizing at ring3's ratio (WNS 3.23 / LNS 0.58 um, WPS 2.87 / LPS 0.68 um, WN 0.74 um, WP 2.43 um, WNB 0.47 um, WPB 3.91 um, 0.725 V to 1.025 V) deviated by 0.22 % at 3.39 /V, and ngspice ran it at 2.99 /V with 1.87 % of deviation, 465 MHz at mid input and 24.4 uA. At the candidate itself that model gave 4.41 /V and 1.28 %, against 3.26 /V and 4.96 % in ngspice, and its response to the width levers had the wrong sign:

| variant of the candidate | model without switch resistance | committed model | ngspice | ngspice f0 and current |
|---|---|---|---|---|
| as it is | 4.41 /V, 1.28 % | 3.43 /V, 3.98 % | 3.26 /V, 4.96 % | 903 MHz, 51.9 uA |
| diode PMOS (WPB) twice as wide | 4.54 /V, 1.50 % | 3.82 /V, 2.23 % | 3.26 /V, 2.34 % | 754 MHz, 47.7 uA |
| diode PMOS half as wide | 4.26 /V, 1.15 % | 3.05 /V, 5.98 % | 3.09 /V, 6.53 % | 1004 MHz, 54.4 uA |
| bias NMOS (WNB) half as wide | 4.54 /V, 1.50 % | 3.82 /V, 2.23 % | 3.21 /V, 2.58 % | 754 MHz, 31.8 uA |
| NMOS switch 2.5 times as wide | 4.47 /V, 1.44 % | 3.58 /V, 3.15 % | 3.71 /V, 3.76 % | 593 MHz, 53.5 uA |
| PMOS switch 2.5 times as wide | 4.51 /V, 1.46 % | 3.81 /V, 2.42 % | 3.93 /V, 2.71 % | 640 MHz, 55.0 uA |

In ngspice a weaker mirror, by a wider diode or a narrower bias NMOS, halves the deviation at nearly the same ratio, and the narrower bias NMOS also saves 20 uA of bias current. Wider switches raise the ratio and lower the deviation. The model without switch resistance moved the other way on the mirror and hardly at all on the switches. The step's corrections are factors against the position in the span, measured at one candidate, so they carry the shape of the tuning curve at that candidate, while the search moves the sizes by the model's sensitivities. With the wrong sign on the mirror, each search spent on current the deviation margin that the last correction showed, and the next measurement took it back, which is how runs 1 to 11 moved between the KVCO and the deviation.

A transient of the candidate at tt showed where the compression comes from. It was run on 2026-12-23 with a deck kept outside the project, the sizing step's ring deck at 0.66 V and 0.96 V with ngspice measures of the edges of PH0. At 0.96 V in, a stage delay was 132 ps while PH0 took 68 ps to fall from 1.1 V to 0.6 V and 90 ps to rise from 0.1 V to 0.6 V, and at 0.66 V in it was 436 ps against 405 ps and 355 ps, so about 50 ps of each stage delay does not shrink with the starved current. The PMOS switch of the candidate (1.17 um by 0.35 um) has about 9 kohm in triode at full drive, which with a node of about 5 fF is a time constant of that size. The committed model adds that time constant to each edge (the delay model above). It follows ngspice on every lever of the table within 0.62 /V and 1 point of deviation, and it is within 0.2 /V and 1 point at the candidate.

At its own best sizing for ring3's ratio (WNS 0.9 / LNS 1.23 um, WPS 4.12 / LPS 0.7 um, WN 2.05 um, WP 1.9 um, WNB 3.62 um, WPB 3.6 um, 0.715 V to 1.015 V) the committed model deviates by 0.08 % at 3.37 /V, and ngspice runs that sizing at 2.07 /V with 3.34 % of deviation, 528 MHz at mid input and 61.6 uA. Far from the candidate the model's ratio is 63 % high, so the least deviation of the model's curve is no bound on the ring's. Neither study found a point of the curve above the row. The ngspice points near ring3's ratio are the candidate's levers, of which the weaker mirror holds 2.3 % to 2.6 % at 3.2 /V to 3.3 /V on the schematic, and the extraction added 0.55 to 0.91 points of deviation to the best of every round of runs 12 and 13 below. The row is therefore not shown out of reach, and the recorded attempts below use the mirror and the switches.

### State of the csring3 sizing

`make size DESIGN=designs/csring3.toml` on 2026-12-24 (run 18) started from the best candidate of run 16 and reached its round limit of six rounds without settling, in 1517 ngspice runs and 56 minutes on 6 jobs. With the searches of each round held near the round's candidate, the extraction factor moved little from round to round (1.015 to 1.081 at vin_lo and 0.929 to 0.961 at vin_hi), and the extracted f0 stayed between 612 MHz and 650 MHz. Rounds 1 and 3 missed the f0 margin and round 2 the swing margin at slow_cold_1v26, by 0.017 to 0.021, and rounds 4, 5 and 6 met every margin after extraction at 26.4 uA to 27.6 uA. The step did not settle because every round's search proposed a sizing that the model said would save more than 2 % of the current, which the extracted runs never showed. At the round limit the step took round 4 by its rule of the greatest least margin. That rule ties among candidates that meet every margin, because the span margin is zero by construction, so it took the earliest of the three (plan:size:csring3 in signoff/pending).

designs/csring3.toml holds round 4's candidate with status "candidate", written by the step with runs/sizing_csring3.csv and the device tables in runs/csring3/. cells/csring3.spice and benches/csring3_span.inc are rendered from it by `make netlist`.

| figure after extraction | csring3 (runs/signoff_csring3.csv) | ring3 (runs/signoff_ring3.csv) |
|---|---|---|
| sizes | WNS 2.29 / LNS 0.37 um, WPS 5.72 / LPS 0.35 um, WN 1.07 / 0.15 um, WP 1.23 / 0.35 um, WNB 0.42 / 0.37 um, WPB 2.33 / 0.35 um | WN 1.26 / LN 1.27 um, WP 2.0 / LP 0.36 um |
| span | 0.63 V to 0.93 V | 0.695 V to 0.995 V |
| f0 at tt | 638.2 MHz | 629.6 MHz |
| KVCO at tt | 2047 MHz/V | 2141 MHz/V |
| deviation at tt | 4.70 % | 1.68 % |
| current at mid input, tt | 27.0 uA | 42.9 uA |
| least swing over the span, tt / ss / ff | 0.770 / 0.787 / 0.744 VDD | 0.778 / 0.771 / 0.789 VDD |
| pushing ratio at mid input, tt / ss / ff | 0.396 / 0.426 / 0.371 | 0.069 / 0.074 / 0.067 |
| aggressor error, tt / ss / ff | 1.91 / 1.12 / 1.81 mV | 0.18 / 0.11 / 0.15 mV |
| area (bounding box) | 135.71 um2 | 84.5 um2 |

csring3's figures are those of its whole sign-off run of 2026-12-24 at commit b85c6c1 (`make rival-signoff`, SIGNOFF OPEN on the aggressor row alone), and ring3's those of its record. The swings are those of the least phase. csring3 was sized to ring3's record of 2026-12-22 (625.1 MHz and 2101 MHz/V), and its extracted f0 and KVCO lie within 5 % of the present record too (1.4 % over and 4.4 % under). The sizing step measured the same candidate at 638.2 MHz, 2047 MHz/V, 4.700 % and 27.0 uA at tt on the tune bench's seven inputs, and the sign-off's tune bench gave 4.702 %, so the two deviations agree within 0.01 point (tests/test_starved.py holds them within 0.2). The extracted candidate draws 37 % less current than ring3 at nearly the same f0 and KVCO, with a pushing ratio nearly six times as large. The planted bias_diode_open fault is caught through the linearity row.

At the first starting sizing of 2026-12-22 the delay model without the switch resistance was under ngspice at every input at tt:

| input | ngspice (run 1, schematic) | delay model | error |
|---|---|---|---|
| 0.650 V | 251 MHz | 184.9 MHz | -26 % |
| 0.725 V | 457 MHz | 334.9 MHz | -27 % |
| 0.800 V | 656 MHz | 497.6 MHz | -24 % |
| 0.875 V | 820 MHz | 667.2 MHz | -19 % |
| 0.950 V | 943 MHz | 840.4 MHz | -11 % |

The model's values were computed with the same characterisation at tt and no wiring, outside the step. The switch resistance slows the model further, and at the candidate of run 6 the committed model gives 718 MHz at mid input against 903 MHz in ngspice (runs/linearity_csring3.csv), 20 % under. At run 18's candidate (runs/sizing_csring3.csv, schematic runs) the uncorrected model is 19 % to 36 % under ngspice at tt, 12 % to 33 % at ss and 23 % to 40 % at ff, most at vin_lo, and the current 19 % under at tt. The error stands as plan:model:aim-csring3.


### Supply sensitivity and the aggressor row

csring3 misses the aggressor row (1 mV) at every corner, by 1.91 mV at tt, 1.12 mV at ss and 1.81 mV at ff, where ring3 holds it at 0.18 mV or less. The bench's error at each input is the toggling chain's mean supply drop times df/dVDD at that input over the local KVCO. The drop is set by the chain and the 10 ohm feed, not by the ring (2.64 mV to 2.66 mV at tt, 1.51 mV at ss and 2.14 mV to 2.19 mV at ff in csring3's run). With the push bench's df/dVDD of the same run, the product gives 0.515, 1.007 and 1.914 mV at vin_lo, mid input and vin_hi at tt, against the bench's 0.517, 1.002 and 1.913 mV, and 1.124 mV and 1.818 mV at vin_hi at ss and ff, against 1.118 mV and 1.814 mV. The row at tt therefore asks for |df/dVDD| under 0.376 times the local KVCO at every input, which at vin_hi (1717 MHz/V) is 646 MHz/V. ring3's df/dVDD is -5.5, -141 and -115 MHz/V at the same three inputs at tt (runs/push_ring3.csv), a ratio of 0.068 or less, so its error stays under a fifth of the row.

An inverter ring swings from rail to rail, so each edge moves its node by about VDD, f is about I / (2 N C VDD), and df/dVDD is about -f0 / VDD before the starving devices' own dependence on their drain voltages. At mid input that is -532 MHz/V, 0.26 x KVCO, and at vin_hi -746 MHz/V. csring3's push bench measures +799 MHz/V at mid input and +1246 MHz/V at vin_hi, so the drain-voltage terms add about +1330 MHz/V and +1990 MHz/V. With ideal current sources the rail-to-rail term alone would give 1.15 mV at vin_hi at tt, so the row needs the drain-voltage terms to cancel part of it, between about +100 MHz/V and +1390 MHz/V at vin_hi, against the +1990 MHz/V measured.

The hand check of those terms was made on the candidate of run 16, on its schematic at tt and mid input (0.805 V), from the operating points of the push deck's devices averaged over the windows of one stage's fall and rise, with the deck run again at 1.14 V and 1.26 V. The ring ran at 899.3 MHz with the fall taking 0.534 of the period, and the deck's own slope was 1060.5 MHz/V against the push bench's 1060 MHz/V.

| device | current | gds/Id | drain movement per volt of VDD |
|---|---|---|---|
| starving NMOS, in the fall | 17.38 uA | 20.97 /V | 0.104 |
| starving PMOS, in the rise | 14.40 uA | 2.71 /V | 0.407 |
| bias NMOS | 11.26 uA | 0.204 /V | 0.973 |
| diode PMOS | 11.26 uA | 0.346 /V | |

The starving NMOS works in deep triode (its drain at 45 mV in the fall), so the first estimate, with every drain following VDD, gave f (0.534 x 20.97 + 0.466 x (0.204 + 2.71) - 1/VDD) = 10536 MHz/V, ten times the bench's figure. Weighting each gds/Id with its drain's measured movement gives 2.18 /V on the n side and 1.31 /V on the p side (the starving PMOS and the bias path copied through the mirror), and f (0.534 x 2.18 + 0.466 x 1.31 - 0.833) = 847 MHz/V, 20 % under the bench. The currents themselves moved by 2.08 /V (starving NMOS), 0.95 /V (starving PMOS) and 0.20 /V (bias NMOS) between 1.14 V and 1.26 V, so the p-side term of the estimate is about 40 % high and the n-side term is the largest. The n side is not starved at this sizing: the fall is set by the NMOS switch, whose gate drive follows VDD.

The levers of the topology were run on the push bench on the schematic of the same candidate at tt, one at a time. The lengths of the bias branch follow those of the starving devices in the design file, so they are no lever of their own, and sky130_fd_pr__pfet_01v8_lvt has no model under 0.35 um, so the PMOS lengths cannot be shortened. The schematic runs faster than the extraction (835 MHz against 610 MHz at the push bench's first run), so the rows compare with each other and not with the f0 row.

| lever | f0 | KVCO | ratio at vin_lo / mid / vin_hi |
|---|---|---|---|
| the candidate of run 16 | 835 MHz | 3071 MHz/V | 0.156 / 0.345 / 0.581 |
| starving and bias lengths and widths 1.5 times | 1102 MHz | 3175 MHz/V | 0.367 / 0.520 / 0.796 |
| starving and bias lengths at the model's least (0.15 um, 0.35 um), currents held | 572 MHz | 3069 MHz/V | 0.006 / 0.199 / 0.417 |
| mirror ratio 2.9 (diode 0.7 times as wide) | 950 MHz | 3306 MHz/V | 0.117 / 0.362 / 0.622 |
| mirror ratio 1.44 (diode 1.4 times as wide) | 736 MHz | 2753 MHz/V | 0.197 / 0.352 / 0.561 |
| switch widths 2 times | 547 MHz | 2421 MHz/V | 0.056 / 0.199 / 0.409 |
| PMOS switch, starving PMOS and diode widths 2 times | 686 MHz | 2441 MHz/V | 0.292 / 0.360 / 0.526 |
| starving and bias widths 2 times, span 135 mV lower | 785 MHz | 4154 MHz/V | 0.100 / 0.402 / 0.543 |

Each row was then hand-checked the same way at mid input (0.805 V), with an operating-point deck of the push deck's cell, flip-flops and kick run 24 ns at a 2 ps step at 1.14 V, 1.2 V and 1.26 V on the schematic at tt (2026-12-24, decks and scripts kept in build/, not committed). A fall window runs from PH2, the stage's input, rising through VDD/2 to PH0 falling through it, a rise window the other way, both from 4 ns on, and gds/Id is the ratio of Id and gds each averaged over its windows. The slope is the deck's own, (f at 1.26 V less f at 1.14 V) over 0.12 V. The first row run again gave 859 MHz/V against the 847 MHz/V above. The push bench on each variant gave the table's f0, KVCO and ratios to the printed digits, except in the row of the least lengths, where the table does not say how the currents were held. That variant was rebuilt by holding each starving device's saturation current at mid input through its width (starving NMOS 1.34/0.15 um, starving PMOS 3.15/0.35 um, bias NMOS 0.42/0.15 um, so the bias current rose from 11.26 uA to 12.82 uA), and its push bench gave 671 MHz, 3394 MHz/V and 0.009 / 0.218 / 0.467, near the table's row but not equal to it.

| lever | f at mid input | slope | n term | p term | fall fraction | estimate | estimate against slope |
|---|---|---|---|---|---|---|---|
| the candidate of run 16 | 899.3 MHz | 1060.5 MHz/V | 2.214 /V | 1.301 /V | 0.534 | 859 MHz/V | -19.0 % |
| starving and bias lengths and widths 1.5 times | 1202.2 MHz | 1651.6 MHz/V | 2.129 /V | 1.803 /V | 0.529 | 1373 MHz/V | -16.9 % |
| least lengths, currents held (rebuilt) | 717.2 MHz | 741.0 MHz/V | 2.420 /V | 1.408 /V | 0.523 | 792 MHz/V | +6.8 % |
| mirror ratio 2.9 | 1023.3 MHz | 1195.0 MHz/V | 2.192 /V | 1.453 /V | 0.528 | 1033 MHz/V | -13.5 % |
| mirror ratio 1.44 | 793.8 MHz | 969.7 MHz/V | 2.273 /V | 1.194 /V | 0.536 | 745 MHz/V | -23.1 % |
| switch widths 2 times | 577.2 MHz | 480.6 MHz/V | 2.215 /V | 0.978 /V | 0.514 | 450 MHz/V | -6.3 % |
| PMOS switch, starving PMOS and diode widths 2 times | 739.1 MHz | 877.7 MHz/V | 2.297 /V | 1.137 /V | 0.638 | 771 MHz/V | -12.1 % |
| starving and bias widths 2 times, span 135 mV lower | 882.3 MHz | 1670.8 MHz/V | 2.187 /V | 1.248 /V | 0.518 | 796 MHz/V | -52.4 % |

The estimate follows the slope within 24 % in the first seven rows, which is close enough to tell which term a lever moves, and it misses by half in the last. There PH0 tops out near 1.0 V at mid input (1.009 V and 1.028 V at the two supplies), so an edge moves by 0.115 V per volt of VDD instead of about 1 V per volt, and with that movement in place of 1/VDD the estimate becomes about 1431 MHz/V (-14 %). The n term stays between 2.13 /V and 2.42 /V in every row, because the starving NMOS sits in deep triode under the switch, whose gate drive follows VDD. The levers act on the p term. Longer devices put the starving PMOS deeper in triode (138 mV across it against 230 mV), so its gds/Id rose from 2.71 /V to 5.70 /V and the p term from 1.30 /V to 1.80 /V. Wider switches leave it 339 mV across and lower the p term to 0.98 /V, which gives the lowest slope. The mirror ratio moves the starving PMOS current (17.8 uA at 2.9 and 11.6 uA at 1.44) and its gds/Id with it (3.58 /V and 2.18 /V). Wider p-side devices shorten the rise, so the fall takes 0.638 of the period and the n term weighs more.

Shorter starving lengths and wider switches lower the ratio at every input, and longer lengths raise it. The mirror ratio moves it little. Wider starving devices at a lower span, which keep them further from triode, do not help, and at vin_lo with the supply 60 mV low their swing fell to 0.48 VDD. Five extracted attempts on the candidate of run 16 followed the strongest levers, wider switches and a harder-starved n side, with the span raised to hold f0. Their design files are in runs/csring3_aggressor/, and each was drawn, extracted and run on the push and aggressor benches at tt, ss and ff (2026-12-24, a configuration of the two benches kept in build/, on the extracted netlist).

| design | aggressor error, tt / ss / ff | f0 at tt | KVCO at tt | df/dVDD at vin_hi, tt | area |
|---|---|---|---|---|---|
| the candidate of run 16 | 1.93 / 1.09 / 1.84 mV | 658.5 MHz | 2070 MHz/V | 1291 MHz/V | 135.7 um2 |
| attempt 1: switches 3 times, starving and bias 2 times | 1.59 / 0.93 / 1.46 mV | 653.9 MHz | 2118 MHz/V | 1166 MHz/V | 247.0 um2 |
| attempt 2: switches 4 times, starving and bias 2 times, span 30 mV higher | 1.56 / 0.92 / 1.65 mV | 590.5 MHz | 1816 MHz/V | 948 MHz/V | 269.9 um2 |
| attempt 3: switches 3 times, starving NMOS kept, the rest 2 times, span 30 mV higher | 1.47 / 0.88 / 1.45 mV | 593.3 MHz | 1952 MHz/V | 929 MHz/V | 230.6 um2 |
| attempt 4: as 3 with the starving NMOS 0.6 times as wide, span 60 mV higher | 1.29 / 0.88 / 1.00 mV | 528.7 MHz | 1677 MHz/V | 721 MHz/V | 224.1 um2 |
| attempt 5: as 4 with the starving NMOS 0.4 times as wide, span 120 mV higher | 1.46 / 1.07 / 1.10 mV | 512.1 MHz | 1292 MHz/V | 625 MHz/V | 217.5 um2 |

f0 is the aggressor bench's idle frequency at mid input and 1.2 V, and KVCO that of the push bench. The worst input was vin_hi in every design. Starving the n side harder lowered df/dVDD at vin_hi from 1166 MHz/V to 721 MHz/V, but it lowered f0 and the local KVCO at vin_hi with it (1862, 1628 and 1421 MHz/V in attempts 1, 3 and 4), so the error fell only from 1.59 mV to 1.29 mV, and attempt 5 lost more KVCO than it saved. Attempt 4 comes nearest, at 1.29 mV at tt with ss and ff under the row, but its f0 and KVCO no longer match ring3's within 5 %. Its drain-voltage term at vin_hi (about 1340 MHz/V) would have to fall by a further 12 % at the same local KVCO.

The five attempts do not show the row out of reach, because the levers moved the error by steps of 0.1 mV to 0.3 mV and no search was run near attempt 4, so csring3:spec:aggressor stays in signoff/pending with its best figure (1.29 mV at tt, attempt 4) and without out_of_reach. The sizing step holds no margin on the pushing ratio at vin_hi, and the aggressor row is not among its margins. The topology is kept as the plan's conventional current-starved ring, with no regulator or replica bias.

## VGA

For topology "vga" (`make size DESIGN=designs/vga.toml`) the step sizes the VGA for the least supply current at the greatest control that meets every row of the specification at tt, ss and ff with the margins below. The model is sesringsizer/models/amplifier.py and the step sesringsizer/sizing/amplifier.py. The step searches five sizes: the tail's unit count, the width of each pair device, the width of each load instance, the width of the common-mode amplifier's loads (cmload) and the unit count of the servo pair's tail (auxtail). The steering devices keep the width per tail unit of the start, so each steering pair keeps the current density of the replica and the steered fraction stays ICTRL over the sink current. Every length, the sink, the bias branch, the sense resistors, the compensation and the servo's integrator keep the design file's values. The step writes designs/vga.toml, runs/sizing_vga.csv and the device tables in runs/vga/ (devices.csv, gmid_*.csv, the loads' output sweeps output_*.csv and bias.csv). It needs ring3's layout, which `make size` draws first, because it reads the rings' input capacitance from ring3's extracted netlist.

### Margins

| row | held to | from |
|---|---|---|
| gain_max | at least 26 dB | specification row gain_max (24 dB) |
| gain_min | at most 10 dB | specification row gain_min (12 dB) |
| gain_step | at least 3 dB | specification row gain_step (1 dB) |
| bandwidth (droop) | at most 2 dB | specification row bandwidth (3 dB) |
| cm | at most 5 mV | specification row cm (10 mV) |
| thd | at most -33 dB | specification row thd (-30 dB) |
| noise | at most 22.5 nV/rtHz | specification row noise (30 nV/rtHz) |
| system_linearity | at most 2 % | specification row system_linearity (3 %) |
| offset | at most 22.5 mV at 3 sigma | specification row offset (30 mV) |
| current | the current row | specification row current (0.2 mA) |

The droop row is held with 1 dB of margin, not 3 dB. A droop of 3 dB under the 3 dB row would ask for a gain at 20 MHz equal to the gain at 2 MHz, which no amplifier whose output pole is set by the rings' load reaches, since a single pole droops between the two tones at any frequency. The shortfall stands in signoff/pending (plan:size:vga-droop-margin).

### Amplifier model

The model reads the characterisation at the candidate's sizes and bias: the pair's gm/ID table at the greatest control (saturated) and at the least (linear region), the steering device's and the load's tables at the greatest control, the load's output sweep, and an operating point of the bias branch and of one sense resistor at each corner (the bias unit and the sense resistance of the kit's resistor model). The corners' own resistor and capacitor files are not used there, so the bias unit and sense resistance are those of the typical resistors at every corner.

| figure | model |
|---|---|
| gain at each control of the gain bench | steered share x pair gm x the share of the pair's signal current that the steering pair takes from the pair's drain conductance x each side's output resistance. The steered share is the output-side steering device's gm over both devices' gm at their currents. At and above the sink current the pair is saturated (gm/ID of its table, drain conductance lambda ID). Below it the dump device holds the pair's drain, and with c = VICM - VD - Vth the square law of the linear region gives ID = beta (VDS^2 / 2 + c VDS), gm = beta VDS and gds = beta c, with K' and Vth of the pair's fit at the least control. Each side's output resistance is the loads' output sweep's slope at VCM in parallel with a sense resistor, with the sweep's drain axis scaled by the loads' saturation voltage (2 / gm/ID) at their current per width. |
| droop and gain-bandwidth | one pole from each side's output resistance at the greatest control and the output's capacitance: the ring's input (its three gates at the pair's Cox and the wiring of VIN in ring3's extracted netlist), one compensation capacitor at the kit's 2 fF/um2, the loads' and the output-side steering device's drains and the servo's gate |
| thd at the least and greatest control | the square-law pair's difference current at the input that gives 500 mVpp of output, into each side's load sweep and sense resistor, 64 points of one period |
| noise at 5 MHz | the thermal noise of the pair, the loads and the sense resistors, referred to the input |
| offset | 3 sigma of the servo pair's input offset from the kit's matching constants, with the spread of the part of the pair's and the loads' mismatch current that exceeds the servo's tail, and the offset of a sample 3.5 sigma out in that current where the servo's tail cannot return it. The offset row's 40 samples reach about that far, and one such sample sets its 3-sigma figure |
| cm | the common-mode amplifier balances where the loads' gate equals the gate of its own diode, and the gate voltage the loads need at each control less that balance, over the amplifier's gain, is the error |
| common-mode phase margin | two-stage Miller loop: the common-mode amplifier into the load gates, the loads into both outputs, the compensation capacitors between them with their right-half-plane zero (printed, not held) |
| current | the bias branch, the tail, the common-mode amplifier's and the servo's units and the greater of ICTRL and the sink |
| system deviation | ring3's recorded extracted tuning curve at the corner, driven by a linear VGA over 500 mVpp |

### Rounds

A round characterises the candidate (27 ngspice runs), runs the six benches of signoff/vga.toml on its schematic with `signoff sim` (53 runs, with ring3's extracted netlist as the load), and takes the measured figures over the model's as the correction of each corner: dB added to the gain at each control and to the thd at both ends, a factor on the output pole from the measured droop, factors on the current, noise and offset, points added to the system deviation, and for the common-mode error a gain factor and a shift of the balance that put the model's errors at the least and greatest control on the measured ones. The offset's factor scales its Gaussian part and leaves the servo's shortfall as modelled. From the second round on, the thd's correction also changes with the loads' width, along the secant through the two latest rounds' corrections in the log of that width, because the measured distortion at the greatest control follows the loads' width more steeply than the model (Model against ngspice below). The search then runs over a grid (tail 6 to 20 units, pair 4 um to 64 um in 13 steps, loads 20 um to 100 um in 11, cmload 0.5 um to 16 um in 11, all geometric, and one or two servo units) with the corrected model at every corner. It takes the fewest tail and servo units (which set the current at the greatest control) at which a sizing holds every margin and, among those, the sizing with the greatest least margin. After the first round it stays within 30 % of the measured candidate's widths and 2 tail units. A round settles the step when its search keeps the candidate, or when its measured candidate holds every margin and the search saves no bias unit, since the objective is the supply current and the units set it. At most six rounds run. When the step stops at the limit, it writes the measured candidate that holds every margin with the least current, or else the one with the greatest least margin, with status "candidate", prints the unmet margins and exits with an error.

runs/sizing_vga.csv holds every round's model, the model with the previous round's correction and the schematic runs, figure by figure and corner by corner, with the model's error in dB for the gains, thd and droop and in percent for the others. The step prints every figure outside the model's aims (1 dB on the gains, 3 dB on the thd, 20 % on gain-bandwidth, noise and current).

## Faults

pmos_below_startup_swing and pmos_below_startup_start (tests/faults) set WP to half the PMOS width at the lowest self-start boundary of the committed boundary file, which is 0.52 um for the sized design (tt, r = 2.922), and are rebuilt with `make netlist layout`. Half of that width is above 0.42 um, so LP is not doubled. The first fault must fail the swing row and the second the startup row in signoff's faults check. gm_width_third divides WN by three (0.42 um) and must fail the f0 row. tests/test_sizing.py holds the three patches to their rules against the committed design and boundary file. The patches are rewritten with every sizing, because their context lines hold the design file's sizes.

## Not run

The sizing step does not run in CI, because it takes several hundred ngspice runs; CI holds its outputs through the device, start-up and sizing tests and the whole sign-off. The two-finger PMOS and the gate contacted at both ends were not drawn, because the search keeps the least PMOS (2 um). The crossed corners are held at both span ends only, where the least swing lies in every run above, and not at the inputs between.

The run of ring3 from the first start of 2026-12-22 was not repeated with the present step, only the run from the sizing it settled on. For csring3 no sizing has settled. Run 18 reached the round limit and wrote its best candidate, its sizing table and its device tables, so there is a sizing table but no sized design. csring3 was not sized again with the present step (the least phase, the extracted swing offsets, the correction of the nearest measured candidate and the round's best measured candidate), so its candidate holds its swing margins on PH0 alone in the step, while its sign-off holds the rows on the least phase.
