# Crossed corners

The specification holds ring3 at tt (27 C), ss (85 C, resistors and capacitors high) and ff (-40 C, low) at 1.2 V, while the operating range is 1.14 V to 1.26 V and -40 C to 85 C. The crossing run checks the corners that the locked set leaves out: slow transistors cold, fast transistors hot and typical, each at both ends of the supply range, with the wiring corner crossed against the transistor corner (ss with resistors and capacitors low, ff with them high). `make crossings` runs `signoff run signoff/ring3_crossings.toml --only spec` on the extracted ring, with the locked limits and corners and these six corners added. It runs the startup, tune and push benches and is not part of CI.

| corner | process | temperature | supply | resistors and capacitors |
|---|---|---|---|---|
| slow_cold_1v14, slow_cold_1v26 | ss | -40 C | 1.14 V, 1.26 V | low |
| fast_hot_1v14, fast_hot_1v26 | ff | 85 C | 1.14 V, 1.26 V | high |
| tt_1v14, tt_1v26 | tt | 27 C | 1.14 V, 1.26 V | typical |

## Results

From `make crossings` on 2026-12-22 with the sized design (WN = 1.26 um, LN = 1.33 um, WP = 2.0 um, LP = 0.35 um, span 0.695 V to 0.995 V), as written to build/signoff/ring3_crossings/spec/values.csv and the benches' post logs. The swings are fractions of the corner's own supply. f0, KVCO, linearity and current are rows at tt only, so at the other corners they are printed and not gated.

| corner | startup.swing_frac | start time | tune.swing_frac | f0 (MHz) | KVCO (MHz/V) | deviation | current (mA) | push.ratio | push.ratio_hi |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold_1v14 | 0.775 | 3.21 ns | 0.775 | 554.7 | 2615 | 2.79 % | 0.033 | 0.061 | 0.238 |
| slow_cold_1v26 | 0.853 | 2.59 ns | 0.853 | 536.5 | 2522 | 3.07 % | 0.035 | 0.058 | 0.075 |
| fast_hot_1v14 | 0.678 | 2.50 ns | 0.676 | 675.3 | 1716 | 1.58 % | 0.048 | 0.064 | 0.053 |
| fast_hot_1v26 | 0.624 | 2.46 ns | 0.621 | 660.6 | 1662 | 2.18 % | 0.050 | 0.054 | 0.061 |
| tt_1v14 | 0.775 | 2.45 ns | 0.776 | 633.9 | 2116 | 1.21 % | 0.041 | 0.073 | 0.045 |
| tt_1v26 | 0.788 | 2.42 ns | 0.784 | 615.9 | 2071 | 2.12 % | 0.043 | 0.060 | 0.057 |

The tt, ss and ff rows of the same run equal those of the whole sign-off run (doc/sizing.md).

Every crossed corner holds the start-up and swing rows. The weakest is fast_hot_1v26, at 0.621 VDD (tune) and 0.624 VDD (startup) at vin_lo, which is the 0.62 VDD that the sizing step holds there (the swing row plus 0.02 VDD). At the low end of the span the NMOS is weak, so a phase is still falling when its PMOS turns on again, and the hot fast PMOS turns on earliest. The slow-cold corners bend the tuning curve to 2.8 % and 3.1 %, under the 4 % of the sizing objective.

The first sizing of the step (LN = 1.0 um, span 0.655 V to 0.955 V) did not hold these corners: fast_hot_1v26 swung 0.592 VDD (tune) and 0.594 VDD (startup) at vin_lo, under the 0.6 VDD row, and slow_cold_1v14 bent the tuning curve to 4.98 %. The same run at the reference sizing (WN = 1.26 um, WP = 6 um, LN = LP = 0.5 um) held every served row at every crossed corner. There slow-cold at 1.14 V was the weak corner: 0.614 VDD of swing at vin_hi, 7.7 ns to start, a deviation of 6.48 %, and at a supply stepped to 1.08 V the ring stopped at vin_hi, so ratio_hi was not measured.

## csring3

