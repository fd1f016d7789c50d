# Benches

Every bench is a plain ngspice deck under benches/ that signoff runs on the extracted ring3 at tt, ss and ff. The deck instantiates ring3 as xdut on the nets vin, ph0, ph1, ph2 and vddr, loads each phase with one sky130_fd_sc_hd__dfxtp_1 whose clock is held low and whose supply is its own source, and feeds the ring from {vdd}. Ports are probed by their outer net names (v(ph0)). The decks write their waveforms with wrdata into the run folder, and a post script in Python measures them through sesringsizer.measure and prints each figure as "name = number". The input span comes from benches/ring3_span.inc, which `python -m sesringsizer netlist` writes from the design file.

The same decks serve csring3. signoff supplies a cell only to a deck that names it, so `make benches DESIGN=designs/csring3.toml` writes csring3's decks into build/benches/csring3/ from the committed ones, with the name ring3 and the span file benches/ring3_span.inc replaced by csring3 and benches/csring3_span.inc, and signoff/csring3.toml names those. ring3's sign-off runs the committed decks themselves. The tune bench of csring3 lists idd_ma as printed as it is (as_printed), because csring3 draws about 1/40 of the 1.2 mA limit, which signoff otherwise takes for a figure in the wrong unit.

## Measurements

| figure | definition |
|---|---|
| frequency | whole periods of PH0 between 4 ns and the end of the run, from rising crossings of the mid level (the mean of the maximum and minimum over the last half of the run) with hysteresis, at least 2 periods, else 0 |
| swing | maximum less minimum of a phase over the last half of the run, as a fraction of VDD; the tune and startup benches write all three phases and take the least of them, the push and mc benches write PH0 alone |
| current | mean ring supply current over the whole periods used for the frequency, or over the last half of the run when there are none |
| KVCO | slope of the least-squares line of frequency against input over the span |
| deviation | largest distance of a point from that line, in percent of the tuning range (largest less least frequency) |
| supply sensitivity | frequency at {vdd} + 60 mV less that at {vdd} - 60 mV, over 120 mV, signed |
| paired frequencies | two runs measured over the same whole number of periods from 4 ns, the lesser count of the two |
| period jitter | rms of each period less the mean period over the first 200 whole periods after 4 ns |

A ring that stops prints a swing near 0 and a frequency of 0, so it fails its rows instead of voiding the run. KVCO and deviation are not printed when any point of the span has a frequency of 0, and their rows then fail as not measured. A post script exits non-zero only when a waveform file or the run's environment is missing or cannot be read.

## Benches

