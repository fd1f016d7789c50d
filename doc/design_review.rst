Design review
=============

A design review of the ring3 plan found the faults below before the first block was built, a second review of the plan added three cases for the later blocks and benches, and a third review of the sized ring3 drew single changes of the code that no test caught. A fourth mutation draw did the same with a new seed. Each finding is kept here with its fix and with the test or sign-off run that covers it. Where the covering part is not built yet, the finding names that part, and signoff/pending holds a row for it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - The start-up equations (2) to (4) of the reduced-overhead paper describe a latch of two cells, not the start of a three-stage ring. At tt and the reference sizing the printed (4) gives a ratio of 1.80 and the consistent band of (2) and (3) is 2.00 to 2.36, while ngspice puts the self-start boundary near 2.87.
     - The boundary is found in ngspice by bisection from the rest point with a 1 uA, 20 ps perturbation and confirmed by a supply ramp. The tool's closed form is the top edge of the band, the printed (4) is held between 0.3 and 1.0 times the boundary, and the single-pole gain estimate is printed beside them.
     - tests/test_boundary.py at tt, ss and ff against tests/cases/startup_boundary.csv, written by the start-up study, and the faults kn_kp_swapped and kn_kp_swapped_paper in signoff's faults check (Start-up).
   * - R2
     - high
     - A sizing floor of 1.3 times the printed (4) is a ratio of 2.34, where a ring stays still even when kicked. A ring between the kicked and the self-start boundary passes the kicked tune bench and fails only the unkicked start-up row. A supply of 1.14 V raises the boundary by about 17 %.
     - The floor is 1.3 times the self-start boundary at the worst corner and at 1.14 V.
     - The sizing step holds the ratio to 1.3 times the greatest boundary of its own start-up study at tt, ss and ff and at 1.2 V and 1.14 V (Sizing; runs/sizing.csv). tests/test_sizing.py holds the floor margin either side of its limit and the worst pick in both orders. The startup row at tt, ss and ff in the whole signoff run, and the crossing run (`make crossings`; Crossed corners) at 1.14 V and 1.26 V.
   * - R3
     - high
     - Faults that stop or slow the ring void the bench runs, because a frequency measure that finds no crossing voids the run and a voided run is no catch.
     - The decks only write waveforms and the post scripts measure. Frequency needs at least 2 whole periods and is 0 below that, the swing is printed for every point, KVCO and deviation are left out when a point is 0, and a script fails only on a missing or unreadable waveform.
     - tests/test_measure.py and tests/test_benches.py (flat, single-period, stopped-point, missing, garbled and empty cases) and the fault gm_width_third, caught by spec:f0. The faults pmos_below_startup_swing and pmos_below_startup_start are not planted yet (rows in signoff/pending).
   * - R4
     - medium
     - A port probed as v(xdut.ph0) does not exist in ngspice, which names a port after the outer net, so every run is voided.
     - The benches probe the outer nets (v(ph0)).
     - Every deck under benches/, run on the extracted netlist by signoff.
   * - R5
     - medium
     - The steps read each other in a circle, since the fits depend on the lengths and bias of the sizing, and nothing reran the study after a change of the span.
     - The order is size, characterise, predict, study, test, and `make test` reruns the study and compares it with the committed boundary file within 2 %.
     - The sizing step reruns the characterisation, the start-up prediction and the study at every candidate's lengths and span, and stops when a round ends on the sizing it characterised (Sizing). The test that holds runs/devices.csv to a fresh run, and `make study-check`, which `make test` runs before the tests.
   * - R6
     - medium
     - The f0 margin set on the schematic, with no drain areas and no wiring, loses about a quarter after extraction and can fall under the 500 MHz row.
     - The template writes ad, as, pd and ps from the layout rules, the delay model adds the wiring capacitance, f0 and swing are checked on the extracted netlist before a sizing is frozen, and the PMOS stays at least 2 um wide.
     - tests/test_netlist.py (drain areas from the layout rules), tests/test_sizing.py (the node capacitance holds the wiring, the PMOS bound), the extracted check of every sizing round (Sizing) and the f0 row on the extracted netlist in the whole signoff run.
   * - R7
     - medium
     - The smallest ratio with no consistent latch solution is ill-defined, because the consistent band is narrow and a scan or a bisection misses it.
     - The band edges are computed in closed form and reported, and the step fails when the band is empty.
     - tests/test_startup.py (band edges against a scan of the equations at tt, ss and ff, empty bands). The top edge is in closed form; the low edge is the least ratio along the closed-form solution curve, because it is a fold at tt and ff (Start-up).
   * - R8
     - medium
     - Halving a small WP for the start-up fault can go below 0.42 um, where the kit has no model and ngspice stops.
     - Where half of WP is under 0.42 um, the fault doubles LP instead.
     - The faults pmos_below_startup_swing and pmos_below_startup_start in signoff's faults check, and tests/test_sizing.py, which holds both patches to the rule against the committed design and boundary file. The design loader refuses a device under 0.42 um by 0.15 um (tests/test_netlist.py).
   * - R9
     - low
     - The plan put the swing under 0.6 VDD below about 0.72 V of input, which holds at LN = 0.15 um but not at the reference sizing.
     - The text is corrected, and the low end of the span is found for each sizing.
     - The swing row at tt, ss and ff in the whole signoff run. The span search waits for the sizing step.