`make crossings` runs csring3 at the same corners through signoff/csring3_crossings.toml, on its extracted netlist and csring3's decks from `make benches`. The table is from the run of 2026-12-24 at commit 3533d1e with the sizing step's candidate of designs/csring3.toml (span 0.63 V to 0.93 V), as written to build/signoff/csring3_crossings/spec/values.csv and the benches' post logs, and the rows of that run are recorded in runs/crossings_csring3.csv. The period swing is the tune bench's period_swing_frac, the least peak-to-peak swing of PH0 within any whole period of the kicked run, least over the inputs.

| corner | startup.swing_frac | start time | tune.swing_frac | period swing | f0 (MHz) | KVCO (MHz/V) | deviation | current (mA) | push.ratio | push.ratio_hi |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_1v14 | 0.702 | not measured | 0.699 | 0.699 | 320.5 | 1782 | 2.76 % | 0.012 | 0.393 | 0.665 |
| slow_cold_1v26 | 0.636 | not measured | 0.634 | 0.634 | 400.0 | 2108 | 1.31 % | 0.014 | 0.386 | 0.539 |
| fast_hot_1v14 | 0.868 | 2.96 ns | 0.867 | 0.867 | 855.1 | 1861 | 8.52 % | 0.041 | 0.507 | 0.742 |
| fast_hot_1v26 | 0.813 | 2.54 ns | 0.811 | 0.811 | 961.1 | 2273 | 7.63 % | 0.048 | 0.377 | 0.569 |
| tt_1v14 | 0.832 | 6.24 ns | 0.827 | 0.827 | 591.0 | 1895 | 5.27 % | 0.025 | 0.439 | 0.697 |
| tt_1v26 | 0.754 | 5.28 ns | 0.750 | 0.750 | 686.0 | 2191 | 4.29 % | 0.029 | 0.366 | 0.552 |
| tt | 0.793 | 5.71 ns | 0.788 | 0.788 | 638.2 | 2047 | 4.70 % | 0.027 | 0.396 | 0.617 |
| ss | 0.809 | 6.95 ns | 0.804 | 0.804 | 482.5 | 1484 | 3.90 % | 0.020 | 0.426 | 0.640 |
| ff | 0.766 | 4.95 ns | 0.762 | 0.762 | 851.9 | 2935 | 5.67 % | 0.036 | 0.371 | 0.600 |

The tt, ss and ff rows of the same run equal those of csring3's whole sign-off run (doc/rival.md). The run ended SIGNOFF PARTIAL with the spec group open on the aggressor row alone, whose bench the crossing configuration does not run.

Every crossed corner holds the start-up, swing and pushing rows, and the greatest pushing ratio is 0.742 x KVCO at vin_hi at fast_hot_1v14, against the 0.8 limit. The deviation is not judged at the crossed corners, and reaches 8.52 % at fast_hot_1v14.

The slow-cold corners are the weak ones. At vin_lo (0.63 V, with the NMOS starving devices near their cold slow threshold) csring3 runs at 70.1 MHz at 1.14 V and at 94.3 MHz at 1.26 V in the kicked tune run. There the period swing equals the swing over the last half of the run (0.699 VDD and 0.634 VDD), so every whole period of the kicked oscillation reaches the full swing. The earlier candidate (span 0.655 V to 0.955 V, run of 2026-12-23 at commit cdc4760) swung between 0.07 V and 0.74 V from period to period at 1.26 V. In the start-up run from the supply ramp at vin_lo the ring takes much longer to start. Its first rising edges of PH0 after the ramp come at 31.3 ns at 1.14 V and at 23.1 ns and 34.0 ns at 1.26 V, so the 40 ns run holds no whole period over which the frequency is measured, and the start-up measure prints no start time. The start-up swing row there is therefore judged on a run in which the ring has barely started (plan:crossings:csring3-slow-cold in signoff/pending).

ring3 keeps a steady oscillation at every crossed corner. In its crossing run of 2026-12-24 at commit 3533d1e (build/signoff/ring3_crossings, not recorded), the period swing lies within 0.006 VDD of the swing over the last half at each corner, and the least is 0.621 VDD at fast_hot_1v26. That run had the startup and tune benches at a 3 ps step, and the ring3 table above, at 2 ps, was not made again from it.
