# Crossed corners

The specification holds ring3 at tt (27 C), ss (85 C, resistors and capacitors high) and ff (-40 C, low) at 1.2 V, while the operating range is 1.14 V to 1.26 V and -40 C to 85 C. The crossing run checks the corners that the locked set leaves out: slow transistors cold, fast transistors hot and typical, each at both ends of the supply range, with the wiring corner crossed against the transistor corner (ss with resistors and capacitors low, ff with them high). `make crossings` runs `signoff run signoff/ring3_crossings.toml --only spec` on the extracted ring, with the locked limits and corners and these six corners added. It runs the startup, tune and push benches and is not part of CI.

| corner | process | temperature | supply | resistors and capacitors |
|---|---|---|---|---|
| slow_cold_1v14, slow_cold_1v26 | ss | -40 C | 1.14 V, 1.26 V | low |
| fast_hot_1v14, fast_hot_1v26 | ff | 85 C | 1.14 V, 1.26 V | high |
| tt_1v14, tt_1v26 | tt | 27 C | 1.14 V, 1.26 V | typical |

## Results

From `make crossings` on 2026-12-22 with the sized design (WN = 1.26 um, LN = 1.0 um, WP = 2.0 um, LP = 0.35 um, span 0.655 V to 0.955 V), as written to build/signoff/ring3_crossings/spec/values.csv and the benches' post logs. The swings are fractions of the corner's own supply. f0, KVCO, linearity and current are rows at tt only, so at the other corners they are printed and not gated.

| corner | startup.swing_frac | start time | tune.swing_frac | f0 (MHz) | KVCO (MHz/V) | deviation | current (mA) | push.ratio | push.ratio_hi |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold_1v14 | 0.765 | 3.51 ns | 0.765 | 539.6 | 3171 | 4.98 % | 0.031 | 0.063 | 0.315 |
| slow_cold_1v26 | 0.855 | 3.55 ns | 0.856 | 519.0 | 2981 | 4.83 % | 0.033 | 0.052 | 0.114 |
| fast_hot_1v14 | 0.650 | 2.92 ns | 0.648 | 709.4 | 2113 | 2.53 % | 0.051 | 0.069 | 0.095 |
| fast_hot_1v26 | 0.594 | 2.31 ns | 0.592 | 691.5 | 2011 | 2.74 % | 0.053 | 0.053 | 0.090 |
| tt_1v14 | 0.775 | 2.30 ns | 0.775 | 651.1 | 2592 | 2.58 % | 0.041 | 0.076 | 0.075 |
| tt_1v26 | 0.744 | 2.29 ns | 0.739 | 629.1 | 2483 | 3.01 % | 0.043 | 0.056 | 0.089 |

The tt, ss and ff rows of the same run equal those of the whole sign-off run (doc/sizing.md).

The fast-hot corner at 1.26 V fails the start-up and swing rows: at vin_lo the phase swings 0.594 and 0.592 VDD, under the 0.6 VDD row, and at 1.14 V it keeps 0.650 and 0.648 VDD, just under the 0.05 VDD margin of the sizing objective. At the low end of the span the NMOS is weak, so a phase is still falling when its PMOS turns on again. The sizing step measures these corners and prints the miss, and the points stand as plan:crossings rows in signoff/pending. The slow-cold corners bend the tuning curve to 4.8 % to 5.0 %, inside the 5 % row but above the 4 % of the sizing objective.

The same run at the reference sizing (WN = 1.26 um, WP = 6 um, LN = LP = 0.5 um) held every served row at every crossed corner. There slow-cold at 1.14 V was the weak corner: 0.614 VDD of swing at vin_hi, 7.7 ns to start, a deviation of 6.48 %, and at a supply stepped to 1.08 V the ring stopped at vin_hi, so ratio_hi was not measured.
