# Crossed corners

The specification holds ring3 at tt (27 C), ss (85 C, resistors and capacitors high) and ff (-40 C, low) at 1.2 V, while the operating range is 1.14 V to 1.26 V and -40 C to 85 C. The crossing run checks the corners that the locked set leaves out: slow transistors cold, fast transistors hot and typical, each at both ends of the supply range, with the wiring corner crossed against the transistor corner (ss with resistors and capacitors low, ff with them high). `make crossings` runs `signoff run signoff/ring3_crossings.toml --only spec` on the extracted ring, with the locked limits and corners and these six corners added. It runs the startup, tune and push benches and is not part of CI.

| corner | process | temperature | supply | resistors and capacitors |
|---|---|---|---|---|
| slow_cold_1v14, slow_cold_1v26 | ss | -40 C | 1.14 V, 1.26 V | low |
| fast_hot_1v14, fast_hot_1v26 | ff | 85 C | 1.14 V, 1.26 V | high |
| tt_1v14, tt_1v26 | tt | 27 C | 1.14 V, 1.26 V | typical |

## Results

From `make crossings` on 2026-12-24 at commit bc0393e with the sized design (WN = 1.26 um, LN = 1.27 um, WP = 2.0 um, LP = 0.36 um, span 0.695 V to 0.995 V), as written to build/signoff/ring3_crossings/spec/values.csv and the benches' post logs, and recorded in runs/crossings_ring3.csv. The swings are fractions of the corner's own supply, each the least of the three phases. f0, KVCO, linearity and current are rows at tt only, so at the other corners they are printed and not gated.

| corner | startup.swing_frac | start time | tune.swing_frac | f0 (MHz) | KVCO (MHz/V) | deviation | current (mA) | push.ratio | push.ratio_hi |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold_1v14 | 0.701 | 4.07 ns | 0.708 | 562.4 | 2700 | 3.07 % | 0.034 | 0.063 | 0.404 |
| slow_cold_1v26 | 0.828 | 2.61 ns | 0.831 | 542.8 | 2572 | 3.10 % | 0.036 | 0.061 | 0.088 |
| fast_hot_1v14 | 0.670 | 2.51 ns | 0.674 | 678.7 | 1758 | 1.46 % | 0.050 | 0.069 | 0.061 |
| fast_hot_1v26 | 0.616 | 2.46 ns | 0.621 | 662.8 | 1702 | 2.21 % | 0.051 | 0.060 | 0.067 |
| tt_1v14 | 0.747 | 2.44 ns | 0.750 | 639.3 | 2158 | 1.16 % | 0.042 | 0.075 | 0.035 |
| tt_1v26 | 0.757 | 2.43 ns | 0.762 | 619.6 | 2109 | 2.12 % | 0.044 | 0.063 | 0.061 |

The tt, ss and ff rows of the same run equal those of the whole sign-off run (doc/sizing.md).

Every crossed corner holds the start-up and swing rows on every phase. The weakest is fast_hot_1v26 at vin_lo, where PH0, PH1 and PH2 swing 0.652, 0.627 and 0.621 VDD in the tune run and 0.654, 0.628 and 0.616 VDD in the start-up run, whose extra 0.3 fF sits on PH2. The phases differ because the drawn ring gives them unequal wiring: PH2, which carries the ring feedback across the block, has the most. At the low end of the span the NMOS is weak, so a phase is still falling when its PMOS turns on again, and the hot fast PMOS turns on earliest. The sizing step holds 0.62 VDD on the least phase there after extraction (doc/sizing.md). The 0.36 um PMOS that lifts the low level at fast-hot lowers the high level at slow-cold and vin_hi, where 1.14 V leaves 0.708 VDD and a pushing ratio of 0.404 at vin_hi. The slow-cold corners bend the tuning curve to 3.07 % and 3.10 %, under the 4 % of the sizing objective.

Earlier sizings were run at these corners with the benches that measured PH0 alone. The first sizing of the step (LN = 1.0 um, span 0.655 V to 0.955 V) swung 0.592 VDD (tune) and 0.594 VDD (startup) on PH0 at fast_hot_1v26 and vin_lo, and slow_cold_1v14 bent its tuning curve to 4.98 %. The reference sizing (WN = 1.26 um, WP = 6 um, LN = LP = 0.5 um) held every served row at every crossed corner on PH0. There slow-cold at 1.14 V was the weak corner: 0.614 VDD of swing at vin_hi, 7.7 ns to start, a deviation of 6.48 %, and at a supply stepped to 1.08 V the ring stopped at vin_hi, so ratio_hi was not measured.

