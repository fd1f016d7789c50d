# Device characterisation

`python -m sesringsizer characterise` (`make characterise`) fits a square law to sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8_lvt at the widths and lengths of designs/ring3.toml and at every corner of the locked limits file, and writes the gm/ID tables of both devices. The start-up prediction and the sizing step read its output. The fits are made at the design's own lengths and bias because the ratio K'N/K'P moves by about 40 % between a 0.15 um and a 0.5 um channel (design review, finding R5).

## Square law

The reduced-overhead ring-oscillator paper writes its start-up equations (section III.A, equations (2) and (3)) with the saturation current 0.5 K' (W/L) (VGS - Vth)^2 (1 + lambda VDS). The same convention is used here, with the triode branch of the level-1 model:

| region | drain current |
|---|---|
| VDS below VGS - Vth | K' (W/L) ((VGS - Vth) VDS - VDS^2 / 2) (1 + lambda VDS) |
| VDS at or above VGS - Vth | 0.5 K' (W/L) (VGS - Vth)^2 (1 + lambda VDS) |
| VGS below Vth | 0 |

The PMOS is described by the same law in magnitudes (VSG, VSD, the current out of its drain), so vth_v of the PMOS is |Vth,P| and is positive.

## Sweeps and fits

Each device at each corner gets two DC sweeps in batch ngspice 45 through spicelib, on the kit's combined library ($PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice) at the corner's process section and temperature. The device carries the drain and source areas of the netlist template. Every run has its own folder under build/characterise with a .spiceinit that sets one thread, and the twelve runs go in parallel up to the core count.

| sweep | swept | held | step |
|---|---|---|---|
| transfer | VGS from 0 to VDD | VDS = VDD/2 | 5 mV |
| output | VDS from 0 to VDD | NMOS at mid input, PMOS at VSG = VDD | 10 mV |

Vth and the product K' (1 + lambda VDD/2) are fitted to the transfer sweep by least squares in relative error, inside a window set by the bias of use. The NMOS window is the input span (0.695 V to 0.995 V for the sized design). The PMOS window is as wide as the span and ends at VSG = VDD (0.90 V to 1.20 V), because the start-up condition loads the PMOS with its gate near ground. At VSD = 0.6 V the PMOS enters triode at about VSG = 0.94 V at the sized design's length, inside its window, and the triode branch of the law covers that part. The window follows what drives a device's gate, as the design loader's topology table gives it: a device on VIN takes the input span, and one whose gate swings to a rail or sits on a bias node takes the window that ends at VDD. For csring3 that is the span for the starving NMOS and the top window for the switches of the inverters and for the starving PMOS, whose tables are written beside ring3's under the device name and section (gmid_nfet_01v8_lvt_nstarve_tt.csv).

lambda is slope over intercept of the straight line through the output sweep from VDS = VGS - Vth + 0.1 V up to VDD, and K' is the fitted product divided by 1 + lambda VDD/2. Both fits need at least five points inside their windows.

## Results

Written by the sizing step on 2026-12-24 for the sized design (WN = 1.26 um, LN = 1.27 um, WP = 2.0 um, LP = 0.36 um, span 0.695 V to 0.995 V), at 1.2 V, and equal to a run of `python -m sesringsizer characterise` on the same design the same day, which printed the fit errors. The committed runs/devices.csv is this run, and the test suite holds it within 0.1 % of a fresh run.

| corner | device | K' (uA/V2) | Vth (V) | lambda (1/V) | worst fit error |
|---|---|---|---|---|---|
| tt, 27 C | nfet_01v8_lvt | 196.15 | 0.4507 | 0.0806 | 0.9 % |
| tt, 27 C | pfet_01v8_lvt | 43.58 | 0.3448 | 0.3159 | 1.8 % |
| ss, 85 C | nfet_01v8_lvt | 143.88 | 0.4247 | 0.0769 | 1.1 % |
| ss, 85 C | pfet_01v8_lvt | 35.57 | 0.3301 | 0.3004 | 1.7 % |
| ff, -40 C | nfet_01v8_lvt | 295.20 | 0.4866 | 0.0866 | 1.1 % |
| ff, -40 C | pfet_01v8_lvt | 55.81 | 0.3699 | 0.3352 | 1.7 % |