Second review
-------------

The second review read the plan and the specification and simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - case
     - failing case
     - rule
     - covered by
   * - 1
     - A whole-period count plus the XOR fraction of the sampled phases does not give the phase advance. An XOR sets one bit for an advance of one state and of five, and the edge count already holds part of the fraction.
     - The sampled phases are decoded into a state from 0 to 5, the word 6 x count + state is formed at each sample, and the output is the modulo difference of successive words.
     - The document Quantizer (not built yet). Waits for the quantizer (plan:block:quantizer).
   * - 2
     - A ripple counter sampled by an asynchronous clock can be read while its carry ripples, an error of up to 16 periods, and a settled counter can still disagree with the PH0 sampler by one period.
     - A synchronous counter is captured at two instants half a PH0 period apart, and the sampled state selects the settled copy and its count.
     - The document Quantizer (not built yet). Waits for the quantizer (plan:block:quantizer).
   * - 3
     - The aggressor error measured only at mid input can pass while the span fails, since supply sensitivity grows near vin_hi and the ring crosses 500 MHz and 1 GHz within the span, where the aggressor can pull it.
     - The aggressor bench runs at both span ends, mid input and inputs just beside ring frequencies of 500 MHz and 1 GHz, divides each error by the local KVCO and reports the greatest.
     - benches/aggressor.sp and its post script at tt, ss and ff in the whole signoff run (aggressor row), with tests/test_benches.py for the greatest-error pick in both orders (Benches).

Third review
------------

