.. ==============================================================================
.. design_review.rst           Design review findings and their cover
.. ==============================================================================

Design review
=============

1. Findings on the plan
-----------------------

The plan was reviewed before any circuit existed, by working concrete cases
through it. The table below keeps each finding with its failing case, its
severity, the fix taken into the plan and the test or run that covers it. A
row whose test is not built yet names the pending entry that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Kv of 170 MHz/V with 3 uA a count and 22 pF gave 2.6 to 2.8 MHz of
       bandwidth, above the 2.5 MHz limit.
     - 2.4 uA unit, 30 pF across the filter, Kv window 85 to 170 MHz/V at
       lock.
     - model rows bandwidth_low, bandwidth_high, phase_margin
   * - R2
     - high
     - An undegenerated control pair steers fully at Vd = 0.35 V at ff and
       -40 C, so Kv collapses near the edge of the control range.
     - The control pair of the V-I converter is degenerated with
       res_high_po.
     - osc bench prints Kv at the lock points of N = 8 to 15
   * - R3
     - high
     - N = 8 lies below band 0 at Vd = 0, so a search that ends at its limit
       flagged every good part.
     - band_fail only after two failed ACQUIRE phases.
     - logic bench: lock from reset at N = 8 and 15, and a target outside
       every band
   * - R4
     - high
     - A stopped reference also stops the REF-clocked logic, so LOCK stays
       set while the loop drifts.
     - Watchdog on FB clears LOCK after 8 FB cycles without REF.
     - logic bench case with a stopped reference
   * - R5
     - high
     - A 5 us transistor loop with its fit took about 29 minutes a corner.
     - 3 us loop, fit of the band in use only, short mismatch runs.
     - loop bench CPU figures, recorded in the README (two-run form at every
       corner)
   * - R6
     - high
     - Lowering the ring current in low bands gave 16.3 ps of jitter at N = 8,
       ss, 125 C.
     - Bands switch capacitance, and the ring current stays the same in every
       band.
     - jitter bench at N = 8 and 15 (row jitter pending)
   * - R7
     - medium
     - At ss the pull-in drives the ring to 631 MHz; a divider that drops
       edges there latches the loop at the pump limit.
     - Divider bench with band 3 fully steered.
     - divider bench, row divider_at_ring_max
   * - R8
     - medium
     - Count windows on the rising REF edge sat within 100 ps of an FB edge
       in lock, so counts read 63 to 65.
     - Windows on the falling REF edge, and one count of tolerance.
     - logic bench case with FB dithered about the REF edges, and the
       planted fault logic_count_edge
   * - R9
     - medium
     - One count in 64 cycles is 9.4 MHz, so a wrong band pick left the lock
       point at Vd = 0.51 V.
     - The chosen band and its neighbour are counted over 128 cycles.
     - logic bench case with the target at a band midpoint; model lock_time
   * - R10
     - medium
     - A 6-bit DCC lacked range at ff and left a full step after the SAR.
     - 7-bit code, range and step set at every corner, and the detector
       swap. A gate-delay step spreads about 2x over the corners, more than
       the 1.59x that 7 bits allow for both range and step, so the driver
       locks its duty to an R-2R code ratio instead.
     - dcc bench rows duty_cycle and duty_cycle_corners (pending)
   * - R11
     - medium
     - The detection loop has a third gain stage in the short device, and
       follower compensation left 17 degrees at ff.
     - The regulation loop is compensated as a whole.
     - rdd bench, row rdd_loop_margin
   * - R12
     - low
     - A refused DIV write had no flag and restarted a locked loop.
     - STATUS bit 7, and a refused write changes nothing else.
     - logic bench case with a refused DIV write
   * - R13
     - low
     - Systematic static-phase terms add to 55 ps against a 40 ps target.
     - Target raised to 60 ps, limit of 100 ps unchanged.
     - pump bench rows static_phase and static_phase_corners
   * - R14
     - low
     - A floating MIM was said to take half the area of a grounded pair.
     - Corrected to a quarter.
     - none needed

2. Cases from a second reading of the plan
------------------------------------------