The worst fit error is the largest relative distance between the law and ngspice inside the transfer window. Vth is lower at ss than at tt for both devices, because the corner's 85 C lowers the threshold by more than the slow process raises it, and -40 C makes the ff thresholds the highest. The least K' of both devices is at ss. The 0.36 um PMOS has a lower K', a lower |Vth,P| and a lambda about 1.6 times that of the 0.5 um device below.

The same step at the reference sizing (WN = 1.26 um, LN = 0.5 um, WP = 6 um, LP = 0.5 um, span 0.75 V to 1.05 V), run on 2026-12-22 before the sizing step replaced it, gave:

| corner | device | K' (uA/V2) | Vth (V) | lambda (1/V) | worst fit error |
|---|---|---|---|---|---|
| tt, 27 C | nfet_01v8_lvt | 182.58 | 0.4828 | 0.0970 | 1.9 % |
| tt, 27 C | pfet_01v8_lvt | 54.00 | 0.4342 | 0.1961 | 1.4 % |
| ss, 85 C | nfet_01v8_lvt | 137.11 | 0.4665 | 0.0950 | 2.1 % |
| ss, 85 C | pfet_01v8_lvt | 43.32 | 0.4094 | 0.1861 | 1.4 % |
| ff, -40 C | nfet_01v8_lvt | 267.82 | 0.5113 | 0.0998 | 2.1 % |
| ff, -40 C | pfet_01v8_lvt | 72.69 | 0.4750 | 0.2091 | 1.2 % |

The design review's cross-check at tt for LN = LP = 0.5 um was K'N about 190 uA/V2, Vth,N about 0.48 V, K'P about 54 uA/V2 and |Vth,P| about 0.41 V. Vth,N and K'P agree. The NMOS product K' (1 + lambda VDS) before lambda is divided out is 193 uA/V2, close to the review's K'N, so the 4 % difference is the output-conductance term. The PMOS threshold depends on the window. A fit of the same tt transfer run over VSG = 0.70 V to 1.00 V, where the PMOS stays saturated, gives |Vth,P| = 0.408 V and K'(1 + lambda VDS) = 54.8 uA/V2. The window that ends at VDD is kept, because that is where the start-up condition uses the PMOS. tests/test_devices.py characterises the reference sizing (tests/cases/design_reference.toml) at tt afresh and holds it to the review's figures.

## gm/ID tables

runs/gmid_DEVICE_CORNER.csv (for example runs/gmid_nfet_01v8_lvt_tt.csv) holds the transfer sweep at VDS = VDD/2, one row every 5 mV of VGS (of VSG for the PMOS).

| column | meaning |
|---|---|
| vgs_v | gate-source voltage, VSG for the PMOS |
| id_ua | drain current |
| gm_us | ngspice's gm of the device |
| gm_id_per_v | gm over ID |
| id_w_ua_per_um | ID over the drawn width |
| cgg_ff | ngspice's total gate capacitance Cgg |
| cdb_ff | ngspice's drain junction capacitance (BSIM4 capbd) with the template's drain area and perimeter |
| ft_ghz | gm / (2 pi Cgg) |

gm and Cgg come from ngspice's operating-point output of the BSIM4 instance and are not found by differencing. Note that ngspice takes gm inside the kit's source and drain resistance (rsh x nrs of the device wrapper), so a difference of the terminal current over 10 mV at VGS = 0.90 V at tt reads lower than the table (see the checks below). The sizing step reads cgg_ff and cdb_ff for the node capacitance of its delay model (doc/sizing.md).

## Checks

| check | result at tt |
|---|---|
| the law with the tt fit against a separate ngspice run at NMOS VGS = 0.90 V, VDS = 0.6 V | 20.59 uA against 20.63 uA |
| the same for the PMOS at VSG = 1.10 V, VSD = 0.6 V | 78.67 uA against 78.42 uA |
| gm/ID at VGS = 0.90 V against the central difference of two ngspice runs at 0.895 V and 0.905 V | 4.41 /V against 4.38 /V (NMOS), 3.31 /V against 3.23 /V (PMOS) |

