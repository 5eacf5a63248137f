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
frequency, which is lower. The jitter is an estimate from .noise and
the impulse sensitivity function, closed through the fitted loop. The tuning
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
     - 56
     - 62
     - 50
     - at least 40
   * - Mean phase error at the detector, last 40 cycles (ps)
     - -14.93
     - -31.91
     - -12.76
     - -100 to 100
   * - The same between the pins REF and FB (ps)
     - 18.10
     - 11.89
     - 7.10
     - none
   * - Input buffer skew, pins less detector (ps)
     - 33.04
     - 43.80
     - 19.86
     - none
   * - Edge model against the transistor record, step_error_pct (%)
     - 2.17
     - 8.59
     - 2.54
     - at most 20
   * - Supply power in lock at 600 MHz (mW)
     - 10.154
     - 8.628
     - 11.463
     - at most 14, tt
   * - Run after the step (us)
     - 2.11
     - 2.19
     - 1.99
     - at most 3
   * - Transistor run CPU time (min)
     - 12.08
     - 11.16
     - 15.23
     - none
   * - Whole bench CPU time, with block fits and run-in (min)
     - 14.09
     - 13.14
     - 18.31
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
static phase under mismatch (-38.5 to 41.5 ps at three sigma of ten samples
at tt) is the detector's own. With a 0.4 ns REF edge the input skew of 33 ps
at tt moves it to -5.5 to 74.5 ps between the pins, within the 100 ps limit.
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
     - 349.9
     - 219.0
     - -90.6 / -85.5
     - 10.15
     - -179.1
   * - ss
     - 368.4
     - 214.8
     - -88.9 / -84.4
     - 8.63
     - -179.3
   * - ff
     - 265.2
     - 160.6
     - -94.2 / -87.9
     - 11.46
     - -180.9

The oscillator's spread with detection on and off is given in the following
table, from the osc bench (detection on) and the osc_off bench (RDDEN low),
all schematic on the cells of 906d64e. The detection-on figures come from the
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
     - 292.1 to 670.1
     - 342 / 415 / 504 / 587
     - 236.1 to 541.6
     - 273 / 332 / 407 / 477
   * - ss
     - 283.3 to 675.9
     - 347 / 420 / 502 / 578
     - no figure
     - no figure
   * - ff
     - 312.5 to 674.4
     - 351 / 423 / 515 / 602
     - 374.5 to 801.8
     - 422 / 508 / 617 / 716
   * - ss cold
     - 218.7 to 517.2
     - 281 / 340 / 412 / 481
     - 210.0 to 501.4
     - 271 / 328 / 399 / 466
   * - ff hot
     - 305.0 to 660.2
     - 349 / 416 / 501 / 578
     - 325.1 to 719.1
     - 376 / 450 / 540 / 622
   * - ss rc low
     - 406.6 to 897.0
     - 493 / 586 / 690 / 781
     - 291.1 to 633.7
     - 343 / 405 / 487 / 560
   * - ff rc high
     - 208.3 to 478.4
     - 235 / 288 / 357 / 424
     - 253.7 to 578.0
     - 287 / 352 / 433 / 513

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
bench, schematic) is given in the following table, from the `signoff sim`
runs of the standby bench at each corner on the cells of this release. It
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
     - 3.23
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
clean-clone CI run of b449f23 (start-up bench) and from `signoff sim` runs of
the fast-ramp bench, on the cells of this release (schematic). The settling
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
     - 1.251 / 597.3
     - 0.0002
     - 1.467
     - 597.3
   * - ss
     - 1.364 / 575.8
     - -0.003
     - 1.501
     - 575.9
   * - ff
     - 1.038 / 624.2
     - -0.001
     - 1.279
     - 624.2
   * - ss cold
     - 1.597 / 482.8
     - 0.0000
     - not run
     - not run
   * - ff hot
     - 0.958 / 603.7
     - -0.005
     - not run
     - not run
   * - ss rc low
     - 0.957 / 783.4
     - -0.006
     - not run
     - not run
   * - ff rc high
     - 1.562 / 441.1
     - -0.0003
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
the REF domain by a toggle handshake. Yosys maps it to 856 sky130_fd_sc_hd cells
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
signoff/crossings/blocks.toml on the cells of 906d64e). The crossings are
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
     - -101.9
     - -101.4
     - -94.9
     - -107.5
   * - Phase spacing error (deg)
     - 0.84
     - 1.02
     - 1.55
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
point. The results of e736874 (schematic) are given in the following table,
with the four corners' reach for comparison.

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
     - 673.3
     - 679.2
     - 676.7
     - 1258
     - 363.5
     - 1199
   * - Band 3 ring, Vd = +0.55 V (MHz)
     - 680.9
     - 688.4
     - 684.2
     - 1271
     - 366.3
     - 1211
   * - Ring node swing there (mV)
     - 199
     - 134
     - 232
     - 85
     - 344
     - 94
   * - Buffer reach at that swing (MHz)
     - 3518
     - 2505
     - 5182
     - 2772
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
window (543.9 MHz on the phase outputs, 533.0 MHz on the ring, each edge
followed about 0.3 ns later). At sf the ring runs at 176 to 206 MHz in band 0,
below what the bench's windows hold, so the bench gives no figure. Neither
process reaches 320 to 600 MHz in its bands (fs: 585.1 to 1252.2 MHz, sf:
band 3 at 363.4 MHz at Vd = +0.5 V), since the ring's reference follows the
pfet threshold.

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
