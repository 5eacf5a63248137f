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
duty cycle. The range is covered at tt, ss and ff. At the crossings of the
ranges it is not: band 3 stays below 600 MHz at -40 C and 1.71 V at ss and tt,
and band 0 stays above 320 MHz at ff, 125 C and 1.89 V. The loop is type II, third order, with a fully differential pump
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

The controller sulmo_ctrl, in SystemVerilog, holds the registers, starts the
loop, searches the band by counting FB against REF, detects lock and loss of
lock, and calibrates the DCC code by two successive-approximation searches with
the duty detector's inputs swapped. All figures below are from the schematic
with estimated wire loads or from the loop model fitted to it. None comes from
an extracted layout, since no block is drawn yet.

2. Pins
-------

The analog top, sulmo_pll, has the following pins. Its control inputs come from
sulmo_ctrl, whose own ports are given in section 5.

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
     - phases 45 degrees apart, true (PH0 to PH3) and complement (PH4 to PH7)
       outputs of the four ring buffers, each rated for a clkbuf_2 input and
       20 fF
   * - EN
     - in
     - enable of every analog block; low powers the IP down to leakage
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

The tt corner is 1.8 V and 27 C, ss 1.71 V and 125 C with resistors and
capacitors high, ff 1.89 V and -40 C with both low. The results of every row
at every corner, with the run that made them and whether each came from the
schematic or the model, are in doc/results.rst (generated from the sign-off run
by `make results`). The loop rows come from the whole transistor loop at
N = 15 at every corner (loop bench). Every block is on transistors, and the
run starts from a preset band, pump code 15 and filter voltage, runs in for
two reference cycles and then takes a 1 ns phase step. The edge model starts
from the same state. sulmo_ctrl is not in this run (section 5). The run ends
once its record shows 45 cycles within 90 ps and the step settled to 2 %
(the mean error of the last 20 cycles within 20 ps of the 20 before), or
3 us after the step. The phase error is judged on the outputs of the
detector's REF and FB input buffers, where the detector decides. The
bandwidth, phase margin and lock time come from the loop model fitted to the
block benches of the same corner. The bandwidth is the closed-loop -3 dB
frequency of output phase over reference phase, not the open-loop unity-gain
frequency, which is lower. At the four crossings of the supply, temperature
and passive ranges the same linear loop, fitted to each crossing's own
oscillator, pump and filter runs (loop_gain bench), gives 0.85 to 2.25 MHz
with at least 55.3 degrees over the lock points that the bands reach. The
control pair's n+ diffusion degeneration raises the oscillator's gain when
cold, which holds the slow, cold, low-supply crossing at 0.88 MHz and above.
The jitter is an estimate from .noise and the impulse sensitivity function,
closed through the fitted loop. The tuning
curves, the lock transient at the three corners (transistors against the
edge model) and the phase noise by source at tt are drawn from the same CI
run in doc/plots.

The loop figures are given in the following table, from the CI run named in
doc/results.rst (schematic). Power is a row at tt alone. The CPU times are
those of one core of that run, on a machine running the other benches beside
it.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14 12

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Cycles held within 100 ps at the end (lock_cycles)
     - 59
     - 69
     - 47
     - at least 40
   * - Mean phase error at the detector, last 40 cycles (ps)
     - -15.99
     - -30.02
     - -12.70
     - -100 to 100
   * - The same between the pins REF and FB (ps)
     - 17.13
     - 13.79
     - 7.20
     - none
   * - Input buffer skew, pins less detector (ps)
     - 33.12
     - 43.81
     - 19.90
     - none
   * - Edge model against the transistor record, step_error_pct (%)
     - 7.37
     - 7.62
     - 4.57
     - at most 20
   * - Supply power in lock at 600 MHz (mW)
     - 10.154
     - 8.629
     - 11.463
     - at most 14, tt
   * - Run after the step (us)
     - 1.99
     - 1.89
     - 1.99
     - at most 3
   * - Transistor run CPU time (min)
     - 21.62
     - 17.58
     - 31.33
     - none
   * - Whole bench CPU time, with block fits and run-in (min)
     - 25.08
     - 19.50
     - 36.71
     - none

