.. ==============================================================================
.. datasheet.rst               Sulmo-Clock datasheet
.. ==============================================================================

Sulmo-Clock datasheet
=====================

1. Description
--------------

Sulmo-Clock is an integer-N charge-pump PLL for SKY130 at 1.8 V +/- 5 %, -40 to
125 C. It multiplies a 40 MHz reference by N = 8 to 15 and gives 320 to 600 MHz
as eight ring phases and one single-ended clock, CLKOUT, corrected towards 50 %
duty cycle. The loop is type II, third order, with a fully differential pump
and filter. The oscillator is a four-stage differential ring whose fast and
slow paths are interpolated. Four bands of switched ring capacitance cover the
range without lowering the ring current.

Regulated drain detection (Suh and Cho, "Regulated Drain Detection and Its
Differential PLL Application to Compensate Processes", sections II.2.1 and
II.2.2) measures the process corner. A long-channel and a minimum-length
nfet_01v8 of equal W/L carry equal currents, and a two-stage Miller opamp holds
their drains equal. Their gate-voltage difference drives the detection pair of
a differential V-I converter, in parallel with the control pair, so the
interpolation currents are offset by the corner.

All figures below are from the schematic with estimated wire loads. None comes
from an extracted layout, since no block is drawn yet.

2. Pins
-------

The analog top, sulmo_pll, has the following pins. Control inputs are static
levels of 0 or VDD until the control logic exists.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.8 V supply and ground
   * - REF
     - in
     - 40 MHz reference, buffered inside the detector
   * - CLKOUT
     - out
     - duty-corrected clock, rated for a clkbuf_16 input and 50 fF
   * - PH0 to PH7
     - out
     - ring phases 45 degrees apart, unbuffered ring nodes
   * - EN
     - in
     - bias, detector and pump enable
   * - RDDEN
     - in
     - regulated drain detection on (low shorts the detection pair)
   * - B1, B0
     - in
     - band, 0 lowest to 3 highest
   * - P4 to P0
     - in
     - pump code, Icp = code x 2.4 uA
   * - PRE
     - in
     - shorts VCTP to VCTN at the common mode
   * - N2 to N0
     - in
     - divide ratio N = 8 + 4 N2 + 2 N1 + N0
   * - D6 to D0
     - in
     - DCC code, 64 at mid scale, a higher code gives a higher duty
   * - DRST, DSWAP, STROBE
     - in
     - duty detector reset and input swap, comparator strobe
   * - FB, UP, DN, CMP
     - out
     - divided clock, detector outputs and the duty comparator's decision

3. Characteristics
------------------

The following figures come from one run of .ci/run on a clean clone of
commit ca5755c (2026-12-21), whose signoff run ended in SIGNOFF OPEN. All are
from the schematic with estimated wire loads. The tt corner is 1.8 V and 27 C, ss 1.71 V and 125 C with
resistors and capacitors high, ff 1.89 V and -40 C with both low. The loop
rows come from the whole transistor deck at N = 15 after a 1 ns phase step.
The tuning curves and the lock transient of this run are in doc/plots.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Lowest frequency, band 0 at Vd = -0.5 V (MHz)
     - 289.4
     - 294.5
     - 302.6
     - at most 320
   * - Highest frequency, band 3 at Vd = +0.5 V (MHz)
     - 660.9
     - 658.6
     - 696
     - at least 600
   * - Least band overlap (% of narrower span)
     - 27.97
     - 41
     - 10.17
     - at least 10
   * - Best single-band cover of 320 to 600 MHz (%)
     - 48.29
     - 54.02
     - 44.48
     - 100, stretch
   * - Vd to reach an adjacent band's midpoint (V)
     - 0.4309
     - 0.3379
     - 0.5152
     - at most 0.5, own row
   * - Kv at the N = 15 lock point (MHz/V)
     - 150.6
     - 158.7
     - 140.5
     - 85 to 170, plan
   * - Band centres at Vd = 0 (MHz)
     - 348.2 / 409.3 / 481.3 / 590.7
     - 363.1 / 419.9 / 487.2 / 585.3
     - 349.8 / 419.6 / 501.6 / 625.5
     - none
   * - Divider count errors, band 3 fully steered
     - 0
     - 0
     - 0
     - 0
   * - Ring frequency in that run (MHz)
     - 683.0
     - 694.2
     - 738.7
     - none
   * - Band used by the loop bench
     - 3
     - 3
     - 3
     - none
   * - Cycles held within 100 ps at the end of 3 us
     - 76
     - 61
     - 82
     - at least 40
   * - Mean phase error, last 40 cycles (ps)
     - 13.68
     - -15.13
     - 10.18
     - -100 to 100
   * - Supply power in lock at 600 MHz (mW)
     - 6.983
     - 6.129
     - 7.726
     - at most 14, tt
   * - Loop bench CPU time (min)
     - 16.62
     - 13.25
     - 37.70
     - 20, plan