| bench | deck | what it runs | figures |
|---|---|---|---|
| startup | benches/startup.sp | VDDR ramps from 0 to {vdd} in 1 ns with no initial condition and no kick, at vin_lo, mid input and vin_hi, with 0.3 fF more on ph2, 40 ns each | swing_frac (least of the three phases and three inputs), swing_frac_K (least phase at input K), swing_frac_ph0 to swing_frac_ph2 (each phase's least), time_ns (latest start of PH0, printed only when all three inputs start) |
| tune | benches/tune.sp | a 200 uA, 20 ps current kick into ph0 at t = 0, then 40 ns at each of 7 evenly spaced inputs over the span (31 with `make sweep`) | f0_mhz, kvco_mhz_per_v, lin_err_pct, swing_frac (least of the three phases over the span), swing_frac_ph0 to swing_frac_ph2 (each phase's least over the span), period_swing_frac (the least peak-to-peak of a phase within one of its whole periods, least over the phases and the span and 0 where a phase has fewer than two periods, which catches a swing that changes from period to period, printed only and held by no row or record), span_mv, idd_ma, and per point f_mhz_K, swing_frac_K (least phase) and idd_ma_K |
| push | benches/push.sp | kicked, 40 ns at vin_lo and 24 ns at mid input and vin_hi: VDDR at {vdd} - 60 mV and {vdd} + 60 mV at mid input, vin_lo and vin_hi, then VDDR at {vdd} at vin_lo and vin_hi; the flip-flops stay on {vdd} | dfdvdd_mhz_per_v (signed, mid input), kvco_mhz_per_v (end points at {vdd}), ratio, and dfdvdd and ratio at _lo and _hi |
| aggressor | benches/aggressor.sp | VDDR is one node fed from {vdd} through {rsup} with {csup} to ground, shared with 16 sky130_fd_sc_hd__inv_4 in a chain, each loaded with 30 fF, whose first input is a {fagg} clock from its own source; kicked, 40 ns with the clock held and 40 ns with it toggling at each of 5 inputs | error_mv (greatest), drop_mv and ripple_mv, and per input vin_v_K, f_off_mhz_K, f_on_mhz_K, kvco_mhz_per_v_K, error_mv_K, drop_mv_K, ripple_mv_K |
| mc | benches/mc.sp | kicked, 24 ns at mid input at a 3 ps step, the least run of the benches (the 4 ns settling time and two periods at 100 MHz); signoff runs it over 40 fixed-seed mismatch samples at tt | f0_mhz, swing_frac, idd_ma |
| jitter | benches/jitter.sp | .noise of a second ring whose phases are all held at the rest point of the first, then trnoise current sources into every phase and 450 ns at mid input, kicked | period_jitter_ps, periods, f_mhz, rest_v, noise_density_a2_per_hz, trnoise_amplitude_a |

A run of startup starts when its swing is at least 0.3 VDD and it has at least 2 whole periods. Its start time is the beginning of the first period whose peak-to-peak reaches 90 % of the final swing. The number of points of tune is the deck parameter points, which `signoff sim ... --at points=31` overrides.

The push deck writes each run's input and ring supply to push_runs, and the post script finds the runs by those values, so the order of the runs does not matter to it. The ratios are the magnitude of the supply sensitivity over the end-point KVCO at {vdd} of the same corner, and a ratio is left out when one of its runs stalls.

The aggressor's inputs are vin_lo, mid input, vin_hi and the two inputs where the ring, with the chain held, runs nearest to fagg and to 2 fagg. The deck finds those two from the idle frequencies of the first three inputs (5 whole periods from 8 ns, measured with meas), by linear interpolation between them, or at the nearest of them when the frequency lies outside their range; an input can therefore repeat a span end. The post script takes the local KVCO at each input from the slope of the idle frequencies of the distinct inputs (numpy's gradient) and divides |f_on - f_off| by it. drop_mv is the mean of the shared node with the chain held less its mean with the chain toggling, at mid input, and ripple_mv is the greatest peak-to-peak of the node with the chain toggling. These runs use a 10 ps step, because at 2 ps one corner took about 4.5 minutes; at tt the error moved from 0.4222 mV to 0.4218 mV.

The jitter deck senses the current into the held phases through a 1 ohm current-controlled voltage source, takes its one-sided density at 1 GHz from .noise and divides it by three cells. A trnoise source with rms amplitude sqrt(S / (2 NT)) at a step NT of 20 ps has that one-sided density S below 1/NT. The conversion is tested on its own (tests/test_benches.py): the same two lines of the deck drive a trnoise source into 10 kohm and 10 fF, whose transient rms must match the .noise total of the resistor, kT/C, within 10 %. Note that trnoise in ngspice 45 does not repeat from run to run, even with setseed before the reset or rndseed in .spiceinit (both tried), so the period jitter changes by about 1 % between runs.

The mc bench runs 24 ns, the least that any bench may run (the 4 ns settling time and two periods at 100 MHz), because its 40 samples made it the costliest bench of a sign-off, about 43 % of the ring time of the startup, tune, push and mc benches together. The other benches kept 40 ns then, which the slow-cold crossed corner needs (csring3 runs at 77 MHz there). On ring3's extracted netlist at commit 2a077b6 (2026-12-23, `signoff run --only spec` of copies of the decks kept in build/, not committed), 24 ns against 40 ns moved the f0 spread by less than 0.05 % and cut the bench's core time by about 40 %. A 3 ps step in startup, tune, push and mc moved the pushing ratio at ff by 1.5 % and the deviation by 0.3 %, and a 5 ps step moved the pushing ratio by 2 % to 2.9 % and the deviation by 1.2 %. The push bench therefore keeps a 2 ps step, because the pushing ratio is the difference of two nearly equal frequencies. The startup and tune benches run at 3 ps. With only those two at 3 ps (ring3's extracted netlist at commit eb331c9, 2026-12-24, a configuration of the two benches kept in build/), every figure stayed within 0.3 % of runs/signoff_ring3.csv: the deviation moved from 1.730 % to 1.735 %, f0 by -0.035 % and every other figure by less than 0.01 %. csring3's whole sign-off (`make rival-signoff` on two cores pinned with taskset) took 1058 s with the mc bench at 40 ns and every step at 2 ps (commit eb331c9 with the netlist of its design rendered, 2026-12-24, with other runs on the other six cores). With both changes it took 845 s at commit 3533d1e with other runs beside it, 952 s inside the CI run on two pinned cores at commit fdd56e8 and 973 s alone on the machine at the same commit, so it did not fit the plan's 15 minutes reliably. In the last run the spec group took 866 s. From the start of a bench's first corner to the end of its last, the push bench took 263 s, mc 251 s, aggressor 181 s, tune 154 s, jitter 149 s and startup 74 s.

Two more changes followed on 2026-12-24. The push bench's runs at mid input and vin_hi run 24 ns, the mc bench's length, and its three runs at vin_lo keep 40 ns, because the slow-cold crossed corner needs them there: csring3 holds only 2 to 3 whole periods at vin_lo in 40 ns at slow-cold (and none in the run at 1.14 V less 60 mV, as before). The mc bench steps at 3 ps. Each was checked with `signoff sim` of copies of the decks on the extracted netlists. With every push run at 24 ns, ring3's pushing ratio moved by at most 0.007 % at tt, ss and ff against runs/signoff_ring3.csv. With the committed push deck, ring3's ratio moved by at most 0.007 % at tt, ss and ff and by at most 0.12 % at the six crossed corners (slow_cold_1v14, 0.06079 against 0.06086) against runs/crossings_ring3.csv, and csring3's by at most 0.002 % at tt, ss, ff and its six crossed corners against its records. The fewest whole periods in a 24 ns run over those runs and csring3's tt, ss and ff was 5 (csring3 at slow_cold_1v14, mid input, 60 mV under). At 3 ps, ring3's f0 spread moved from 0.0081230 to 0.0081168 of the mean (-0.08 %) and its least f0 by -0.03 %, for 21 % less core time, and csring3's f0 spread from 0.0449725 to 0.0449742. csring3's whole sign-off with both changes (`make rival-signoff` on cores 2 and 3 pinned with taskset, beside the CI run of commit e954a5c on cores 0 and 1 and `signoff sim` runs on the other cores) took 603 s, against 735 s for commit e954a5c in the same conditions right after it; the spec group took 534 s against 662 s. Every row figure of that run was within 1 % of runs/signoff_csring3.csv (make record-check-csring3), and in the same CI run at commit e954a5c csring3's sign-off took 717 s. So the sign-off fits the plan's 15 minutes on two pinned cores in these runs, with the same 40 mismatch samples, three corners and seven tuning points as before. The records were not made again, because no figure moved by more than 0.12 %. Run lengths counted in ring periods by the bench itself were not tried; the lengths are fixed for each input. ring3's and the VGA's sign-offs were timed only inside CI.

## Results

From the whole `make signoff` run of 2026-12-22 on the reference sizing, on the extracted ring (rc); the jitter is from `signoff sim signoff/ring3.toml jitter --corner tt` on the same day. The benches were written and checked at the reference sizing, so the figures and checks of this page are for it. The sized design's figures from the same benches are in doc/sizing.md.

| figure | tt | ss | ff |
|---|---|---|---|
| push.dfdvdd_mhz_per_v (mid input) | -242.2 | -196.0 | -317.0 |
| push.kvco_mhz_per_v | 1977.1 | 1571.7 | 2674.4 |
| push.ratio (pushing row, at most 0.8) | 0.1225 | 0.1247 | 0.1185 |
| push.ratio_lo | 0.0422 | 0.0444 | 0.0353 |
| push.ratio_hi | 0.1700 | 0.1730 | 0.1661 |
| aggressor.error_mv (aggressor row, at most 1.0 mV) | 0.422 (vin_hi) | 0.261 (vin_hi) | 0.331 (vin_hi) |
| aggressor error nearest fagg | 0.267 at 0.853 V (495.6 MHz) | 0.188 at 0.910 V (500.1 MHz) | 0.157 at 0.805 V (491.0 MHz) |
| aggressor error nearest 2 fagg | vin_hi (894 MHz at most) | vin_hi (725 MHz at most) | 0.304 at 0.992 V (1002.2 MHz) |
| aggressor.drop_mv | 2.563 | 1.489 | 2.071 |
| aggressor.ripple_mv | 3.884 | 3.155 | 2.948 |
| mc.f0_mhz over 40 samples | mean 590.17, sigma 9.05, sigma/mean 0.0153 (f0_sigma row, at most 0.05) | | |
| jitter.period_jitter_ps | 1.99 at 589.9 MHz (262 periods run, 200 used) | | |

The supply sensitivity is negative at every corner and grows towards vin_hi, where the ratio is about 0.17. Near fagg the toggling chain did not pull the ring into lock at any corner; the largest error is at vin_hi, where the supply sensitivity is largest.

## Checks at one point

| figure | check | result |
|---|---|---|
| push.ratio | `signoff sim signoff/ring3.toml tune --corner tt --at vdd=1.14,1.26`: f0 605.67 and 575.50 MHz, so -251.4 MHz/V over the 1.2 V KVCO of 1990.3 MHz/V | 0.126 against 0.1225; the tune runs move the flip-flop supply too |
| aggressor.error_mv | drop_mv x dfdvdd / local KVCO at mid input, tt: 2.563 mV x 242.2 / 2024.5 | 0.307 mV against 0.311 mV |
| mc.f0_mhz | the nominal sample (`signoff sim signoff/ring3.toml mc --corner tt --samples 0`) against tune's f0 | 589.78 MHz against 589.78 MHz |
| jitter.period_jitter_ps | hand estimate from the impulse sensitivity function of "Jitter and Phase Noise in Ring Oscillators" (Hajimiri, Limotyrakis and Lee): sigma_T^2 = N S Gamma_rms^2 T / (2 q_max^2 w0^2), with Gamma_rms^2 = 2 pi^2 / (3 eta^3 N^3) at eta = 0.75, N = 3, the bench's S = 9.15e-24 A2/Hz, T = 1.696 ns and q_max = C V_swing with C = 21.1 fF (the NMOS current of 42.8 uA at mid input over the falling slew of 2.03 V/ns in the bench's waveform) and V_swing = 1.07 V | 1.38 ps against 1.99 ps, 1.43 times apart |

The jitter check is not tight enough to separate a factor of 2, because eta and the node capacitance are estimates; it stays open as plan:check:jitter in signoff/pending. The trnoise conversion test and the synthetic period-jitter test (0.93 ps from alternating periods) cover the conversion and the measurement on their own.

## VGA benches

signoff/vga.toml runs six benches on the VGA, each in its own folder. VCM is ring3's mid input, taken from benches/ring3_span.inc, and the input common mode and control range come from benches/vga_bias.inc, which `make netlist DESIGN=designs/vga.toml` writes from designs/vga.toml. The post scripts (benches/vga_*.py) measure the files the decks write through sesringsizer.vga_measure.

| bench | deck | what it runs | figures |
|---|---|---|---|
| gain | benches/vga_gain.sp | operating point and AC at 1 MHz at five control currents, log-spaced over the design's range; AC of the output common mode against VCM at the greatest control; VDDA and ICTRL ramped from 0 in 100 ns with no .ic and run for 1.2 us at the least and greatest control; two unpowered extracted ring3 as the load | gain_max_db, gain_min_db, gain_step_db (least rise between neighbouring controls), cm_err_mv (greatest of the five operating points and of the 10 ns running mean of the output common mode over each ramp's last 100 ns), idd_ma at the greatest control, and printed: cm_pm_est_deg and cm_fu_est_mhz from T = h/(1 - h), an estimate kept apart from the cm_margin row's cm_pm_deg, which asks for a two-injection probe (or cm_loop_peak where the loop gain never reaches 1), the gain and common-mode error of each point, ramp_cm_mv_lo and ramp_cm_mv_hi |
| thd | benches/vga_thd.sp | at the least and greatest control, a 1 MHz sine from the AC gain, scaled four times by 500 mV over the swing reached; each run 4 us, the last 2 us written; unpowered rings as the load | thd_db (worse of the two), thd_db_lo, thd_db_hi over harmonics 2 to 6, interpolated to 500 mVpp, and printed swing_mv and amp_mv of each |
| band | benches/vga_band.sp | one 550 ns transient at the greatest control with tones of 4 mV at 2 MHz and 20 MHz, both rings running with their flip-flop loads and kicked; the last 500 ns written | droop_db, gain_2mhz_db, gain_20mhz_db |
| noise | benches/vga_noise.sp | .noise of v(outp, outn) referred to the INP source at the greatest control | vn_nv at 5 MHz, and printed vn_hand_nv, the thermal channel noise of the pair and loads from their gm at the operating point |
| system | benches/vga_system.sp | at the least and greatest control, the full-scale input found by two step responses with the rings unpowered, then seven input steps over it, each from the operating point at zero input, with both rings running and kicked, 40 ns each with the last 30 ns written | lin_err_pct (worse of the two) of f(ring P) - f(ring N) against the input, and printed swing_mv_lo and swing_mv_hi, the output swing covered |
| offset | benches/vga_offset.sp | the operating point at zero input and the greatest control, one mismatch sample a run (40 samples) | vos_out_mv |

The system bench steps its input from zero because the offset servo would cancel a DC input held through an operating point. Over 40 ns the servo moves the output by about 0.5 % of the step, the same fraction at every point, so it shows as a gain change and not as a deviation from the line.