A second reading of the plan and the specification, without simulation, gave
five more cases. Each was checked with the shortest run that could show it,
and the table keeps the outcome.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - No.
     - Case
     - Outcome
     - Status
   * - S1
     - A loop locked at one temperature extreme loses its control range when
       the die moves to the other, because every row holds temperature
       constant.
     - The case holds, reduced. With the process at tt and 1.8 V, the
       oscillator bench, run outside signoff with only the temperature of
       the tt header changed, puts the band 3 centre at 553.6 MHz at -40 C,
       590.7 MHz at 27 C and 608.2 MHz at 125 C. The first ring moved from
       523.7 to 655.8 MHz. The ring's load replica now follows the detection
       term, which cut the drift to -6 and +3 %. About 55 MHz between the
       extremes is still 0.37 V of control at 150 MHz/V, which a lock point
       near the edge of its band can't absorb.
     - still open, listed as temperature_hold
   * - S2
     - PH0 to PH7 are bare ring nodes, so a user load on one phase skews the
       spacing and the frequency.
     - The case holds, smaller than estimated. 50 fF on PH0 alone, band 3 at
       Vd = 0, tt, moves the ring from 600.2 to 591.4 MHz and the worst
       spacing error from 0.01 to 1.48 degrees, most of the 2.5 degree limit.
     - built: phase pins from the four buffers, phases bench
   * - S3
     - With unequal band spans, the band nearest in count may need more than
       the pump's range, while its neighbour would lock.
     - Checked by a row of the project's own, band_midpoint_reach: either
       band of an adjacent pair must reach their midpoint frequency within
       0.5 V. The oscillator bench prints midpoint_vd_max. After the band
       capacitors were resized it is met at tt (0.431 V) and ss, and missed
       at ff (0.578 V, bands 2 and 3).
     - met at tt, ss and ff since the band-0 capacitor (0.36, 0.26 and
       0.45 V)
   * - S4
     - No bench starts bias, detection loop and ring from power-up, so a slow
       or stuck start passes every row.
     - Not built yet. The bias settles to 1 % in 0.2 to 0.37 us after EN in
       its development bench, and starts from a 1 us supply ramp by itself.
       The whole start-up chain has no bench.
     - built: startup bench and row startup_settle
   * - S5
     - DCC calibration relies on swapping the detector's inputs, but neither
       the detector nor the sequence had a swap.
     - sulmo_dcc_det now has a SWAP pin that selects the clock or its
       inverse ahead of the phase generator, so the sign of its output
       reverses exactly. The sequence is written in sulmo_dcc: 8 REF cycles
       a decision, CMP high with SWAP low moves the code down, one 7-bit
       search with SWAP low and one with SWAP high, and the mean of the two
       codes is loaded. The detector's own offset drops out of the mean. This
       takes the place of the single search and centring decision of the
       plan. No logic replays it yet.
     - built in sulmo_ctrl and replayed by the logic bench; the dcc bench
       is not built

3. Findings on the first closed loop
------------------------------------

The first closed loop of first-cut transistors was read as netlists,
waveforms and figures, and the oscillator bench was run again at the
crossings of the specification's ranges and with detection off. The table
keeps each finding with the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - At the four crossings band 0 missed 320 MHz or the range collapsed
       (ss, 125 C, res and cap low: band 0 from 404 MHz; ss, -40 C: 174 to
       259 MHz), because the ring followed its bias resistor, its MIM loads
       and temperature, and the detection read each as a process corner. The
       V-I tails lost headroom at ss, -40 C and 1.71 V.
     - Ring current that follows neither sheet resistance nor temperature,
       and a V-I converter with saturated tails at ss, -40 C.
     - configuration sulmo_crossings (osc range, overlap and hold rows at
       the four crossing corners); range rows at every corner
   * - F2
     - high
     - Band 3 moved from 554 to 607 MHz between -40 and 125 C at tt, and
       midpoint_vd_max reached 0.99 V at -40 C.
     - Band centres at 340, 420, 500 and 580 MHz and a temperature term in
       the ring's bias.
     - row temperature_hold (osc.hold_vd_max) at every corner and crossing
   * - F3
     - high
     - The DCC driver locks its duty to an R-2R ratio, not the binary
       edge-adjust drivers that the specification names.
     - Edge-adjust driver with a step of at most 0.6 % and a range of at
       least 14 %.
     - rows duty_cycle and duty_cycle_corners (pending, driver not rebuilt)
   * - F4
     - high
     - The transistor loop took 37.7 CPU minutes at ff.
     - At most 25 CPU minutes a corner, or the two-run form at that corner.
     - loop bench cpu figures; the README's measured CI time
   * - F5
     - high
     - The phase pins were bare ring nodes, and 50 fF on PH0 alone moved the
       spacing by 1.48 degrees.
     - Phase pins from the true and complement outputs of the four buffers.
     - phases bench, rows phase_spacing and phase_spacing_corners
   * - F6
     - medium
     - The spread with detection off was not reported.
     - The datasheet gives the spread with detection on and off.
     - osc bench with detection off (bench osc_off), datasheet table
   * - F7
     - medium
     - The shortest UP and DN pulses against the pump's turn-on at ss were
       never measured, so a dead zone would pass every row.
     - The pump bench prints dead_zone_ps.
     - own row dead_zone; rows static_phase and static_phase_corners
   * - F8
     - medium
     - PRE left 54 to 150 mV of Vd 1 us after a 0.5 V start.
     - BIAS holds PRE until Vd is within 10 mV, and SEARCH keeps it.
     - BIAS_CYCLES of sulmo_ctrl; startup bench; logic bench lock from reset
       and model lock_time
   * - F9
     - low
     - Benches were decks inside Python strings with a repeated block of
       wire loads, and two empty files stood at the root.
     - Block benches as plain decks under benches/ with post scripts.
     - duplicates report; startup bench settle_us

