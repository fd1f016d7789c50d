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

Vth and the product K' (1 + lambda VDD/2) are fitted to the transfer sweep by least squares in relative error, inside a window set by the bias of use. The NMOS window is the input span (0.75 V to 1.05 V for the present design). The PMOS window is as wide as the span and ends at VSG = VDD (0.90 V to 1.20 V), because the start-up condition loads the PMOS with its gate near ground. At VSD = 0.6 V the PMOS enters triode at about VSG = 1.03 V, inside its window, and the triode branch of the law covers that part.

lambda is slope over intercept of the straight line through the output sweep from VDS = VGS - Vth + 0.1 V up to VDD, and K' is the fitted product divided by 1 + lambda VDD/2. Both fits need at least five points inside their windows.

## Results

Written by `make characterise` on 2026-12-22 from the reference sizing (WN = 1.26 um, LN = 0.5 um, WP = 6 um, LP = 0.5 um), at 1.2 V. The committed runs/devices.csv is this run, and the test suite holds it within 0.1 % of a fresh run.

| corner | device | K' (uA/V2) | Vth (V) | lambda (1/V) | worst fit error |
|---|---|---|---|---|---|
| tt, 27 C | nfet_01v8_lvt | 182.58 | 0.4828 | 0.0970 | 1.9 % |
| tt, 27 C | pfet_01v8_lvt | 54.00 | 0.4342 | 0.1961 | 1.4 % |
| ss, 85 C | nfet_01v8_lvt | 137.11 | 0.4665 | 0.0950 | 2.1 % |
| ss, 85 C | pfet_01v8_lvt | 43.32 | 0.4094 | 0.1861 | 1.4 % |
| ff, -40 C | nfet_01v8_lvt | 267.82 | 0.5113 | 0.0998 | 2.1 % |
| ff, -40 C | pfet_01v8_lvt | 72.69 | 0.4750 | 0.2091 | 1.2 % |

The worst fit error is the largest relative distance between the law and ngspice inside the transfer window. Vth is lower at ss than at tt for both devices, because the corner's 85 C lowers the threshold by more than the slow process raises it, and -40 C makes the ff thresholds the highest. The least K' of both devices is at ss.

The design review's cross-check at tt for LN = LP = 0.5 um was K'N about 190 uA/V2, Vth,N about 0.48 V, K'P about 54 uA/V2 and |Vth,P| about 0.41 V. Vth,N and K'P agree. The NMOS product K' (1 + lambda VDS) before lambda is divided out is 193 uA/V2, close to the review's K'N, so the 4 % difference is the output-conductance term. The PMOS threshold depends on the window. A fit of the same tt transfer run over VSG = 0.70 V to 1.00 V, where the PMOS stays saturated, gives |Vth,P| = 0.408 V and K'(1 + lambda VDS) = 54.8 uA/V2. The window that ends at VDD is kept, because that is where the start-up condition uses the PMOS.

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
| ft_ghz | gm / (2 pi Cgg) |

gm and Cgg come from ngspice's operating-point output of the BSIM4 instance and are not found by differencing. Note that ngspice takes gm inside the kit's source and drain resistance (rsh x nrs of the device wrapper, about 57 ohm on the 1.26 um NMOS), so a difference of the terminal current over 10 mV at VGS = 0.90 V at tt is 1.4 % lower than the table on the NMOS and 1.6 % lower on the PMOS. The NMOS gm/ID peaks at 27.8 /V near VGS = 0.19 V at tt and falls to 15 /V at VGS = 0, where the drain current is about 1 pA and part of it does not follow the gate.

## Checks

| check | result at tt |
|---|---|
| the law with the tt fit against a separate ngspice run at NMOS VGS = 0.95 V, VDS = 0.6 V | 53.14 uA against 53.36 uA |
| the same for the PMOS at VSG = 1.10 V, VSD = 0.6 V | 158.96 uA against 158.05 uA |
| gm/ID at VGS = 0.90 V against the central difference of two ngspice runs at 0.895 V and 0.905 V | 4.81 /V against 4.74 /V (NMOS), 4.20 /V against 4.13 /V (PMOS) |

These figures are from the test suite's runs on 2026-12-22. The tests hold the first two within 10 % and the third within 3 %. The fits also recover K', Vth and lambda from square-law data made in the test within 1 %, for an NMOS in saturation and for a PMOS window that crosses into triode.

## Errors

The step writes nothing and exits with a message when PDK_ROOT or the kit library is missing, when a corner's process is not a section of the kit library (a corner named nokit in the tests), when a corner named on the command line is not in the limits file, when a device of the design file is not a subcircuit of the kit, when ngspice is not on PATH, when ngspice stops with an error or leaves an empty or unreadable output, and when a fit has fewer than five points in its window or gives a K' or Vth that is not positive.