The two phase errors differ by the skew of the detector's input buffers. The
two buffers are equal, but REF reaches its buffer through 50 Ohm and 0.5 pF
with 401 ps edges (10 to 90 %) and FB comes from the divider with 134 ps
edges, and the first inverter is slower on the slower edge. At tt RCK follows
REF by 124 ps and FCK follows FB by 90 ps, so the loop, which aligns RCK and
FCK, leaves REF at the pin 34 ps ahead of FB. The skew follows the edge time
of REF on the board. It was found with probes in a copy of the loop deck at
tt on the circuits of db4fd94, run for 3 and 6 us: from 3 to 6 us the error
held at 2.7 ps at the gates and 36.7 ps at the pins, UP and DN differed by
0.012 fC a cycle (0.26 ps), and the filter, the pump's common mode, the
detection bias and the free-running frequency did not move. The rise of the
error between 1.5 and 3 us in those runs is the loop's settling tail, with a
time constant of 0.48 us, which the edge model shows too. The runs of the
table end before that tail has died out, so their means lie 15 to 35 ps
below the settled figure at the gates.

The pump bench drives REF and FB through the same source impedance, so its
static phase under mismatch (-23.9 to 29.6 ps at three sigma of ten samples
at tt) is the detector's own. With a 0.4 ns REF edge the input skew of 33 ps
at tt moves it to 9.2 to 62.7 ps between the pins, within the 100 ps limit.
The mismatch samples run at tt alone, and the skew is 44 ps at ss.

The random jitter from 10 kHz to 20 MHz, the worst of N = 8 and 15, is given
with the jitter-power figure of merit 10 log((rj / 1 s)^2 (P / 1 mW)) in the
following table. Both are estimates from .noise and the impulse sensitivity
function of the schematic (jitter bench), with the power of the whole
transistor loop at 600 MHz of the same corner (loop bench), from the CI run
named in doc/results.rst. About 99 % of it is flicker noise of the detection
bias reaching the ring, so the row stays pending.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 22 16 18

   * - Corner
     - rj, N = 8 (ps)
     - rj, N = 15 (ps)
     - Ring L(1 MHz), N = 8 / 15 (dBc/Hz)
     - Power (mW)
     - Figure of merit (dB)
   * - tt
     - 328.8
     - 204.0
     - -90.5 / -85.4
     - 10.15
     - -179.6
   * - ss
     - 345.5
     - 199.2
     - -89.1 / -84.6
     - 8.63
     - -179.9
   * - ff
     - 256.6
     - 153.7
     - -93.9 / -87.9
     - 11.46
     - -181.2

The oscillator's spread with detection on and off is given in the following
table, from the osc bench (detection on) and the osc_off bench (RDDEN low),
all schematic on the cells of 4654f4a. The detection-on figures come from the
CI run named in doc/results.rst (both configurations), the detection-off
figures from `signoff sim` runs of osc_off at tt, ss and ff and at the
crossings. At ss the detection-off ring runs below about 250 MHz in band 2
at Vd = -0.5 V, under what a 4 ns window of that deck holds, so the bench
gives no figure there. The crossings are named as in section 6.

.. list-table::
   :header-rows: 1
   :widths: 14 20 24 20 22

   * - Corner
     - Range, on (MHz)
     - Centres at Vd = 0, on (MHz)
     - Range, off (MHz)
     - Centres at Vd = 0, off (MHz)
   * - tt
     - 288.1 to 681.0
     - 342 / 416 / 506 / 589
     - 233.2 to 550.1
     - 274 / 333 / 408 / 479
   * - ss
     - 277.8 to 691.7
     - 349 / 423 / 507 / 583
     - no figure
     - no figure
   * - ff
     - 310.5 to 680.5
     - 351 / 423 / 516 / 603
     - 372.0 to 808.6
     - 422 / 508 / 617 / 717
   * - ss cold
     - 217.2 to 531.9
     - 281 / 340 / 413 / 481
     - 208.6 to 516.4
     - 272 / 329 / 399 / 467
   * - ff hot
     - 307.1 to 656.0
     - 350 / 417 / 502 / 580
     - 327.6 to 713.8
     - 377 / 451 / 542 / 624
   * - ss rc low
     - 404.8 to 902.7
     - 495 / 588 / 693 / 784
     - 290.2 to 638.0
     - 345 / 406 / 488 / 562
   * - ff rc high
     - 205.0 to 488.2
     - 235 / 289 / 357 / 425
     - 249.4 to 589.5
     - 288 / 352 / 434 / 514