4. Findings on the revised plan
-------------------------------

The plan revised after the first loop was read again against the
specification and the first loop's figures. The table keeps each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R15
     - high
     - Both DCC searches end on the last code below 50 %, so at a 0.8 % step
       the loaded code leaves -0.76 % before any offset.
     - Step at most 0.6 %, and one whole step counted in the duty budget.
     - logic bench case with a 2 % detector offset; duty rows (pending)
   * - R16
     - high
     - A band kept at -40 C and steered at 125 C sees the whole drift, 0.54 V
       at N = 13 and tt with the first ring.
     - Drift at most 4 % over the whole swing, lock points about 0.15 V from
       their band's centre.
     - row temperature_hold at every corner and crossing
   * - R17
     - high
     - One loaded phase pin on a 3 um / 6 um output stage moves its edge by
       3.8 degrees.
     - 11 um / 22 um output stage and the same internal load on every output.
     - phases bench with all pins loaded and PH0 alone
   * - R18
     - medium
     - A constant ratio between band centres left N = 14 locking at +0.49 V
       at ff.
     - Band centres of 340, 420, 500 and 580 MHz within 3 % everywhere.
     - osc band centres, row band_midpoint_reach
   * - R19
     - medium
     - A drawn ring at 0.8 of the schematic would top out at 527 to 557 MHz.
     - The range is judged on the extracted ring core, and the fixed MIM on
       each ring node is the trim for layout capacitance.
     - row core_fmax of the drawn core (configuration not yet built)

5. Findings on the oscillator rework
------------------------------------