## csring3

`make crossings` runs csring3 at the same corners through signoff/csring3_crossings.toml, on its extracted netlist and csring3's decks from `make benches`. The table is from the run of 2026-12-24 at commit bc0393e with the sizing step's candidate of designs/csring3.toml (span 0.63 V to 0.93 V), as written to build/signoff/csring3_crossings/spec/values.csv and the benches' post logs, and the rows of that run are recorded in runs/crossings_csring3.csv. The swings are those of the least phase. The period swing is the tune bench's period_swing_frac, the least peak-to-peak swing of a phase within any of its whole periods of the kicked run, least over the phases and the inputs, and 0 where a phase has fewer than two whole periods after 4 ns.

| corner | startup.swing_frac | start time | tune.swing_frac | period swing | f0 (MHz) | KVCO (MHz/V) | deviation | current (mA) | push.ratio | push.ratio_hi |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_1v14 | 0.683 | not measured | 0.678 | 0 | 320.5 | 1782 | 2.76 % | 0.012 | 0.393 | 0.665 |
| slow_cold_1v26 | 0.622 | not measured | 0.620 | 0.620 | 400.0 | 2108 | 1.31 % | 0.014 | 0.386 | 0.539 |
| fast_hot_1v14 | 0.852 | 2.96 ns | 0.856 | 0.856 | 855.1 | 1861 | 8.52 % | 0.041 | 0.507 | 0.742 |
| fast_hot_1v26 | 0.798 | 2.54 ns | 0.801 | 0.801 | 961.1 | 2273 | 7.63 % | 0.048 | 0.377 | 0.569 |
| tt_1v14 | 0.808 | 6.24 ns | 0.807 | 0.807 | 591.0 | 1895 | 5.27 % | 0.025 | 0.439 | 0.697 |
| tt_1v26 | 0.733 | 5.28 ns | 0.734 | 0.734 | 686.0 | 2191 | 4.29 % | 0.029 | 0.366 | 0.552 |
| tt | 0.770 | 5.71 ns | 0.770 | 0.770 | 638.2 | 2047 | 4.70 % | 0.027 | 0.396 | 0.617 |
| ss | 0.787 | 6.95 ns | 0.787 | 0.787 | 482.5 | 1484 | 3.90 % | 0.020 | 0.426 | 0.640 |
| ff | 0.743 | 4.95 ns | 0.744 | 0.744 | 851.9 | 2935 | 5.67 % | 0.036 | 0.371 | 0.600 |

The tt, ss and ff rows of the same run equal those of csring3's whole sign-off run (doc/rival.md). The run ended SIGNOFF PARTIAL with the spec group open on the aggressor row alone, whose bench the crossing configuration does not run.

Every crossed corner holds the start-up, swing and pushing rows, and the greatest pushing ratio is 0.742 x KVCO at vin_hi at fast_hot_1v14, against the 0.8 limit. The deviation is not judged at the crossed corners, and reaches 8.52 % at fast_hot_1v14.

The slow-cold corners are the weak ones. At vin_lo (0.63 V, with the NMOS starving devices near their cold slow threshold) csring3 runs at 70.1 MHz at 1.14 V and at 94.3 MHz at 1.26 V in the kicked tune run, and its least phase swings 0.678 VDD and 0.620 VDD. At 1.14 V PH1 and PH2 cross their mid level only twice after 4 ns, so they hold one whole period each and the period swing prints 0. PH0 holds two, and its period swing equals its swing over the last half of the run (0.699 VDD). At 1.26 V every phase holds several periods, and the period swing equals the least phase's swing over the last half. In the start-up run from the supply ramp at vin_lo the ring takes much longer to start. After the first edge of the ramp, PH0 next rises at 31.3 ns at 1.14 V and at 23.1 ns and 34.0 ns at 1.26 V, so the 40 ns run holds no whole period over which the frequency is measured, and the start-up measure prints no start time. The start-up swing row there is therefore judged on a run in which the ring has barely started (plan:crossings:csring3-slow-cold in signoff/pending).

ring3 keeps a steady oscillation at every crossed corner. In its crossing run above the period swing lies within 0.002 VDD of the least phase's swing over the last half at each corner, and the least is 0.621 VDD at fast_hot_1v26.