With EN low every analog block draws leakage only. The bias cell lifts IRDD to
VDD, which stops the detection bias and the ring, the detection bias clamps
its storage nodes (GN, NREF, the opamp's Miller capacitor and its ends, VBF
and VBS) to their off state, the phase buffers open both rails of their input
stages, and the DCC holds its driver's input at a rail with its detector's
bias cut. Every storage node is within 10 mV of its off level 49 ns after EN
falls (worst of the three corners and the four crossings). sulmo_ctrl keeps
EN low for 16 REF cycles (400 ns) after every fall and after reset, however
short the pll_en write or the reset pulse. The standby current of the
analog top with every control at its IDLE value and REF running (standby
bench, schematic) is given in the following table, from the CI run named in
doc/results.rst. It
averages the supply current from 25 to 100 ns, after the comparator's latch
has left the metastable point where the DC solution leaves it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Standby current of sulmo_pll (uA)
     - 2.65
     - 3.25
     - 2.75

sulmo_ctrl's own clocked current on a running REF is not in that figure. It
is estimated at about 159 uA at 40 MHz, tt and 1.8 V from the synthesised
netlist's 155 REF-domain flip-flops and the CLK pin energy of their Liberty
cells, without a clock tree, and is not simulated. The DCC alone draws 7.8 uA
with EN low at ff, 125 C and 1.71 V, mostly through its new enable switches,
which no row judges.

The detection bias starts from zero into its one intended state. The start-up
bench ramps VDD over 10 us with EN low, raises EN with band 3 at Vd = 0,
lowers EN for 400 ns once the ring is steady and raises it again. The start
on a 1 us supply ramp with EN already high comes from `make startup-ramp`,
outside CI, and its settling time is counted from EN's crossing of VDD/2,
half way up the ramp. The figures are given in the following table, from the
CI run named in doc/results.rst (start-up bench, both configurations) and
from `signoff sim` runs of the fast-ramp bench on the same cells (schematic).
The settling
time is the later of the two starts, from EN to the ring frequency within 1 %
of its final value, read across the ring's outputs, and the final frequency
is the lower of the two.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 19 19

   * - Corner
     - Settle (us) / final (MHz)
     - Re-enable, error (%)
     - 1 us ramp, settle (us)
     - 1 us ramp, final (MHz)
   * - tt
     - 1.254 / 596.8
     - -0.0001
     - 1.471
     - 596.8
   * - ss
     - 1.369 / 589.4
     - -0.004
     - 1.507
     - 589.5
   * - ff
     - 1.038 / 611.5
     - 0.0001
     - 1.282
     - 611.5
   * - ss cold
     - 1.602 / 486.9
     - -0.0006
     - not run
     - not run
   * - ff hot
     - 0.958 / 588.5
     - -0.005
     - not run
     - not run
   * - ss rc low
     - 0.960 / 796.1
     - -0.003
     - not run
     - not run
   * - ff rc high
     - 1.565 / 430.3
     - -0.0001
     - not run
     - not run

The phase buffers no longer oscillate on their own while the ring is stopped.
With the former cross-coupled pair they did (near 199 MHz at ss cold), and PH0
toggled for up to about 1.6 us after EN rose before it carried the ring's
phase. A buffer with its inputs held still at ss cold now gives one edge at
power-up and none in the next 300 ns (scratch deck of the buffer alone).

The bench reads PH0 beside the ring in the same run. Over the last 200 ns of
each start the two frequencies must agree within 1 % and PH0 must miss no
edge, or the bench fails and names the start, since a ring beyond the
buffer's reach drives PH0 at a sub-harmonic. The readings are given in the
following table, from `signoff sim` runs of ee1895a on this machine
(schematic). Their settling times and final frequencies at tt and the four
crossings lie within 2 ns and 0.01 % of those in the table above, and every
re-enable error lies within 0.01 % of zero.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - First start, ring (MHz)
     - First start, PH0 (MHz)
     - Re-enable, ring (MHz)
     - Re-enable, PH0 (MHz)
   * - tt
     - 597.32
     - 597.32
     - 597.32
     - 597.32
   * - ss cold
     - 482.77
     - 482.81
     - 482.77
     - 482.77
   * - ff hot
     - 603.70
     - 603.71
     - 603.67
     - 603.68
   * - ss rc low
     - 783.40
     - 783.39
     - 783.35
     - 783.35
   * - ff rc high
     - 441.07
     - 441.07
     - 441.04
     - 441.04
   * - fs, 27 C, 1.8 V
     - 1061.7
     - 353.9
     - 1061.6
     - 353.9

