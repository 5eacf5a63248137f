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
     - model rows bandwidth_low, bandwidth_high, phase_margin (pending:
       the model is not built)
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
     - logic bench (pending)
   * - R4
     - high
     - A stopped reference also stops the REF-clocked logic, so LOCK stays
       set while the loop drifts.
     - Watchdog on FB clears LOCK after 8 FB cycles without REF.
     - logic bench case (pending)
   * - R5
     - high
     - A 5 us transistor loop with its fit took about 29 minutes a corner.
     - 3 us loop, fit of the band in use only, short mismatch runs.
     - loop bench CPU time, recorded in the README: 16.6 minutes at tt and
       13.3 at ss, but 37.7 at ff, over the budget
   * - R6
     - high
     - Lowering the ring current in low bands gave 16.3 ps of jitter at N = 8,
       ss, 125 C.
     - Bands switch capacitance, and the ring current stays the same in every
       band.
     - jitter bench at N = 8 and 15 (pending)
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
     - logic bench case (pending)
   * - R9
     - medium
     - One count in 64 cycles is 9.4 MHz, so a wrong band pick left the lock
       point at Vd = 0.51 V.
     - The chosen band and its neighbour are counted over 128 cycles.
     - logic bench and model lock_time (pending)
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
     - rdd bench, row rdd_loop_margin (pending)
   * - R12
     - low
     - A refused DIV write had no flag and restarted a locked loop.
     - STATUS bit 7, and a refused write changes nothing else.
     - logic bench register case (pending)
   * - R13
     - low
     - Systematic static-phase terms add to 55 ps against a 40 ps target.
     - Target raised to 60 ps, limit of 100 ps unchanged.
     - pump bench rows static_phase and static_phase_corners (pending)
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
     - still open, listed as phase_buffers
   * - S3
     - With unequal band spans, the band nearest in count may need more than
       the pump's range, while its neighbour would lock.
     - Checked by a row of the project's own, band_midpoint_reach: either
       band of an adjacent pair must reach their midpoint frequency within
       0.5 V. The oscillator bench prints midpoint_vd_max. After the band
       capacitors were resized it is met at tt (0.431 V) and ss, and missed
       at ff (0.578 V, bands 2 and 3).
     - still open, listed under its row
   * - S4
     - No bench starts bias, detection loop and ring from power-up, so a slow
       or stuck start passes every row.
     - Not built yet. The bias settles to 1 % in 0.2 to 0.37 us after EN in
       its development bench, and starts from a 1 us supply ramp by itself.
       The whole start-up chain has no bench.
     - not built yet, listed as startup_bench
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
     - not built yet, listed as dcc_calibration_sequence