The reworked oscillator (the eight-unit detection core, the
swing-referenced ring current and the phase buffers) was read as netlists,
plots and bench logs, and the jitter bench was run once more at tt to read its
breakdown by device. The table keeps each finding with the test or run that
covers it. Where the fix comes with a later part, the cover names the pending
entry that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - high
     - Jitter of 335 ps at N = 8 and 209 ps at N = 15 at tt, 99 % of it from
       the ring's bias lines, which move all four stages together at 30 to
       55 times Kv and come from small unfiltered diodes.
     - A filtered static path and a wideband control path into the ring,
       each held to a budget of frequency noise at the ring.
     - row jitter (pending); own rows on the static and control noise come
       with the two paths
   * - G2
     - high
     - The ring alone gives -86.1 dBc/Hz at 1 MHz and 600 MHz, 24.8 ps at
       N = 15, 90 % of it tail flicker.
     - Tails at twice the minimum length or more with the area that flicker
       needs, and the ring current planned from its white floor.
     - row jitter (pending); own rows on the ring's L(1 MHz) come with the
       resized ring
   * - G3
     - high
     - Phase spacing under mismatch of 16.8 degrees at 3 sigma, nearly the
       same in band 0 as in band 3, set by the buffers' single-ended input
       inverters and cross-coupled pair.
     - A differential input stage in sulmo_d2s and ring stage devices sized
       for 0.8 % delay sigma.
     - rows phase_spacing (pending, three attempts in the failure log) and
       phase_spacing_corners
   * - G4
     - medium
     - The edge model undershoots -90 ps where the transistors reach
       -230 ps, since it takes the pump's DC current and the detector's gain
       near lock is 1.27 times Icp.
     - The model takes the pump bench's charge against offset.
     - row model_agreement, now judged against the settling run of the
       two-run form at every corner, whose detector and pump are transistors;
       the whole 3 us transistor run that showed the gap is no longer in CI;
       bandwidth and phase-margin rows
   * - G5
     - medium
     - The clean-clone CI run took 57 minutes against its 30-minute aim. The
       start-up bench alone took about 25 CPU minutes at ff.
     - The start-up bench stops once the ring has settled, the phases and
       divider benches once their edges are in, the oscillator bench runs
       each temperature once, and faults sit on short benches. The loop bench
       uses the two-run form at every corner with one run-in, and the jitter,
       model, phases, pump and divider benches take about half or less of
       their former CPU time. The start-up bench runs on trap with a 25 ps
       step after EN, the oscillator bench reads short windows over all four
       phases, and both configurations run side by side.
     - the README's measured CI time: 29 minutes and 148 CPU minutes in the
       clean-clone CI run of a66d9aa (dfd1cb1 31 and 167, d709c35 26 and
       137), against 30 and 150
   * - G6
     - medium
     - temperature_hold is 4.6 V at ss and 0.59 V at ff, and three of the
       four crossings miss their range, each after three recorded attempts.
     - None yet. The rows stay pending with their best figures, and the
       noise work must not widen the drift.
     - row temperature_hold and the crossing configuration (pending)
   * - G7
     - high
     - Three quarters of the ring's reference follow the replica pfet's
       source-gate voltage, so a die whose pfets are skewed against its nfets
       moves the ring with no correction.
     - A static reference that follows neither the pfet threshold nor the
       sheet resistance, and the osc bench at sf and fs outside CI.
     - osc bench at sf and fs with the crossings (not yet run)
   * - G8
     - medium
     - At a skewed process the curves of bands 1 to 3 fold at high Vd, and a
       loop that reaches the far side of a fold runs away.
     - The fast share's limit holds at every process, and the osc bench
       fails a curve that folds.
     - osc bench at every corner and crossing (the failing check comes with
       the static path)
   * - G9
     - high
     - In ten seeded samples at tt band 3 at Vd = 0 spans 426 to 752 MHz,
       about 14 % one sigma, so most parts miss 320 to 600 MHz while every
       range row is met.
     - The static path's generators get the area that their offset needs,
       and the range is held at 3 sigma of ten samples.
     - own rows on fmin and fmax at 3 sigma (come with the static path)

6. Findings on the noise plan
-----------------------------

The noise plan (static and control paths, FAST, the differential buffer
input) was reviewed by reading and hand calculation against the netlists and
the jitter bench's breakdown. The table keeps each finding with its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R20
     - high
     - The control sinks take their gates from NREF past any filter, so the
       reference's noise enters both control branches, about 97 Hz/rtHz at
       1 MHz.
     - The control sinks and every fixed current on a control branch take a
       filtered copy of the reference.
     - control-path noise row and jitter (come with the control path)
   * - R21
     - high
     - Linearity over +/-0.5 V ties the control sinks to 92 kOhm of
       degeneration, 140 nV/rtHz a sink at Vd, 10 to 25 ps.
     - A few kOhm of degeneration at 0.2 to 0.3 mA a side, checked for
       headroom at ss, -40 C and 1.71 V.
     - control-path noise row; power
   * - R22
     - high
     - The ring's white floor alone takes 10 to 13 ps, and area does not
       move it.
     - Ring current from its measured white floor and one band-3 node
       budget, loop bandwidth of 1.3 to 2.3 MHz.
     - ring L(1 MHz) rows; jitter; power
   * - R23
     - medium
     - A filter alone on VBF would need a 2.6 ms time constant, and
       bypassing only its resistor leaves 7 to 12 us of settling.
     - FAST precharges each static line from a low-impedance copy, and the
       static settling enters the start-up bench.
     - startup settle_us; lock_time
   * - R24
     - high
     - Without buffer mismatch the ring alone leaves 2.7 to 3.4 degrees of
       spacing at 3 sigma, and a d2s pair of 1.7 mV offset sigma loads each
       ring node by 0.1 to 0.3 pF.
     - One band-3 node budget on the extracted core, the spacing split taken
       again from the measured shares.
     - phase_spacing and phase_spacing_corners; core_fmax

7. Findings on the control logic
--------------------------------