At the kit's fs process the bench fails, as it must: the ring runs at three
times the rate of its buffer's output in both starts.

4. Blocks
---------

Each leaf cell is one hand-written subcircuit of kit devices. The table gives
each cell's design and its device count, which sets the CPU time of the
closed-loop run.

.. list-table::
   :header-rows: 1
   :widths: 18 56 13 13

   * - Cell
     - Design
     - MOSFETs
     - Kit R, C
   * - sulmo_bias
     - An amplifier forces VDD/2 across a res_high_po resistor, so the pump's
       unit current times the filter resistor tracks VDD. Sinks IRDD and ICP,
       start-up injector. With EN low IRDD is lifted to VDD, which stops
       the detection bias and the ring.
     - 18
     - 4
   * - sulmo_pfd
     - NAND tristate detector with matched input buffers, one AND-OR-invert
       clear stage and complementary outputs aligned by pass gates.
     - 92
     - 0
   * - sulmo_cp
     - Static 5-bit current DAC copied 1:1 into four always-on sources, each
       steered between its output and a dump node held at that output by a
       follower. Continuous common-mode feedback to VDD/2, and a preset
       switch of four units across the outputs.
     - 64
     - 12
   * - sulmo_lf
     - 10 kOhm, 30 pF, 10 kOhm across VCTP and VCTN, 1.5 pF from each side to
       VSS.
     - 0
     - 24
   * - sulmo_rdd
     - Long (6/2) and short (0.45/0.15) nfet_01v8 at equal current, each
       eight separate units against mismatch, two-stage Miller opamp
       compensated with the short devices' own stage in the loop, detection
       and degenerated control pairs of low-threshold devices in the V-I
       converter, load replica for VBP. The control pair's degeneration is
       n+ diffusion, whose temperature coefficient raises the control gain
       cold, where the ring's wider swing lowers its gain. Three quarters of the ring's
       reference current is (VDD - VBP) over 63 kOhm, so it follows the
       replica's swing. The amplifier on GN adds a low-threshold pfet
       pair, which still works with its inputs near ground, to an nfet
       pair; with a clamp that holds GN low until NREF conducts they keep
       that loop out of its high-current state. Start-up feeds that are off
       at the operating point charge GN and the Miller capacitor, and EN
       low clamps every storage node to its off state within 200 ns.
     - 90
     - 8
   * - sulmo_ring
     - Four stages, each a slow pair from the previous stage and a fast pair
       fed forward from two stages back on one symmetric load. Two binary MIM
       capacitors on every output, and a third switched in band 0 alone, set
       the band. The fixed MIM on each node is the trim for layout
       capacitance, and all MIMs are trimmed against the buffers' input.
     - 72
     - 40
   * - sulmo_d2s
     - AC-coupled self-biased inverters, then a chain of three inverters to
       each of OUT and OUTB (42 um output pfet, so one rated load moves its
       edge by about 0.9 degrees). No cross-coupled pair sits on the
       inverter outputs, since its hysteresis let the ring outrun the buffer
       at a small swing. EN switches both rails of the input stage and
       clamps the inverter inputs, with nothing added on the ring nodes.
     - 24
     - 4
   * - sulmo_div23
     - Modular 2/3 cell of two static flip-flops, every state returns to the
       count within two cycles. Three give N = 8 to 15 in sulmo_div.
     - 52
     - 0
   * - sulmo_dcc_drv
     - RC ramp and AC-coupled slicer whose level an integrator sets so that
       the mean of OUT, summed with a 7-bit R-2R ladder, sits at VDD/2. This
       is not yet the edge-adjust driver that the specification names.
       EN low holds the input at a rail and every leg, the reference and the
       integrator off.
     - 46
     - 37
   * - sulmo_dcc_det
     - Charge-integrating duty detector, SWAP selects the clock or its
       inverse ahead of the phase generator. EN low cuts its bias.
     - 25
     - 3
   * - sulmo_sa
     - StrongARM latch, isolating inverters, NOR output latch.
     - 23
     - 0

5. Control logic
----------------