These figures are from the same decks as the tests run, at the sized design's devices (LN = 1.27 um, LP = 0.36 um), run on 2026-12-24 after the sizing of doc/sizing.md. The tests hold the first two within 10 % and the third within 3 %. The fits also recover K', Vth and lambda from square-law data made in the test within 1 %, for an NMOS in saturation and for a PMOS window that crosses into triode.

## The VGA's devices

`python -m sesringsizer characterise --design designs/vga.toml --limits signoff/vga.limits.toml` (`make characterise-vga`) runs the same decks, fits and gm/ID tables for the VGA's input pair, steering device and load at every corner of the VGA's limits file, and writes runs/vga/devices.csv and runs/vga/gmid_DEVICE_SECTION_CORNER.csv (18 runs, about 80 s on one core). Each device carries its whole width, its length and the drain and source areas of its fingers as the VGA's template draws them. The sweeps are held at the device's bias in the VGA instead of at VDD/2. The outputs sit at the ring's mid input (0.845 V), the pair's gates at the input common mode of the design file and the loads' sources at VDDA. The inner nodes are those of an ngspice operating point of the VGA at tt with 4.90 uA of control, the middle of the gain bench's sweep.

| section | device | VGS | VDS | VSB | transfer sweep held at | output sweep at |
|---|---|---|---|---|---|---|
| pair | sky130_fd_pr__nfet_01v8_lvt, 16 um by 0.5 um, 4 fingers | 0.670 V (0.9 V over the tail at 0.230 V) | 0.058 V (drains at 0.288 V) | 0.230 V | VDS = 0.058 V | VGS = 0.670 V |
| steer | sky130_fd_pr__nfet_01v8_lvt, 40 um by 0.5 um, 8 fingers | 0.541 V (ICTRL at 0.829 V) | 0.557 V | 0.288 V | VDS = 0.557 V | VGS = 0.541 V |
| load | sky130_fd_pr__pfet_01v8_lvt, 75 um by 0.75 um, 8 fingers | 0.458 V (gates at 0.742 V) | 0.355 V | 0 | VSD = 0.355 V | VSG = 0.458 V |

The NMOS body is held VSB below the source, as the VGA's body on VSS is. K' and Vth are fitted over 50 mV of gate drive either side of the operating point, so they are the local square law there. A wider window of 100 mV either side reaches into moderate inversion and leaves fit errors up to 43 %. Each row of devices.csv also gives gm/ID at the operating point, read from the gm/ID table.

| corner | section | K' (uA/V2) | Vth (V) | lambda (/V) | gm/ID (/V) | worst fit error |
|---|---|---|---|---|---|---|
| tt | pair | 220.6 | 0.536 | 0.224 | 10.1 | 3.5 % |
| tt | steer | 40.2 | 0.444 | 0.402 | 22.4 | 13.7 % |
| tt | load | 9.6 | 0.325 | 0.644 | 15.8 | 6.7 % |
| ss | pair | 170.9 | 0.523 | 0.204 | 8.9 | 2.5 % |
| ss | steer | 40.6 | 0.431 | 0.328 | 19.2 | 10.2 % |
| ss | load | 10.6 | 0.310 | 0.512 | 14.1 | 5.0 % |
| ff | pair | 293.6 | 0.556 | 0.266 | 13.1 | 7.0 % |
| ff | steer | 29.4 | 0.460 | 0.553 | 27.6 | 20.5 % |
| ff | load | 5.6 | 0.347 | 1.012 | 19.5 | 11.8 % |

The pair's drains sit only 58 mV above its tail at this control, so the pair works in triode and its transfer sweep and fit are those of a triode device (doc/vga.md, Headroom). The tests check that the characterisation plans exactly these three sections at their sizes and bias at every corner, and that the committed tables are those sections. A fresh run against the committed tables is not part of the test suite, because it takes about 80 s.

## Errors

The step writes nothing and exits with a message when PDK_ROOT or the kit library is missing, when a corner's process is not a section of the kit library (a corner named nokit in the tests), when a corner named on the command line is not in the limits file, when a device of the design file is not a subcircuit of the kit, when ngspice is not on PATH, when ngspice stops with an error or leaves an empty or unreadable output, and when a fit has fewer than five points in its window or gives a K' or Vth that is not positive.