sulmo_ctrl was read in full with its testbench and traced cycle by cycle. The
table keeps each finding with its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - medium
     - Clearing dcc_auto during CAL does not end CAL, and the averaged code
       later overwrites a DCC register write.
     - CAL ends at once when its enable falls, and the DCC returns to its
       register code.
     - logic bench case that clears dcc_auto in CAL (comes with FAST)
   * - L2
     - low
     - A host BAND write on the edge of the search's last count loses to the
       search result.
     - The host write wins in the same cycle.
     - logic bench case with that write (comes with FAST)
   * - L3
     - low
     - The ACQUIRE timeout is about 14.4 us, not the 12.8 us of the plan text.
     - Plan text corrected, logic unchanged.
     - logic bench case of a target outside every band

8. Findings on power-down and start-up
--------------------------------------

The bench rework and the power-down plan were reviewed by reading the
netlists, the start-up bench and the failure log, with short operating-point
and transient runs. The table keeps each finding with its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G10
     - high
     - With EN low the bias, detection bias and ring drew 2.1 mA at tt and
       the phase buffers about 1.3 mA, and the detection bias's reference
       loop has a second stable state at high current.
     - EN lifts IRDD to VDD and clamps the static path's storage nodes, a
       clamp holds GN low until NREF conducts, the amplifier on GN has a
       low-threshold pfet pair beside an nfet pair (the pfet pair alone
       left ngspice without an operating point at ss), start-up feeds are
       off at the operating point, and each phase buffer has rail switches
       on its input stage.
     - standby_current; start_frequency and restart_frequency at every
       corner; the fast supply ramp (make startup-ramp, in the datasheet)
   * - G13
     - high
     - The start-up bench ended at 256.9 MHz at ss, -40 C and 1.71 V with res
       and cap high, where band 3 at Vd = 0 runs near 478 MHz.
     - As G10, and the start is judged by its absolute final frequency at
       the crossings too.
     - crossing_start_frequency in the crossing configuration
   * - P1
     - high
     - In IDLE the DCC's detector bias and its driver, which oscillated at
       mid rail, drew 119 to 244 uA, which a bench without the DCC would not
       see.
     - The detector and the driver gain EN, and the standby bench holds the
       whole analog top at its IDLE controls with REF running.
     - standby_current at tt, ss and ff
   * - P2
     - high
     - A loop that starts into its high-current state passes a settle time
       and a re-enable error judged only against its own final frequency.
     - final_mhz, the lower final frequency of the two starts, is held at
       500 MHz at every corner and in the model's settle run, and a copy
       without one start-up device was run once.
     - start_frequency; the model's settle check; failure log
   * - P3
     - medium
     - Two pll_en writes in consecutive REF cycles gave EN low for 25 ns and a
       reset pulse of one REF cycle for 88 ns, where the detection bias needs
       200 ns to clear, and a failed acquisition retried with EN high, so a
       static path that started into a wrong state was never cleared by the
       IP.
     - IDLE holds EN low for 16 REF cycles (400 ns) from its entry and from
       reset, and the first failed acquisition returns through IDLE. busy is
       high through the off time.
     - logic bench cases pll_en_one_cycle_low, reset_pulse_one_cycle and
       failed_acquisition_retries_through_power_down, each checking EN's
       off time and busy at every falling REF edge inside it; lock_time
   * - P4
     - medium
     - A power-down of 2 us at the 25 ps step with a second settle roughly
       tripled the start-up bench.
     - EN falls once the first start is steady, stays low for the minimum
       off time with the step limit lifted, and standby current has its own
       short bench.
     - the README's CI time
   * - P5
     - medium
     - One footer under both input inverters left the buffer's cross-coupled
       pair resolving mid-way, 91 to 233 uA a buffer.
     - Switches at both rails of each input inverter and of the pair, and
       clamps on the inverter inputs, none on the ring nodes; the phases and
       osc benches run again on the changed buffer.
     - phases and osc benches at every corner and the ten samples

9. Findings on set-up and the loop record
-----------------------------------------