sulmo_ctrl runs on REF. Its frequency counter runs on FB and hands each count to
the REF domain by a toggle handshake. Yosys maps it to 858 sky130_fd_sc_hd cells
with no latch, and Verilator's lint with -Wall is clean. Its registers are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 14 56 20

   * - Address
     - Register
     - Bits
     - Reset
   * - 0
     - CTRL
     - 0 pll_en, 1 rdd_en, 2 dcc_en, 3 band_auto, 4 pump_auto, 5 dcc_auto,
       6 restart
     - 0x3F
   * - 1
     - DIV
     - 3:0 N, 8 to 15. Other values are refused, leave DIV and the loop
       unchanged and set STATUS.refused.
     - 15
   * - 2
     - BAND
     - 1:0 band. Written when band_auto is 0, else reads the search result.
     - 0
   * - 3
     - PUMP
     - 4:0 code. pump_auto writes N scaled per band by the parameter
       PUMP_SCALE (eighths, all ones by default).
     - 15
   * - 4
     - DCC
     - 6:0 code. dcc_auto writes the calibration result.
     - 64
   * - 5
     - STATUS
     - 0 locked, 1 lost, 2 band_done, 3 band_fail, 4 dcc_done, 5 dcc_fail,
       6 busy, 7 refused. lost and refused are sticky and cleared by writing 1.
     - 64 (busy, since reset starts the off time)
   * - 6
     - COUNT
     - 7:0 last frequency count, saturating at 255
     - 0

The registers leave reset on the second rising REF edge after rst_n rises,
and a write on or before that edge is ignored, so the first write taken is the
one on the third edge.

The sequencer steps through IDLE, BIAS, SEARCH, ACQUIRE, CAL and RUN. IDLE
holds EN low for at least OFF_CYCLES (16 REF cycles, 400 ns) from its entry
and from reset, and a restart written during that time waits for it. BIAS
holds EN and PRE for BIAS_CYCLES (140 REF cycles, 3.5 us), long enough for
PRE to bring Vd from 0.55 V to 10 mV at ss. SEARCH keeps PRE and sets the
band bit by bit from 64-cycle counts, then counts the band found and its
neighbour over 128 cycles each and keeps the nearer count, the lower band on
a tie. Count windows open and close on the falling REF edge. ACQUIRE releases
PRE and waits for two consecutive counts within one of 64 with neither UP nor
DN high at a falling REF edge. After eight windows without lock it returns
through IDLE once, so that EN stays low for the off time and clears a
detection bias that started into a wrong state, and the second failure sets
band_fail. busy is high through the off time. CAL takes eight REF cycles a
decision (two with the detector reset, four integrating, one strobe, then the
decision) and loads (A + B + 1) / 2 from one search with SWAP low and one
with SWAP high. A restart after a loss of lock passes through BIAS, so that
PRE returns Vd to zero before the band is counted again. A watchdog clocked
by FB clears LOCK and sets lost on the 11th FB edge after the last REF edge.

sulmo_ctrl is not placed in the transistor loop. The loop bench starts in RUN
from a preset band, pump code and filter voltage, and in RUN the logic's
outputs are the static register codes, which the deck applies as levels. Its
lock detector needs two 64-cycle count windows, 3.2 us, which is longer than
the whole transistor run. The logic acts on an analog block during a run only
through the DCC's calibration. Its sequence, band search and lock decision
are verified around the fitted edge model, by the cocotb logic bench and by
the model bench's cold start from reset at every N, which gives lock_time.

6. Crossings of the ranges
--------------------------

The block benches ran once at the four crossings of the specification's ranges
(the benches of `make crossings`, outside CI, run by `signoff sim` on
signoff/crossings/blocks.toml on the cells of 4654f4a). The crossings are
ss at -40 C and 1.71 V with resistors and capacitors high (ss cold), ff at
125 C and 1.71 V with both low (ff hot), ss at 125 C and 1.71 V with both low
(ss rc low), and ff at -40 C and 1.89 V with both high (ff rc high). The
results are given in the following table. The start-up bench at the
crossings is in section 3 and in the crossing configuration.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 18 18

   * - Figure
     - ss cold
     - ff hot
     - ss rc low
     - ff rc high
   * - rdd loop phase margin (deg)
     - 101.2
     - 76.3
     - 64.9
     - 118.6
   * - Static phase error (ps)
     - 0.78
     - 0.96
     - 1.15
     - 0.83
   * - Dead zone (ps)
     - 0
     - 0
     - 0
     - 0
   * - Reference spur (dBc)
     - -100.0
     - -101.9
     - -94.7
     - -106.2
   * - Phase spacing error (deg)
     - 0.84
     - 1.03
     - 1.51
     - 0.55
   * - Divider count errors, band 3 fully steered
     - 0
     - 0
     - 0
     - 0

