# Crossed corners

The specification holds ring3 at tt (27 C), ss (85 C, resistors and capacitors high) and ff (-40 C, low) at 1.2 V, while the operating range is 1.14 V to 1.26 V and -40 C to 85 C. The crossing run checks the corners that the locked set leaves out: slow transistors cold, fast transistors hot and typical, each at both ends of the supply range, with the wiring corner crossed against the transistor corner (ss with resistors and capacitors low, ff with them high). `make crossings` runs `signoff run signoff/ring3_crossings.toml --only spec` on the extracted ring, with the locked limits and corners and these six corners added. It runs the startup, tune and push benches and is not part of CI.

| corner | process | temperature | supply | resistors and capacitors |
|---|---|---|---|---|
| slow_cold_1v14, slow_cold_1v26 | ss | -40 C | 1.14 V, 1.26 V | low |
| fast_hot_1v14, fast_hot_1v26 | ff | 85 C | 1.14 V, 1.26 V | high |
| tt_1v14, tt_1v26 | tt | 27 C | 1.14 V, 1.26 V | typical |

## Results

From `make crossings` on 2026-12-22 with the reference sizing (WN = 1.26 um, WP = 6 um, LN = LP = 0.5 um), as written to build/signoff/ring3_crossings/spec/values.csv and the benches' post logs. The swings are fractions of the corner's own supply. f0, KVCO, linearity and current are rows at tt only, so at the other corners they are printed and not gated.

| corner | startup.swing_frac | start time | tune.swing_frac | f0 (MHz) | KVCO (MHz/V) | deviation | current (mA) | push.ratio | push.ratio_hi |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.826 | 2.49 ns | 0.827 | 589.8 | 1990 | 1.08 % | 0.104 | 0.123 | 0.170 |
| ss | 0.826 | 2.88 ns | 0.826 | 483.9 | 1581 | 0.93 % | 0.085 | 0.125 | 0.173 |
| ff | 0.829 | 2.11 ns | 0.829 | 748.1 | 2696 | 1.19 % | 0.129 | 0.119 | 0.166 |
| slow_cold_1v14 | 0.614 | 7.72 ns | 0.614 | 563.5 | 2840 | 6.48 % | 0.078 | 0.127 | not measured |
| slow_cold_1v26 | 0.861 | 3.00 ns | 0.861 | 528.1 | 2429 | 2.66 % | 0.085 | 0.106 | 0.229 |
| fast_hot_1v14 | 0.761 | 2.58 ns | 0.761 | 626.1 | 1665 | 0.30 % | 0.120 | 0.132 | 0.190 |
| fast_hot_1v26 | 0.811 | 2.62 ns | 0.812 | 600.9 | 1592 | 0.79 % | 0.127 | 0.116 | 0.153 |
| tt_1v14 | 0.793 | 3.46 ns | 0.794 | 605.7 | 2046 | 0.89 % | 0.100 | 0.132 | 0.199 |
| tt_1v26 | 0.845 | 2.54 ns | 0.845 | 575.5 | 1939 | 1.33 % | 0.107 | 0.114 | 0.156 |

Every row of the specification that these benches serve holds at every crossed corner: the start-up and tuning swings stay above 0.6 VDD, the span is 300 mV and the pushing ratio is at most 0.132. The aggressor row fails in this run only because the crossing configuration has no aggressor bench (ring3_crossings:spec:aggressor in signoff/pending).

The slow-cold corner at 1.14 V is the weak one, as the design review (finding R2) expected for the low supply. At vin_hi the swing is only 0.614 VDD, under the 0.05 VDD of margin that the sizing objective asks for, and the ring takes 7.7 ns to start. The tuning curve bends upward there, to a deviation of 6.48 %, above the 5 % that the linearity row holds at tt. The push bench steps that corner's supply down to 1.08 V, below the operating range, and the ring then stops at vin_hi even with its kick, so ratio_hi is not measured there. These points are listed as plan:crossings rows in signoff/pending for the sizing step.