The set-up was tried as a new user would, and the loop bench's two-run form
was read against the whole transistor deck. The table keeps each finding with
its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G11
     - medium
     - `make setup` installed requirements.txt with pip into the python3
       first on PATH; with an empty HOME and the distribution's python3
       first, which is externally managed, `make test` stopped at once.
     - `make setup` makes a virtual environment in build/venv and installs
       requirements.txt into it, and every target runs with it first on
       PATH, the benches under signoff included; .ci/run installs
       python3-venv where it is missing.
     - .ci/run builds the environment on every clean clone; `make loop` and
       `make test` ran in a fresh clone of f4941ad with an empty HOME and
       only the system directories on PATH (README, section 3)
   * - G12
     - medium
     - Since the two-run form the model agreement is judged against a
       settling run with a behavioural oscillator and divider, and no
       target ran the whole transistor loop.
     - `make loop-whole` runs the whole transistor loop at tt from the loop
       bench's start for 3 us, with the edge model from the same start, and
       fails where a simulation fails.
     - the run of d5e1f2e in the datasheet and README: lock_cycles 95,
       phase_error_ps 30.76, step_error_pct 4.13, 18.0 CPU minutes; rerun
       with the drawn core

10. Findings on the whole transistor loop and the ring's reach
--------------------------------------------------------------

The landing that put the whole transistor loop on record at tt was read
against the specification's rule for the two-run form, the whole loop's
offset from the settling run was traced with probes in the same deck, and the
start-up and osc benches were run at the kit's skewed processes. The table
keeps each finding with its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G14
     - high
     - The lock rows came from the two-run form, which the specification
       allows only where the whole transistor loop takes over 30 minutes a
       corner; the whole deck took 16.1 CPU minutes at tt, 18.4 at ss and
       28.6 at ff, so the closed loop of transistors was signed off at no
       corner.
     - The loop bench runs the whole transistor deck at tt, ss and ff, and
       lock_cycles, phase_error_ps, step_error_pct and power_mw come from
       that run. It ends once its record shows 45 cycles within 90 ps and
       a step settled to 2 % (the last two 20-cycle means within 20 ps), at
       most 3 us after the step. The two-run form, the loop_whole bench and
       `make loop-whole` are gone.
     - lock_typical, lock_corners, lock_phase_error, model_agreement and
       power in the CI run named in doc/results.rst
   * - G15
     - medium
     - The whole deck settled 30 ps late between the pins REF and FB, where
       the settling run settled at 7 ps and the pump bench at 0.94 ps, and
       the error crept from about 20 to 40 ps between 1.5 and 3 us.
     - Probes in the same deck at tt (3 and 6 us): REF reaches its input
       buffer with 401 ps edges and FB with 134 ps edges, so RCK follows
       REF by 124 ps and FCK follows FB by 90 ps, and the loop aligns the
       gates at 2.7 ps. The pump's UP and DN charge differ by 0.012 fC a
       cycle, and the filter, common mode, detection bias and free-running
       frequency do not move. The creep is the loop's own settling tail
       (0.48 us), which the edge model shows too. The bench judges the
       phase error at the detector's gates and prints the pins' figure and
       the skew beside it; the datasheet gives both.
     - loop bench's phase_error_ps, pin_phase_error_ps and input_skew_ps at
       every corner; the failure log's entries
   * - G16
     - high
     - At fs, 27 C and 1.8 V the ring ran at 1.06 to 1.37 GHz in band 3
       while PH0 toggled at a third of it, which the benches read as the
       ring's frequency.
     - The osc and start-up benches read a ring node and PH0 in the same
       run and fail where they differ by more than 1 %. The phase buffer
       loses its cross-coupled pair, which lifts its reach from 704 to
       2772 MHz at fs against a ring top of 1271 MHz (910 to 2505 MHz at
       ss), and the ring's MIMs are trimmed for the lighter input. fs and
       sf at 27 C and 1.8 V are corners of `make crossings` for the osc and
       reach benches.
     - osc and startup at every corner and crossing; the reach bench at
       tt, ss, ff, fs and sf (failure log); the pending entry
       skewed_processes for what fails at fs and sf

11. Findings on the crossings of the ranges
-------------------------------------------

The datasheet and the loop's gain were read again against the crossings of
the specification's supply and temperature ranges. The table keeps each
finding with its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G17
     - low
     - The datasheet claimed the range over every supply and temperature,
       left the bandwidth undefined and omitted when writes are first taken
       after reset.
     - Sections 1, 3 and 5 state each.
     - datasheet
   * - G18
     - high
     - At ss, -40 C and 1.71 V the odd ratios locked where Kv fell to 59 to
       66 MHz/V, so the bandwidth was 0.61 MHz.
     - n+ diffusion degeneration raises the control gain cold.
     - crossing_bandwidth_low, crossing_phase_margin
