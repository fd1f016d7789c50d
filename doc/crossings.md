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

`make crossings` runs csring3 at the same corners through signoff/csring3_crossings.toml, on its extracted netlist and csring3's decks from `make benches`. The table is from the run of 2026-12-23 at commit cdc4760 with the candidate sizing of designs/csring3.toml (span 0.655 V to 0.955 V), as written to build/signoff/csring3_crossings/spec/values.csv and the benches' post logs, and the rows of that run are recorded in runs/crossings_csring3.csv.

| corner | startup.swing_frac | start time | tune.swing_frac | f0 (MHz) | KVCO (MHz/V) | deviation | current (mA) | push.ratio | push.ratio_hi |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold_1v14 | 0.699 | not started | 0.699 | 353.0 | 1903 | 2.31 % | 0.015 | 0.374 | 0.699 |
| slow_cold_1v26 | 0.626 | not started | 0.627 | 436.4 | 2249 | 1.05 % | 0.018 | 0.384 | 0.529 |
| fast_hot_1v14 | 0.867 | 3.41 ns | 0.866 | 849.2 | 1891 | 8.50 % | 0.048 | 0.495 | 0.746 |
| fast_hot_1v26 | 0.811 | 3.08 ns | 0.810 | 953.2 | 2312 | 7.30 % | 0.056 | 0.360 | 0.561 |
| tt_1v14 | 0.845 | 6.85 ns | 0.840 | 611.3 | 1937 | 5.77 % | 0.029 | 0.436 | 0.715 |
| tt_1v26 | 0.758 | 6.05 ns | 0.754 | 706.4 | 2246 | 4.48 % | 0.035 | 0.357 | 0.554 |
| tt | 0.801 | 6.39 ns | 0.797 | 658.8 | 2100 | 5.04 % | 0.032 | 0.389 | 0.624 |
| ss | 0.805 | 8.14 ns | 0.800 | 485.4 | 1537 | 3.96 % | 0.023 | 0.406 | 0.630 |
| ff | 0.793 | 5.27 ns | 0.789 | 900.1 | 2971 | 6.24 % | 0.043 | 0.378 | 0.618 |

The tt, ss and ff rows of the same run equal those of csring3's whole sign-off run (doc/rival.md). The run ended SIGNOFF PARTIAL with the spec group open on two rows: the linearity row at tt (5.04 %, csring3:spec:linearity in signoff/pending) and the aggressor row, whose bench the crossing configuration does not run.

Every crossed corner holds the start-up, swing and pushing rows, and the greatest pushing ratio is 0.746 x KVCO at vin_hi at fast_hot_1v14, against the 0.8 limit. The deviation is not judged at the crossed corners, and reaches 8.50 % at fast_hot_1v14.

The slow-cold corners are the weak ones. At vin_lo (0.655 V, with the NMOS starving devices near their cold slow threshold) csring3 runs at 77 MHz at 1.14 V and at 106 MHz at 1.26 V, and its phase swing changes from period to period. In 4 ns windows of the start-up run at 1.26 V it ranges from 0.07 V to 0.74 V after the first cycles, so the start-up measure finds no settled start and prints no start time. The swing rows judge the peak-to-peak swing over the last half of each run, 0.627 VDD there, and are met, but the oscillation at that point is not a steady one (plan:crossings:csring3-slow-cold in signoff/pending).