The third review ran CI on a clean clone of the sized ring3 and a random mutation draw (seed 1222) of 24 single changes of an operator or a constant in sesringsizer, layout/check.py and the bench scripts, with pytest run on a copy for each. It killed 13 of 23 changes that altered a file. The rows below are the survivors, each with the test that now fails on it. Each test was run on a copy of the tree with that change applied and failed there.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - case
     - surviving change
     - killed by
   * - a
     - sizing.figures, the pushing ratio's frequency difference between the two supply steps made a sum
     - tests/test_sizing_search.py, test_pushing_from_the_model_at_either_supply_step (a process whose frequency falls with supply, against the model at both steps)
   * - b
     - sizing.read_targets, the greater of the swing and startup rows made the lesser
     - tests/test_sizing_search.py, test_swing_target_is_the_greater_of_the_swing_and_startup_rows (unequal rows in both orders)
   * - c
     - sizing.size, the round limit made two rounds shorter
     - tests/test_sizing.py, test_size_stops_at_the_round_limit, test_size_settles_in_its_last_round and test_size_at_the_round_limit_writes_nothing (the round limit reached fails and writes no design file)
   * - d
     - sizing.error_pct, the percentage divided by 100 instead of multiplied
     - tests/test_sizing_search.py, test_error_in_percent_of_ngspice
   * - e
     - measure.last_half, the window started at a quarter of the run
     - tests/test_measure.py, test_swing_is_that_of_the_last_half and test_last_half_starts_at_the_middle_sample (a waveform whose first half swings differently from its last)
   * - f
     - layout/check.py, the guard ring's hole made the union of the hull and the ring
     - tests/test_layout_check.py, test_diffusion_just_inside_the_hole_passes and test_diffusion_on_the_guard_ring_fails
   * - g
     - sizing.BOUNDS, the upper centre bound 0.90 V made 1.8 V, and LEAST_OVERDRIVE_V 0.15 V made 0.3 V
     - tests/test_sizing_search.py, test_size_bounds_of_the_search, test_centre_bound_of_low_thresholds_is_its_own_least, test_centre_starts_above_the_highest_threshold and test_threshold_just_past_the_centre_bound_fails (a case just past each bound)
   * - h
     - startup.band, the refined low edge made the greater of the grid's and the refined value
     - tests/test_startup.py, test_band_low_edge_lies_between_the_grid_points. The change moves the low edge by less than 1e-7, under the four decimals that any output prints, so the test compares with a finer scan at 1e-10.
   * - i
     - devices.fit_transfer, the start of the square-law fit doubled
     - No test. Both starts reach the same least-squares fit on the committed device sweeps and on a fresh characterisation (K' within 8e-8 relative, Vth within 3e-8 V, the rows of runs/devices.csv identical), so the change alters only the number of function calls.

Fourth mutation draw
--------------------

A mutation draw with a new seed (24 single changes over sesringsizer/, layout/check.py and benches/\*.py) left the changes below undetected by pytest. Each row gives the test that now fails on the change, or the reason that no test was written. Each test was run on a copy of the tree with its change applied and failed there, and passed on a copy without the change.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - case
     - surviving change
     - killed by
   * - a
     - search.Correction.frequency_at, the factor 1.0 of a corner without a correction made 2.0
     - The default is removed. A corner without frequency factors or swing offsets fails, and the uncorrected model is Correction(uncorrected=True), whose factor is 1 and offset 0 at every corner. tests/test_sizing_search.py, test_correction_without_a_corner_fails_there, test_uncorrected_model_at_every_corner and test_figures_without_a_correction_at_ss_fail. The uncorrected factor made 2.0 fails the second, and the drawn change on the former Correction fails the first, because no error is raised.
   * - b
     - startup.consistent, Vph,0 at least the drive less the slack made strictly greater
     - tests/test_startup.py, test_cell_0_saturated_from_its_edge (Vph,0 exactly at the edge, with and without the slack, and the next float below it)
   * - c
     - starved.BOUNDS, the upper bound of LNS 2 um made 4 um
     - tests/test_sizing_search.py, test_rival_bounds_of_the_search (every bound that search.bounds_of gives csring3, against the sizes of the bounds table of Sizing, csring3, typed out and a centre from 0.55 V, or from 0.10 V above the highest Vth,N plus half the span, to 0.90 V, with the thresholds in both orders) and test_rival_start_just_past_the_length_bound_is_clipped (a start at LNS 2.01 um is clipped inside 2 um by search.vector_of, and its trust region ends at 2 um)
   * - d
     - search.correction_from, the current factor taken at vin_hi instead of mid input
     - tests/test_sizing_search.py, test_current_correction_is_taken_at_mid_input (a model whose current at vin_hi is about twice that at mid input)
   * - e
     - veriloga.segments, the line below the span started from the last tuning point instead of the first
     - tests/test_veriloga.py, test_frequency_outside_the_span_continues_from_the_nearest_end (the rendered tt pieces evaluated in Python at 0.6 V and 0.95 V, outside the span of 0.7 V to 0.9 V)
   * - f
     - measure.whole_periods, the test that the last crossing lies after the first made strict
     - tests/test_measure.py, test_crossings_at_one_repeated_instant_are_no_whole_period. Where time strictly rises the crossings strictly rise and the change alters nothing, but measure.read admits a repeated time stamp. Three crossings at one instant then gave an infinite frequency and a supply current that is not a number.
   * - g
     - layout/check.py, a word of the argparse description
     - No test. The description is printed only by --help, and no check or result depends on it.

Review of the VGA plan
----------------------

The findings of the review of the VGA plan, and what covers each in the VGA as built (VGA). The rows are held on the VGA's schematic, with ring3's extracted netlist as the load, until the VGA has a layout.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - id
     - finding
     - covered by
   * - V1
     - A pair whose gain is set by its tail current spans too little gain at -30 dB of distortion.
     - The gain is set by the fraction of a fixed tail current that ICTRL steers to the outputs, so the pair's bias does not move with the control (VGA, Gain control). The gain rows gain_max, gain_min and gain_step and the thd row at tt, ss and ff in signoff/vga.toml; the hand sizing in VGA, Hand sizing.
   * - V2
     - An input amplitude set from the small-signal gain misses full scale where the pair compresses.
     - benches/vga_thd.sp scales its input four times by the swing reached, and benches/vga_system.sp twice by the output step, within their own runs. tests/test_vga_measure.py, test_full_scale_of_a_compressing_amplifier (and the cases around it); swing_mv_lo and swing_mv_hi printed by both benches.
   * - V3
     - Running rings would take the CI budget.
     - The thd, gain, noise and offset benches load the outputs with two unpowered extracted ring3, the band bench runs its two tones in one 550 ns run with a 10 ps print step and measures its last 500 ns, and the system bench runs seven points of 40 ns at each control. The CI time on two pinned cores is in each closing note.
   * - V4
     - No row could fail on an unstable or stuck common-mode loop.
     - benches/vga_gain.sp ramps VDDA and the control current from 0 with no .ic at the least and greatest control, and cm_err_mv includes the greatest deviation of the 10 ns running mean of the output common mode over the last 100 ns (tests/test_vga_measure.py, test_running_mean_shows_a_slow_common_mode_oscillation and test_cm_err_is_the_greatest_of_points_and_ramps). Faults vga_cmfb_open and vga_compensation_removed in signoff/vga.toml.
   * - V5
     - An uncorrected input offset drives a full-scale ring out of its span.
     - An offset servo integrates the differential output and steers a current into the outputs (VGA, Offset). The offset row over 40 mismatch samples at tt, and the fault vga_servo_open.

Findings after sign-off
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - id
     - finding
     - covered by
   * - A1
     - ring3's PH2 swung 0.590 VDD at fast_hot_1v26 and vin_lo, unseen while the benches read PH0 alone.
     - The tune and startup benches and the sizing step hold the least phase (tests/test_measure.py, the crossing run).
   * - A2
     - The documents did not say that PH0 to PH2 stop short of the rails, and read csring3's deviation over seven inputs as meeting its row.
     - The datasheet, README and comparison say both; make sweep runs 31 inputs.
