# Start-up

A ring of two-device cells has a DC rest point at which every phase sits at the same voltage. The ring starts by itself only when that point is unstable, and that depends on the W/L ratio r = (W/L)P / (W/L)N of the PMOS load to the NMOS transconductor. The largest input vin_hi is the worst case, because the NMOS current is then greatest. The tool predicts the least ratio from the device fits (`python -m sesringsizer predict`, sesringsizer/startup.py), and the start-up study finds it in ngspice (`python -m sesringsizer study`, sesringsizer/study.py). The boundary test holds the prediction to the study.

## Equations (2) and (3)

The reduced-overhead ring-oscillator paper (section III.A) equates the currents of two consecutive cells at a latched state. Its equation (2) holds for cell 1, whose PMOS (gate on Vph,0) is saturated while its NMOS is in triode at Vph,1. Its equation (3) holds for the next cell, whose PMOS (gate on Vph,1) is in triode while its NMOS is saturated at Vph,2, with Vph,2 = Vph,0. Both are used here as printed, divided by (W/L)N, with x = vin_hi and the square law of the device notes.

| device | region assumed | condition |
|---|---|---|
| NMOS of cell 1 | triode | 0 <= Vph,1 <= x - Vth,N |
| PMOS of cell 1 | saturated and on | Vph,1 <= Vph,0 + abs(Vth,P) and Vph,0 < VDD - abs(Vth,P) |
| NMOS of cell 0 | saturated | Vph,0 >= x - Vth,N |
| PMOS of cell 0 | triode | Vph,0 >= Vph,1 + abs(Vth,P) |

K'N and K'P cancel when r is eliminated between (2) and (3). What is left is a cubic in Vph,1 at each Vph,0:

    4 (VDD - Vph,0) (x - Vth,N - Vph,1/2) Vph,1 (VDD - abs(Vth,P) - (VDD - Vph,0)/2 - Vph,1)
        = (x - Vth,N)^2 (1 + lambdaN Vph,0) (VDD - Vph,0 - abs(Vth,P))^2 (1 + lambdaP (VDD - Vph,0))

Every real root that meets the four conditions is a point of the solution curve, and (3) gives its ratio:

    r = K'N (x - Vth,N)^2 (1 + lambdaN Vph,0) / (2 K'P (VDD - Vph,1 - abs(Vth,P) - (VDD - Vph,0)/2) (VDD - Vph,0))

The latch band is the range of r over the curve. It is evaluated on 4001 values of Vph,0 from 0 to VDD - abs(Vth,P), with the cubic solved by numpy. A separate solver in the same module takes a fixed r, reduces (3) to Vph,1 as a function of Vph,0, and finds the roots of (2) with scipy's brentq. The tests hold the band edges to a scan of that solver in steps of 0.002.

## The tool's equation (4)

The curve ends where the PMOS of cell 1 reaches its threshold, Vph,0 = VDD - abs(Vth,P). The left side of (2) is then zero, so Vph,1 = 0, and (3) gives the top edge of the band in closed form:

    r = K'N (x - Vth,N)^2 (1 + lambdaN (VDD - abs(Vth,P))) / (2 K'P abs(Vth,P) (VDD - 1.5 abs(Vth,P)))

This is the tool's predicted least ratio. Above it no latched state of the assumed kind exists.

The low edge of the band is not given by one closed form. Where the two roots of (2) and (3) in Vph,0 merge, it is a fold of the system. Elsewhere it is where the NMOS of cell 0 leaves saturation (Vph,0 = x - Vth,N). The low edge is therefore the least ratio along the curve, taken from the grid and refined with scipy's bounded scalar minimisation of r(Vph,0), which covers both cases. The step stops with an error when no point of the curve meets the conditions (an empty band), for example when vin_hi is below Vth,N.

## The paper's printed (4) and the gain estimate

The paper's printed equation (4), r >= (K'N / K'P) (x - Vth,N)^2 / (VDD - abs(Vth,P))^2, is derived at the corner of the triode and saturation regions without lambda. It is evaluated beside the tool's form and is a latch bound, so it lies below the self-start boundary.

The third figure treats the ring as N single-pole stages at its rest point Vr. The NMOS has VGS = x and VDS = Vr, and the PMOS is saturated with VSG = VSD = VDD - Vr. Equal currents give r as a function of Vr, and the cell gain is gm of the PMOS over the sum of both output conductances, each from the square law. A ring of N such cells leaves its rest point when the cell gain reaches 1/cos(pi/N), which is 2 for three cells. The rest point at that gain is found with brentq. The NMOS is in triode there, and its output conductance sets the gain.

## The ngspice study

The study finds the self-start boundary at vin_hi at each corner as the startup bench sees the ring.

