# Benches

Every bench is a plain ngspice deck under benches/ that signoff runs on the extracted ring3 at tt, ss and ff. The deck instantiates ring3 as xdut on the nets vin, ph0, ph1, ph2 and vddr, loads each phase with one sky130_fd_sc_hd__dfxtp_1 whose clock is held low and whose supply is its own source, and feeds the ring from {vdd}. Ports are probed by their outer net names (v(ph0)). The decks write their waveforms with wrdata into the run folder, and a post script in Python measures them through sesringsizer.measure and prints each figure as "name = number". The input span comes from benches/ring3_span.inc, which `python -m sesringsizer netlist` writes from the design file.

## Measurements

| figure | definition |
|---|---|
| frequency | whole periods of PH0 between 4 ns and the end of the run, from rising crossings of the mid level (the mean of the maximum and minimum over the last half of the run) with hysteresis, at least 2 periods, else 0 |
| swing | maximum less minimum of PH0 over the last half of the run, as a fraction of VDD |
| current | mean ring supply current over the whole periods used for the frequency, or over the last half of the run when there are none |
| KVCO | slope of the least-squares line of frequency against input over the span |
| deviation | largest distance of a point from that line, in percent of the tuning range (largest less least frequency) |

A ring that stops prints a swing near 0 and a frequency of 0, so it fails its rows instead of voiding the run. KVCO and deviation are not printed when any point of the span has a frequency of 0, and their rows then fail as not measured. A post script exits non-zero only when a waveform file or the run's environment is missing or cannot be read.

## Built benches

| bench | deck | what it runs | figures |
|---|---|---|---|
| startup | benches/startup.sp | VDDR ramps from 0 to {vdd} in 1 ns with no initial condition and no kick, at vin_lo, mid input and vin_hi, with 0.3 fF more on ph2, 40 ns each | swing_frac (least of the three), time_ns (latest start, printed only when all three start) |
| tune | benches/tune.sp | a 200 uA, 20 ps current kick into ph0 at t = 0, then 40 ns at each of 7 evenly spaced inputs over the span (31 with `make sweep`) | f0_mhz, kvco_mhz_per_v, lin_err_pct, swing_frac (least over the span), span_mv, idd_ma, and per point f_mhz_K, swing_frac_K and idd_ma_K |

A run of startup starts when its swing is at least 0.3 VDD and it has at least 2 whole periods. Its start time is the beginning of the first period whose peak-to-peak reaches 90 % of the final swing. The number of points of tune is the deck parameter points, which `signoff sim ... --at points=31` overrides.

## Benches not built yet

Each has a row in signoff/pending.

| bench | rule it must keep |
|---|---|
| push | mid input at {vdd} - 60 mV and {vdd} + 60 mV and the span ends at {vdd}, the ratio against the end-point KVCO of the same corner |
| aggressor | the error must be measured at both span ends, at mid input and at inputs just beside ring frequencies of 500 MHz and 1 GHz (the aggressor's clock and its second harmonic), each divided by the local KVCO, and the greatest error is reported. Near vin_hi the rising edge rests on a small difference of PMOS and NMOS currents, so supply sensitivity grows there, and near those two frequencies the aggressor can pull or lock the ring. |
| mc | mid input as in tune, 40 fixed-seed mismatch samples |
| jitter | trnoise current sources at every phase, sized from the .noise output of the cell at its switching point, 200 periods |

The growth of supply sensitivity toward vin_hi was looked at once on the schematic at tt, with the tune bench at 1.14 V and 1.26 V (`signoff sim signoff/ring3.toml tune --corner tt --schematic --at vdd=1.14,1.26`) against the 1.2 V run. The frequency falls with the supply, by 344 MHz/V at mid input and by 488 MHz/V at vin_hi, so the pushing ratio against the local KVCO rises from 0.14 to 0.19. With the 2.9 mV drop that the chain's loads cause in 10 ohm, that is about 0.55 mV at vin_hi, under the 1.0 mV of the specification. Extraction, ss, ff and the frequencies where the aggressor can pull the ring were not run.