The phases bench first failed to measure the two cold crossings, because band
0 ran too slowly there for its run length to hold 20 cycles. Its runs now hold
27 cycles down to 350 MHz in band 3 and 200 MHz in band 0, and the two cold
crossings were run again with it alone (`signoff sim` of the phases bench on
signoff/crossings/blocks.toml), giving band 0 at 278 and 232 MHz.

The divider bench's figures come from its own run at the four crossings
after its ring and buffers were given a supply that rises from zero
(`signoff sim` of the divider bench on signoff/crossings/blocks.toml), since
with the former deck its operating point at ss cold did not converge within
20 minutes.

The divider bench first reported 2 and 1 count errors at the two cold
crossings, because its runs held 11 FB periods only down to 550 MHz and the
ring reached 516 and 514 MHz there. Its runs now hold them down to 450 MHz,
and the same runs give no count error at either cold crossing (`signoff sim`
of the divider bench on signoff/crossings/blocks.toml). The oscillator's
own rows at the crossings are judged in signoff/sulmo_crossings.toml.

The oscillator and the buffer reach also ran once at the kit's skewed
processes, fs and sf at 27 C and 1.8 V (`make crossings`, with the corners in
signoff/crossings/skewed.toml). The detection holds only nfets, so a process
whose pfets are skewed against its nfets moves the ring with no correction.
The reach is the highest frequency at which one buffer with PH0's load
follows a sine of the ring's own swing and common mode at band 3's fastest
point. The results of 4654f4a (schematic, `signoff sim` of the osc and reach
benches) are given in the following table, with the three corners' reach for
comparison.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt
     - ss
     - ff
     - fs
     - sf
     - fs before
   * - Band 3 ring, Vd = +0.5 V (MHz)
     - 683.0
     - 690.8
     - 681.9
     - 1276
     - 367.2
     - 1199
   * - Band 3 ring, Vd = +0.55 V (MHz)
     - 691.8
     - 701.1
     - 690.0
     - 1291
     - 370.4
     - 1211
   * - Ring node swing there (mV)
     - 196
     - 131
     - 230
     - 82
     - 341
     - 94
   * - Buffer reach at that swing (MHz)
     - 3518
     - 2476
     - 5182
     - 2707
     - 3086
     - 704
   * - osc bench, ring against phase outputs
     - pass
     - pass
     - pass
     - 1 point
     - no figure
     - 27 points

The last column is the buffer with its former cross-coupled pair (400abd4),
which toggled at a third of the ring in band 3. At fs the osc bench's runs at
27 C and -40 C pass the ring check at every point. Its run at 125 C fails at
its first point, where the ring is still slowing from its start through the
window (536.8 MHz on the phase outputs, 522.2 MHz on the ring). At sf band 0
runs below the 167 MHz that the bench's windows hold, so the bench gives no
figure. Neither process reaches 320 to 600 MHz in its bands (fs: 574.8 to
1272.2 MHz, sf: band 3 at 367.2 MHz at Vd = +0.5 V), since the ring's
reference follows the pfet threshold.

7. Verification status
----------------------

The configuration signoff/sulmo.toml of kind models includes the locked limits
and runs its benches at tt, ss and ff: osc (tuning curves, with the ring
node read beside PH0), rdd (regulation loop margin), phases, divider, pump,
startup (start, power-down and re-enable), standby, loop (the whole
transistor loop), jitter and model, with ten seeded mismatch samples at tt
for the phase spacing and the static phase error. osc_off (detection off)
and reach (the phase buffer's reach) hold no row and run by `signoff sim` and
`make crossings`. The logic bench runs once, since no corner bears on it.
signoff/sulmo_crossings.toml holds the oscillator's range, overlap and
temperature-hold rows, the start-up bench's final frequency, and the loop's
bandwidth and phase margin (loop_gain, the linear loop fitted to that
crossing's own oscillator, pump and filter runs) at the four crossings of the
specification's ranges. Three planted faults (a count window on the rising REF edge, a pump
unit of half its current, and a phase buffer's complement output left at its
former width) must each turn a passing row red.

Every row that is not met, or whose bench, logic or layout is not built yet,
stands in signoff/pending with its reason and best figure, so the run ends in
SIGNOFF OPEN and not in SIGNOFF PASS. The attempts made on the rows still
missed are kept in doc/failures.rst.