| item | value |
|---|---|
| bisection | 10 steps over r = 1.5 to 6.0 by WP at fixed WN, LN and LP, boundary at the middle of the last bracket |
| each step | the ring starts at its DC rest point, a 1 uA, 20 ps current into ph0, 100 ns transient with a 10 ps step |
| started | PH0 peak-to-peak above 0.3 VDD over the last 15 ns |
| confirmation | VDDR ramped from 0 to VDD in 1 ns, no kick, 0.3 fF more on ph2, at 1.05 times the boundary |
| loads | one sky130_fd_sc_hd__dfxtp_1 on every phase (clock low, own supply), drain areas of the netlist template |
| runs | one ngspice thread a run, one folder a corner under build/study, corners in parallel |

The study stops with an error when the ring started at every step or at none, because the boundary then lies outside the bracket. A run whose transient ends before 100 ns or whose output cannot be read also stops it. Near the boundary a kicked ring grows slowly, so the boundary is where the swing exceeds 0.3 VDD within 100 ns. For the sized design at ff the step at r = 2.990 had grown to 0.087 V and counted as at rest. The sizing step runs the same study at 1.14 V as well (doc/sizing.md).

The low edge of the band was a fold at all three corners for the first sizing of the step (LN = 1.0 um). At the reference sizing it was a fold at tt and ff and the saturation edge of the NMOS of cell 0 at ss.

## Results

Boundaries from the last round of `make size` on 2026-12-24 (the committed tests/cases/startup_boundary.csv), which a run of `make study-check` the same day repeated exactly and printed the ramp figures of, predictions from the same sizing run (runs/startup.csv), both for the sized design (r = 5.600) at 1.2 V and vin_hi = 0.995 V.

| corner | boundary | ramp at 1.05 times | tool (4) | tool against boundary | paper's (4) | paper over boundary | latch band | gain estimate |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 2.9216 | started, 0.673 V | 3.0272 | +3.6 % | 1.8230 | 0.624 | 2.2418 to 3.0272 | 3.4740 (+18.9 %) |
| ss, 85 C | 2.9260 | started, 0.673 V | 3.0164 | +3.1 % | 1.7384 | 0.594 | 2.1691 to 3.0164 | 3.3628 (+14.9 %) |
| ff, -40 C | 2.9919 | started, 0.679 V | 3.0703 | +2.6 % | 1.9842 | 0.663 | 2.3852 to 3.0703 | 3.6988 (+23.6 %) |

For the sized design the tool's equation (4) lies 2.6 % to 3.6 % above the boundary, inside the 30 % that the boundary test allows, and the paper's printed (4) lies at 0.59 to 0.66 times the boundary. The boundary is highest at ff, where K'N / K'P is also highest (5.29 against 4.50 at tt and 4.05 at ss). At 1.14 V the sizing step's study put the boundary at 3.4358 (tt), 3.4050 (ss) and 3.5588 (ff), 16 % to 19 % above the 1.2 V figures (runs/sizing.csv, `make size` of 2026-12-24). The sized r = 5.600 is 1.57 times the greatest of these, above the floor of 1.3 times.

The same study and prediction at the reference sizing (r = 4.76, vin_hi = 1.05 V), run on 2026-12-22 before the sizing step replaced it, gave:

| corner | boundary | ramp at 1.05 times | tool (4) | tool against boundary | paper's (4) | paper over boundary | latch band | gain estimate |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 2.8601 | started, 0.749 V | 2.4525 | -14.3 % | 1.8549 | 0.649 | 2.1359 to 2.4525 | 3.7668 (+31.7 %) |
| ss, 85 C | 2.7107 | started, 0.726 V | 2.4154 | -10.9 % | 1.7245 | 0.636 | 2.0255 to 2.4154 | 3.5335 (+30.4 %) |
| ff, -40 C | 3.0535 | started, 0.777 V | 2.4754 | -18.9 % | 2.0340 | 0.666 | 2.2732 to 2.4754 | 4.0713 (+33.3 %) |

The plan quoted 2.36, 1.80 and 3.77 at tt for the reference sizing against a boundary of about 2.87. The tool's ratio there was 2.45, of which the factor (1 + lambdaN (VDD - abs(Vth,P))) is 1.074; without that factor those fits give 2.28.

## Checks

| check | what it holds |
|---|---|
| the boundary test (`make boundary-test`, tests/test_boundary.py) | the tool's (4) within 30 % of the boundary, the paper's (4) between 0.3 and 1.0 times the boundary, and the ramp started, at tt, ss and ff; runs/startup.csv equal to a fresh prediction |
| the study drift check (`make study-check`, run by `make test` before the tests) | a fresh study within 2 % of the committed boundary file, with the same ramp outcomes |
| faults kn_kp_swapped and kn_kp_swapped_paper | each swaps K'N and K'P in one closed form, and signoff's faults check requires the boundary test to fail on it |
| tests/test_startup.py | each closed form and the rest-point gain against hand solutions, the band edges against the scan, empty bands, missing and garbled device tables, the bisection and the start criterion either side of their limits |