4. Blocks
---------

Each leaf cell is one hand-written subcircuit of kit devices. The table gives
each cell's design and its device count, which sets the CPU time of the
closed-loop run. The whole top holds 560 MOSFETs.

.. list-table::
   :header-rows: 1
   :widths: 18 56 13 13

   * - Cell
     - Design
     - MOSFETs
     - Kit R, C
   * - sulmo_bias
     - An amplifier forces VDD/2 across a res_high_po resistor, so the pump's
       unit current times the filter resistor tracks VDD. Sinks IRDD (20 uA)
       and ICP (9.6 uA), start-up injector, off below 1 uA with EN low.
     - 16
     - 4
   * - sulmo_pfd
     - NAND tristate detector with matched input buffers, one AND-OR-invert
       clear stage and complementary outputs aligned by pass gates.
     - 92
     - 0
   * - sulmo_cp
     - Static 5-bit current DAC copied 1:1 into four always-on sources, each
       steered between its output and a dump node held at that output by a
       follower. Continuous common-mode feedback to VDD/2 through
       gate-sensing pairs.
     - 61
     - 12
   * - sulmo_lf
     - 10 kOhm, 30 pF, 10 kOhm across VCTP and VCTN, 1.5 pF from each side to
       VSS.
     - 0
     - 24
   * - sulmo_rdd
     - Long (6/2) and short (0.45/0.15) nfet_01v8 at equal current, two-stage
       Miller opamp compensated with the short device's own stage in the
       loop, detection and degenerated control pairs of the V-I converter,
       load replica for VBP.
     - 37
     - 5
   * - sulmo_ring
     - Four stages, each a slow pair from the previous stage and a fast pair
       fed forward from two stages back on one symmetric load. Two binary
       MIM capacitors switched on every output set the band.
     - 60
     - 32
   * - sulmo_d2s
     - AC-coupled self-biased inverters, cross-coupled pair, output buffer.
     - 16
     - 4
   * - sulmo_div23
     - Modular 2/3 cell of two static flip-flops, every state returns to the
       count within two cycles. Three give N = 8 to 15 in sulmo_div.
     - 52
     - 0
   * - sulmo_dcc_drv
     - RC ramp and AC-coupled slicer whose level an integrator sets so that
       the mean of OUT, summed with a 7-bit R-2R ladder, sits at VDD/2. Duty
       = 50 % + 0.30 % x (code - 63), a resistor ratio at every corner.
     - 26
     - 37
   * - sulmo_dcc_det
     - Charge-integrating duty detector, SWAP selects the clock or its
       inverse ahead of the phase generator.
     - 21
     - 3
   * - sulmo_sa
     - StrongARM latch, isolating inverters, NOR output latch.
     - 23
     - 0


5. Verification status
----------------------

The configuration signoff/sulmo.toml of kind models includes the locked limits
and runs three command benches at tt, ss and ff: osc, divider and loop. Every
row that is not met, or whose bench, model, logic or layout is not built yet,
stands in signoff/pending with its reason, so the run ends in SIGNOFF OPEN and
not in SIGNOFF PASS.
