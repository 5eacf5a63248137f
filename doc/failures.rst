.. ==============================================================================
.. failures.rst                Design failures met and how they were fixed
.. ==============================================================================

Failure log
===========

Each entry gives what failed, its cause and the fix. Entries are grouped by
block, in the order they were met.

1. Loop and benches
-------------------

- The behavioural stand-in loop, kept out of the product, first drifted off
  instead of settling. The flip-flops of its detector had set and reset
  swapped, so UP was never cleared. Fixed in the stand-in, after which it
  settled from a 1 ns step in about 1 us with the nominal loop values.
- The first placement run for the phase step held REF low. The first FB edge
  then set DN, which stayed high until a REF edge came and pumped the filter
  down, so the free-running grid was 26 ns and not 25 ns. The placement run
  now holds the pump at code 0.
- The first transistor loop run started 17 MHz below 600 MHz. Its preset came
  from a characterisation deck without the 10 fF wire loads on the ring
  outputs, which runs the ring about 3 % fast. The phase error grew to 5 ns
  and had not settled after 3 us. The preset now comes from the oscillator
  bench's circuit and is corrected once from the whole deck's own
  free-running frequency.
- The same run took 42 CPU minutes for 3 us, against a budget of 20. The pump
  (234 devices) and the DCC driver (382 devices) were built of repeated unit
  devices, and every device is evaluated at every time step. The kit's mult
  parameter is ignored by ngspice here, and nf or wider single devices change
  the current per unit by up to 30 %, so merging units was not an option.
  The pump was rewritten with a static code DAC and 61 devices, and the DCC
  driver with an R-2R reference and 26 devices.
- The next transistor loop run slipped a whole cycle at the start and held
  only 37 cycles in lock by 3 us. The DC operating point left the detector's
  DN flip-flop set, so the first REF edge only cleared it, the FB edge after
  it set DN again, and DN pumped for a whole reference period. The loop bench
  now starts the detector's flip-flops cleared, as EN low leaves them, by
  initial conditions on their state nodes.
- signoff read log lines such as "N = 8: band 0" on the bench's standard
  error as figures. Log lines no longer hold an equals sign.
- wrdata printed eight digits, so samples less than a femtosecond apart near
  an edge repeated their time and the edge measurement refused them. The
  runner now sets twelve digits.
- The start-up bench ran gear with truncation-set steps, about 130 time
  points a ring cycle after EN and 20 CPU minutes at tt. Gear with a raised
  trtol moved settle_us at ff by 14 %. Trap with trtol 20 and a 25 ps
  maximum step after EN keeps settle_us within 0.3 % at tt, ss and ff at
  about 5.5 to 8 CPU minutes. A step limit of a fiftieth of the whole run on
  the ramp (274 ns steps) left the bias 50 ns late at tt, so the run starts
  at 9.5 us with the limit lifted and sets the 25 ps limit at EN. Note that at
  ff and -40 C the gear run let the ring start from numerical noise during the
  ramp, 0.3 us before EN, and now the kick after EN starts it.
- A 33 ps step after EN cut the start-up bench at tt from 422 to 340 CPU
  seconds with settle_us and final_mhz within 0.1 % at tt, ss and ss, -40 C,
  but the runs at ff, -40 C and at ff, -40 C with res and cap high had not
  ended after 15 minutes against 8 at 25 ps (the loop deck at ff showed the
  same). The bench keeps 25 ps.
- The start-up bench read the ring alone, across O0P and O0N. At fs, 27 C and
  1.8 V it reported 1061.7 MHz and would have judged that start on it, while
  PH0 toggled at 353.9 MHz, a third of the ring's rate, in both starts. Fix:
  the bench and its fast-ramp variant save PH0 and read it beside the ring
  over the last 200 ns of each start, and a start fails where the two differ
  by more than 1 % or PH0 leaves a gap of more than 1.5 ring periods (a
  dropped edge). The fs run now fails and names both starts (signoff sim of
  ee1895a at fs).
- Lifting the step limit from EN until the ring swings past 0.2 V, with the
  default trtol of 7 setting the step, took 55 % fewer Newton iterations to
  that point at ss, -40 C and 1.71 V (40651 against about 90000) but 2.2 times
  more at ff, -40 C and 1.89 V with res and cap high (166648, with 5295
  rejected steps). The phase buffers oscillate on their own until the ring
  runs, and their edges are sharpest there. The swing test also fired at once
  on the re-enable, because the stopped ring holds more than 0.2 V across
  O0P and O0N through the off time. Not kept.
- KLU made the operating point of the oscillator bench's run at ss and
  -40 C fail and hang in the transient's own operating point, so the osc
  decks stay on the default solver. The divider, the model's fit transients
  and the start-up run use KLU, which gave the same waveforms there.
- Any .if in a deck breaks the order in which the kit's parameters are read
  by ngspice 45 ("Undefined parameter [rrdl]"), even .if (1). The pump bench
  therefore keeps its idle oscillator in the sweep and lock runs, where it
  costs about four times the pump's own load time.
- The pump's spur figure is ill-conditioned: a 2 ns sweep step moved the zero
  crossing by 0.08 ps and spur_dbc by 2.15 dB, so only the mismatch samples
  take the coarser sweep (they print no spur).
- The osc bench's shorter windows read hold_vd_max at ss as 4.25 V against
  4.66 V. The figure is extrapolated from the last two points of the cold
  band 3, which differ by 2.7 MHz, so 0.1 % on one point moves it by 9 %; a
  7 ns settle instead of 5 ns gave 5.09 V. Every other osc figure moved by
  less than 0.5 % or 0.02 V, and the row stays pending on either value.
- A faster form of the jitter bench (a 50-steps-a-cycle tune run, KLU for the
  kick transient, no gmin stepping in the .noise decks) moved the lock point
  by 3 to 12 mV, so the ring ran at 601.8 MHz for N = 15 at ff, and its .noise
  deck at ss hung without gmin stepping. Of it only KLU for the kick transient
  was kept, which leaves every jitter figure unchanged at tt, ss and ff and
  takes the bench from about 9 to 6 CPU minutes a corner.
- With the new detection bias the whole loop deck's operating point at ss
  failed gmin and source stepping, and ngspice's transient fallback at its
  default 100 ns steps over 10 us had not finished after 16 minutes
  (clean-clone run of e769b97). Run directly, a fallback of 1 ns steps over
  1 us finished in about 2 minutes, but a whole loop bench at ss with a
  fallback of 1 ns steps over 2 us then failed its start run ("no two
  feedback edges a reference period apart", signoff sim at ss), so that
  setting was not kept.
- Cause and fix of the entry above. With the pfet-pair amplifier on GN,
  ngspice's gmin stepping failed at every corner on a deck of the bias and
  detection bias alone, and source stepping failed or passed by chance: the
  osc bench at ss passed it with the loop filter taken out and failed it
  with the filter in, and at ss the transient fallback ran for 13 minutes
  here and past its 20-minute limit in CI (osc bench, crossing ss_cold). The
  former nfet-pair amplifier converged by gmin stepping. Breaking the loop
  at GN showed one crossing only, so the circuit has one operating point;
  an ideal current in place of both pfet tails (the amplifier's and the
  opamp's, each a mirror of IRDD) made gmin stepping converge, and a tail
  from an NREF copy or a resistor did not. Fix: a second input pair on GN,
  nfet, 2 uA from NREF, whose output adds to the pfet pair's. Gmin
  stepping then converges on the bias and detection bias at tt, ss, ff and
  three crossings and on the osc bench's operating point at the same six;
  ss, -40 C passes by source stepping, as with the former amplifier. The
  operating point moves by under 1 mV, GN forced to 1.5 V returns to it at
  the three corners and four crossings, and the GN loop's phase margin is
  48 to 70 deg (scratch decks outside the project). The rdd bench's damped
  dead copy and its transient setting were then taken out again (loop_pm
  94.76 / 63.86 / 111.57 deg at tt / ss / ff, signoff sim).
- With the nfet pair the clean-clone run still stopped three benches on the
  transient fallback: the osc bench's -40 C run at ff, 1.71 V with res and
  cap low (past 20 minutes), the divider bench at ff and the loop bench at
  ff (past an hour). On scratch decks the operating point failed only with
  the ring powered at its symmetric DC point and the phase buffers at their
  trip points, or, in the loop deck, with O0P and O0N held apart by .ic, and
  the fallback was slow because the buffers oscillate in it. Fix in the
  benches: the osc, osc_off and divider benches raise the ring's and the
  buffers' supplies from zero in their first 0.5 ns (0.1 ns in the divider
  bench, before its kick), and the loop deck starts its ring by a 20 fC kick
  instead of the .ic. On scratch copies of the osc deck two cold runs (ff
  and ss at -40 C and 1.71 V with res and cap low) still take the fallback,
  which then ends in a few seconds since nothing in the deck oscillates.
- Taking the X boost feed out made the operating point converge more often
  at -40 C, but the opamp then settled slowly after a start: the start-up
  bench at ss, -40 C ended at 542.9 MHz, above the osc bench's band 3 top
  of 509.7 MHz, and the model's settle run still drifted by 10.85 % at its
  end at tt, ss and ff (clean-clone run of e103256). The feed stays.
- The added nfet pair first drew 46.7 uA with EN low at ss (standby bench,
  signoff sim): XR and VBP then sit near VDD, so both input devices conduct
  and carry the pfet mirror's current through the tail node into the GN
  clamp, past the tail switch, while the mirror's output device drives GN
  against the clamp. Fix: a header on the mirror, off with EN low; bias,
  detection bias and ring then draw 1.4 nA / 35 nA / 0.4 nA at tt / ss / ff
  with EN low (single-copy operating point, scratch deck).
- `make setup` installed requirements.txt with pip into the first python3 on
  PATH. With an empty HOME and the distribution's python3 first, which is
  externally managed, pip refused and `make test` stopped at once; CI passed
  only because this machine puts another Python first. `make setup` now makes
  a virtual environment in build/venv, and every target runs with it first on
  PATH.
- The two-run loop bench left no target that ran the whole transistor loop,
  so its model agreement stood only against a settling run with a
  behavioural oscillator and divider. `make loop-whole` runs it at tt; at
  d5e1f2e it locked with a mean error of 30.76 ps against 6.81 ps in the
  settling run, a difference that the settling run cannot show.
- The first clean-clone run with the phase buffer without its cross-coupled
  pair failed in the model bench at tt: the band fit reads each 12 ns window
  on PH0's rising edges with the first one skipped, and band 0 at
  Vd = -0.25 V, now at 318 MHz, left three rising edges in its window. The
  fits now read every rising and falling edge of PH0 in the window, as the
  oscillator bench does.
- The loop bench's first end test took the step as settled once two
  consecutive 20-cycle means lay within 1 % of the step. The loop's settling
  tail (0.48 us) then held the runs to 2.4 us at tt and 2.9 us at ss, little
  short of the 3 us limit. The test now takes 2 % of the step, and the runs
  end 2.0 to 2.2 us after it.
- The loop-gain fit first read each point in a 6.5 ns window. At ff, -40 C,
  1.89 V with res and cap high band 0 runs at 209 MHz, so such a window holds
  1.36 periods and PH0 showed no whole period on either edge for one phase of
  the ring. The windows now hold one and a half periods at 209 MHz (8.5 ns),
  which always gives one whole period on a rising or a falling edge.

2. Ring, detection bias and buffer
----------------------------------

- The ring sat at its symmetric DC point for the whole transient and never
  oscillated. A noiseless transient keeps that equilibrium. The osc bench now
  injects a 20 fC kick (100 uA for 0.2 ns) into O0P at 1 ns.
- First ring sizing (loads 10 um, pairs 5 um) swung only 0.4 V with the tail
  drains at 0.15 to 0.2 V. pfet_01v8 has a threshold magnitude of 0.66 V at L = 0.15 um and
  0.94 V at L = 0.3 um, so the load, pair and tail did not fit in 1.8 V. Loads
  went to L = 0.15 um and 24 um, pairs to 10 um, tails to 24 um at L = 0.3 um.
- With half of the tail current in the feed-forward pair the ring ran at
  3.9 GHz with 0.17 V of swing, and at a share of 0.45 the swing was 0.19 V.
  The V-I converter now keeps the fast share between 0 and about 0.36.
- Control pair sinks fell into triode when VCTP or VCTN went to 0.65 V (source
  at 0.06 V), which made the tuning curve expansive at Vd = -0.5 V and gave
  Kv = 246 MHz/V at N = 13. Pair widened to 40 um and sinks run at 1 uA per
  square, so the sources stay above 0.1 V.
- Detection pair tail sat at 0.09 V and lost 14 uA of the 80 uA total. Pair
  widened from 10 um at L = 0.5 um to 40 um at L = 0.3 um.
- RDD regulation loop with Rz = 10 kOhm and Cc = 4 pF had a gain shelf near
  0 dB from 10 to 100 MHz at ff, and with Rz = 2.5 kOhm it crossed at 44 MHz
  with -206 degrees. The short device's stage sets a pole near 75 MHz, so the
  crossover was moved down: opamp tail 0.5 uA, Cc 5.9 pF, Rz 8 kOhm.
- At ff (1.89 V, -40 C) the detection term drove the fast-tail current to
  zero for Vd below -0.25 V, so band 0 was flat (350.8, 350.1, 349.6 MHz) and
  the bench stopped on a non-monotonic curve. Without detection the ring runs
  0.69x (ss) and 1.63x (ff) of tt at a fixed split, so ff needs a lower fast
  share than tt. The fixed current taken from the fast branch went from 16 to
  12 uA, which raises the tt share to about 0.23, and the bench now reports a
  flat stretch instead of stopping.
- At ff the bands sat 18 % above tt (fmin 332 MHz, overlap -1 %) although the
  detection term had already pushed the fast share to 0.10. The ring frequency
  follows the load replica current over the tail current (R/T) about as
  strongly as the fast share, and the replica sank a fixed 80 uA scaled by
  IRDD. The G1 side of the detection pair now sinks from VBP instead of
  feeding the slow branch, so a fast corner raises R/T and slows the ring.
- Dumping the G1 side of the detection pair to VDD, with the replica copied
  from VBF and VBS, cut the ring current at ff by 12 % but moved f by only
  4 %: at a fixed R/T the total current is a weak lever (+/-20 % of current
  gave +/-4 % of f). The replica copy also dropped R/T at tt to 1.0 and
  raised Kv to 170 to 250 MHz/V. Both were dropped.
- With the share and R/T set for ss, band 3 over band 0 is 1.71 at ss against
  1.91 at tt and 2.02 at ff: a ring that runs near its own intrinsic speed
  gains less from removing band capacitance. Wider band switches did not
  help (1.61 to 1.59). The detection pair was given a 15/85 divider offset
  and part of its G2 side goes to the slow branch, so ss gets less of the
  share boost and its band 0 stays below 320 MHz at Vd = -0.5 V.
- With the corner centres aligned (band 3 at 591, 581 and 626 MHz at tt, ss
  and ff), ff still misses the band midpoint reach (0.58 V) and N = 14 lands
  at Vd = -0.41 V in band 3 with Kv = 245 MHz/V. At ff the ring runs far
  below its intrinsic speed, so its band gaps are about 2 % wider than at tt
  and its curves compress above Vd = +0.3 V. Band 2 tops out at 558 MHz.
  Scaling the measured gaps says that a smaller bit-0 capacitor would only
  move the shortfall to the band 1 to band 2 pair at ff (not simulated).
  Not fixed yet.

- With EN low the detection bias and the ring run at full current. A DC
  sweep of VDD with EN low at tt (plain ngspice, the bench's netlist) held GN
  at 0.69 V, IRDD at 0.66 V and the ring tails at 0.74 V, and the start-up
  bench's ring runs through its whole 10 us supply ramp. The swing-referenced
  loop (XNSW, XNSW2 and the amplifier on GN) holds itself on from its own
  current, and only the bias cell's 5 uA is switched by EN. Not fixed.
- Two power-down forms were tried and not kept. Switches that opened both
  legs of the loop left GN floating at 1.36 V, and at EN the loop latched
  with XR at 26 mV and VBP at 0.17 V, both below the amplifier's nfet input
  range, with the ring at 327 MHz in band 3 (settling run of the model bench
  at tt). Holding GN low and taking the amplifier's load off its supply
  brought the same sweep to 4 nA through bias, detection bias and ring, but
  from that zero start the loop came up in the same kind of state, with the
  ring at 320.6 MHz in band 3 after 1.2 us (same run). The loop has a second
  stable state at high current, which the slow supply ramp of the present
  circuit happens to avoid, so a faster ramp may reach it too (not
  simulated). The reference of the static path must start from zero into
  its one intended state.
- A third form works on the benches run so far and is not in the cells yet.
  With EN low the bias cell lifts IRDD to VDD, which stops every mirror of
  the detection bias and the ring tails, and a clamp holds GN at ground until
  NREF carries current. The amplifier on GN becomes a low-threshold pfet pair
  on a 4 uA tail, which still pulls GN down with XR and VBP near ground, so a
  start with GN forced to 1.5 V returns to the intended point at tt, at ss
  and -40 C and at ff, 125 C and 1.71 V, where the nfet pair stays latched.
  Two start-up devices, off at the operating point, charge GN and the G2
  opamp's Miller capacitor while the loop is empty (the pfet pair alone left
  the opamp 4.5 us to settle at ss). Plain pfet_01v8 at L = 1 um has a
  threshold of about 1.0 V and left the amplifier dead, a weak pull-up
  detector drew 64 uA with EN low, and a clamp on VBP drew 385 uA through
  the replica diodes. Bias, detection bias and ring then draw 0.7 nA to
  1.3 uA with EN low at the corners and crossings (2.1 mA at tt now), the
  operating point from EN lies within 4 mV of the present one at each of
  them, the osc and rdd figures move by at most 0.2 % and 0.5 degrees, and
  the start-up bench's ring stays stopped through the ramp (start-up, osc and
  rdd benches at tt, ss and ff, start-up at two crossings and osc at three,
  run outside CI). The detection bias then starts from zero at EN, so
  settling at tt goes from 0.97 to 1.27 us, and the model's settle run,
  whose 1.2 us limit was set with the bias already running, must be set
  again before the loop, model and jitter benches are run on it.
- The third form is now in the cells. With EN low, bias, detection bias and
  ring draw 2.1 nA at tt, 41 nA at ss and 0.45 nA at ff (single-copy
  operating point in the kit's hsa mode), and the operating point with EN
  high lies within 2 mV of the former one at tt, ss and ff (XR, +4 mV at
  ff, 125 C and 1.71 V). Failures met on the way follow.
- The GN clamp never released at ff, -40 C with res and cap high. One weak
  pull-up (0.42/8 um, about 2 uA at 1.89 V) matched the 2 uA that a
  half-size NREF copy sinks on the bias cell's current alone, so GN stayed
  at 3 mV and the ring ran on the bias cell's current. Fix: two pull-ups in
  series (0.5 to 1 uA) against a full-size copy of the NREF diode.
- Holding the opamp's X node low while G2 charged released X with G2 near
  0.57 V, where 0.35 V was needed. G2 overshot to 1.15 V and the Miller
  capacitor slewed back on the 0.5 uA tail, 2.2 us to settle at tt. Fix: a
  second feed pulls X up while XA is starved (1.35 us).
- After EN fell, VBF and VBS ran down only on their diodes' leakage, so the
  ring ran on at reduced current for 100 to 200 ns. Fix: clamps on VBF and
  VBS. The bias cell's XS recovered on the set resistor's 0.3 us time
  constant and was 29 mV from its off level after 200 ns. Fix: a pfet clamp
  that lifts XS to VDD. Every storage node is then within 10 mV of its off
  level 49 ns after EN falls (X and CZ at ss), so the minimum off time is
  stated as 200 ns.
- A copy without the start-up feed that holds X low (XNCCF) still reached
  598.2 MHz at tt, in 2.25 us, and at ss sat at 270 to 290 MHz for 2.5 us
  and was at 522.8 MHz and still rising 3.7 us after EN (scratch start-up
  deck outside CI). Neither start latched. At ss the frequency still moved
  by 6.5 % in the last 200 ns, so the start-up bench's post script would
  give no figure and its rows would fail there, though start_frequency is
  not turned red by a latched state. The copy was not run on the start-up
  bench itself.
- Scratch decks without signoff's initialisation (ngbehavior=hsa) read the
  ring 1.7 % low at tt and 2.7 % low at ss and hid the rdd bench's failure
  below. Scratch decks now take signoff's .spiceinit.
- The rdd bench's operating point failed at ss with the new amplifier and
  clamps. gmin and source stepping failed, and the transient operating
  point behind them left the dead copy unsettled (G2 at 0.65 V against
  0.96 V), so the loop read -0.8 dB at 10 kHz and had no crossover. The
  single copy converges at every corner. The dead copy's 1 uF on DS and the
  opamp's Miller capacitor form a double integrator that a transient does
  not settle, and rshunt, nodesets and longer transients each cured one
  corner and broke another. Fix: 100 Ohm in series with the 1 uF, which
  damps that loop, and a 10 ms transient operating point at 1 us steps.
  The margin moves by 0.4 deg at tt and 0.3 deg at ss against the bare
  1 uF, and the bench takes about 40 s at tt and 150 s at ss instead of 6 s.
- The start-up bench at ss, -40 C and 1.71 V read 199.4 MHz with a settle
  time of 6 ns. Before the static path has started, the phase buffers
  oscillate on their own near 199 MHz (their self-biased inverters, the
  cross-coupled pair and the input MIMs form a multivibrator) and kick the
  stopped ring nodes by up to 0.11 V, and the steady check stopped on that
  at 0.5 us. Fix: the bench reads the ring across O0P and O0N at 0.2 V,
  where the ring swings about +/-0.45 V. The buffers' own oscillation with a
  stopped ring is not fixed. It ends once the ring runs and drives them.
- The model's settle run, which reads OUT0 over 80 ns windows, stopped on the
  same buffer oscillation with the detection bias now starting from zero,
  and its start check failed the model bench at 365.7 MHz at tt and
  285.0 MHz at ss (clean-clone run of e769b97). Fix: it reads the ring across
  O0P and O0N at 0.2 V, which gave 587.0 MHz settled 1.33 us after EN at tt.
- The four phase buffers draw about 1.3 mA with EN low, through their
  self-biased input inverters (same sweep with the buffers removed: 4 nA).
  Fix: rail switches in each buffer (section 7), 0.9 nA a buffer at tt.
- The osc bench read the ring's frequency on the phase outputs alone. At fs,
  27 C and 1.8 V (db4fd94, schematic) band 3 read 882.6 to 979.3 MHz and
  then 764.7, 373.3, 385.3 and 396.2 MHz as Vd rose, which is the fold that
  the design review of the architecture found at skewed processes (review of
  the oscillator rework). The buffers toggled at a third of the ring. Fix:
  the deck writes the four ring differentials beside the phase outputs, and
  the post script reads both over the same windows and fails every point
  where they differ by more than 1 %. On the same circuits (400abd4) the
  ring differentials at fs rose steadily from 882.7 to 1188.5 MHz in band 3.
  At tt the two readings agree within 0.27 %, and the bench's CPU time is
  unchanged (104 s).
- The reach bench drives one sulmo_d2s, with PH0's load, from a sine of the
  ring's own swing and common mode at band 3's fastest point, and raises the
  frequency until OUT or OUTB misses a cycle. On the circuits of db4fd94
  (400abd4) the buffer followed up to 1492, 910 and 2505 MHz at tt, ss and
  ff, against a fastest ring point (Vd = +0.55 V) of 674.8, 653.6 and
  697.5 MHz. At fs the ring ran at 1210.7 MHz with 94 mV on each node, and
  the buffer followed that swing only up to 704 MHz. The cross-coupled pair
  on the inverter outputs holds its state against an input this small, so
  the buffer slipped cycles like an injection-locked oscillator. Narrowing
  the fast side of the detection could not help, since at fs band 3 ran at
  882.7 MHz already at Vd = -0.5 V. Three changes of the buffer were
  simulated, given in the following table (schematic, reach and osc
  benches).

  .. list-table::
     :header-rows: 1
     :widths: 22 50 28

     * - Change
       - Result
       - Kept
     * - Input inverters 2/4 um, rail switches doubled
       - fs: ring 1288.9 MHz, reach 1827 MHz (+41.8 %). tt: band 0 centre
         6.8 % and band 3 centre 1.8 % lower, temperature_hold 0.5025 V
         against 0.4776 V. fs at 125 C: band 0 flat at 543 to 558 MHz over
         the sweep, three points fail the ring check.
       - no, temperature hold at tt lost
     * - Cross-coupled pair and its headers removed
       - fs: ring 1254.4 MHz, reach 2772 MHz (+121 %). tt: band 0 centre
         6.3 % and band 3 centre 1.8 % lower, temperature_hold 0.523 V.
       - carried into the next
     * - As above, with the ring's MIMs trimmed: fixed 11.27 um, bit 0
         5.46 um, bit 1 halves 6.00 um, band 0 4.40 um
       - Trims of 0.5, 0.7, 0.85, 1.0 and 1.3 times a first estimate gave
         temperature_hold at tt of 0.448, 0.467, 0.491, 0.513 and 0.524 V.
         At ff
         0.5 gave 0.652 V and 12.6 % overlap, and 0.7 gave 0.613 V and
         14.7 %, so 0.7 is kept. Figures in the next entry.
       - yes

- With the third change (e736874, schematic) the buffer follows the ring's
  own swing up to 3518 MHz at tt and 2772 MHz at fs, against a fastest ring
  point of 680.9 and 1271 MHz. The osc bench at tt gives fmin 292.1 MHz,
  fmax 670.1 MHz, overlap 35.52 %, midpoint reach 0.3505 V and
  temperature_hold 0.4672 V (291.0, 665.1, 32.9, 0.3593 and 0.4776 on
  db4fd94), at ss 283.3, 675.9, 52.93, 0.2542 and 3.717 (285.5, 644.7,
  49.92, 0.2623 and 5.271 in the CI run of a66d9aa) and at ff 312.5, 674.4,
  14.71, 0.4514 and 0.6133 (301.5, 688.6, 12.13, 0.4525 and 0.6062). The
  phase spacing at tt is 0.93 deg (0.95), and over the ten mismatch samples
  10.88 deg at three sigma (19.97), since the pair doubled the buffers'
  share of the spread. The start-up, divider, rdd and standby benches at tt
  are within 0.5 % of their former figures. Without the pair the buffer no
  longer oscillates on its own with the ring stopped (scratch deck of the
  buffer alone at ss, -40 C and 1.71 V: one edge at power-up in 300 ns,
  against about 180 MHz with the pair).
- At the four crossings (signoff/sulmo_crossings.toml, e736874) the ring
  check passes at every point, with at most 0.33 % between the ring and
  the phase outputs. Against the CI run of a66d9aa, fmin moves from 216.6,
  296.0, 407.0 and 201.5 MHz to 218.7, 305.0, 406.6 and 208.3 MHz (ss cold,
  ff hot, ss rc low, ff rc high), fmax from 509.3, 676.3, 868.3 and
  489.4 MHz to 517.2, 660.2, 897.0 and 478.4 MHz, overlap from 37.38, 31.5,
  49.97 and 10.36 % to 41.28, 31.75, 53.57 and 11.85 %, and the temperature
  hold from 5.271, 0.6012, 5.09 and 1.49 V to 3.717, 0.6088, 5.323 and
  1.563 V. The rows missed there stay missed, and band 3 at ff rc high
  ends 11 MHz lower. The start-up bench's final frequency at the crossings
  moves from 482.8, 603.7, 783.4 and 441.1 MHz to 486.9, 588.4, 795.8 and
  430.3 MHz, each still above its 400 MHz limit.
- At fs the corner's own run and the -40 C run pass the ring check at every
  point, but the 125 C run fails at its first point (band 0, Vd = -0.5 V):
  the phase outputs read 543.9 MHz and the ring 533.0 MHz. The ring starts
  near 660 MHz there and is still slowing through the first window, from
  1.52 to 2.04 ns a period, and the phase outputs follow it edge for edge
  about 0.3 ns later, so the same window holds different periods. The
  detection cannot correct a skewed process (design review of the
  architecture, review of the oscillator rework), and at fs band 0
  starts at 585.0 MHz, so 320 to 600 MHz is not covered there. Both wait for
  a static path whose reference follows neither the pfet threshold nor the
  sheet resistance.

3. Bias, detector, pump and filter
----------------------------------

- sulmo_bias drew 35 to 100 uA with EN low. The amplifier inputs sat at VDD, so the pair
  joined its mirror load to the VGN clamp and the load mirror fed it. Fix: the reference divider
  is switched at its top, so VREF falls with EN, the pair turns off, and the off current is
  0.3 to 15 nA.
- sulmo_bias took 1.1 us to settle after EN. The 1 pF Miller capacitor had to swing 1.6 V on a
  tail current that is itself mirrored from the start-up level. Fix: 0.5 pF, a 4.8 uA tail,
  L = 2 um sinks (smaller VGN load) and a stronger start-up injector. It now settles to 1 % in
  0.2 to 0.37 us.
- sulmo_cp first cut lost 5 to 13 % of its current, and the loss changed with the code. Weak-inversion
  sources shared one fixed switch, whose 7 mV drop cut their Vsg. Fix: one switch for each bit, scaled
  with it, and always-on replica switches under the reference diodes.
- SKY130 binning is fatal for some multi-finger devices (pfet w=4 nf=4 l=2, nfet w=6 nf=3 l=2:
  "Pclm is not positive"). Fix: repeated unit instances, no nf, in the pump.
- sulmo_pfd gave a minimum pulse of 480 ps. The clear ran through five gates, and Q waited for a
  slow n2. Fix: one AND-OR-invert clear stage with EN folded in, and stronger n2 and QB gates
  (236 ps at tt).
- sulmo_pfd cleared the later flip-flop 20 ps early, because its QB was only partly discharged.
  That put a step into the gain at zero phase. Fix: a stronger QB pull-up, so n2 times the clear
  on both sides (10 ps left).
- sulmo_cp in the PFD transient: the switched source nodes swing by 0.36 V and kick the gate
  lines through Cgs, and VBP moved by 0.14 V within a pulse. The CMFB acts only while a source
  conducts, so its authority was too small against the P and N tail charges, and the common mode
  ran off. The 5 pF decoupling on each bias line and the always-on long-channel units help, but the
  issue is not closed. The common mode still drifts to 1.08 V in 1 us at tt, and Vd ramps at half
  the expected rate.
- sulmo_cp second version, CMFB: the common mode sat 4 mV low at Vd = 0 and 22 mV low at
  Vd = +/-0.55 V. The pfet loads of the sensing pairs sat 0.2 V off the gate of the p correction
  sources, and the pair with the 0.6 V input starved its tail (0.06 V). Fix: loads sized for the
  Vsg of the correction pfets, 40/0.5 inputs and 16/2 tails. The shift is now 6 mV at +/-0.55 V.
- sulmo_cp second version, CMFB: the integrating loop rang at 1.8 MHz and took 1 us to settle.
  The gate capacitance of 4/8 correction pfets on CY put a pole onto the RZ-CZ zero. Fix:
  2/4 correction pfets, RZ = 130 kOhm and CZ = 1.8 pF (no ringing).
- sulmo_cp second version, CMFB: a bench .ic on VCTP and VCTN holds the common mode at the
  operating point, so CY integrated to its rail and the common mode overshot by 35 to 39 mV for
  0.3 us after release. Fix: a 1 MOhm leak from CY to CX, with the pair fix above. A start from
  Vd = 0.5 V now dips by 19 mV at most, and UP held high at code 15 moves the common mode 6 mV.
- sulmo_cp second version: code 31 gave 11 % less current. The bit-4 switch (1/0.15) could not
  pass 38 uA with its source at 0.8 V, so the DAC pfets fell into triode. Fix: code switches
  1, 1, 1, 2 and 4 um wide (code 31 now 2.5 % low at tt).
- sulmo_cp second version: 8/8 correction sources put 31 nA of differential current into the
  filter at Vd = 0.55 V, and at 1.2 uA the random part was 11 nA (one sigma, 10 seeds). Wide
  devices in this kit have a low output resistance. Fix: 2/16 n and 2/4 p devices at 0.6 uA,
  which give 5 nA at tt (7 nA at ff) and 7 nA one sigma.
- sulmo_cp second version: a 2/2 pfet gave 1.26 times a quarter of the 8/2 reference, and a
  width trimmed at tt spread by +/-6 % over corners. Fix: LSB units of W = 4 and L = 4.12, within
  1.2 % at tt, ss and ff.
- sulmo_cp, open: PRE shorts VCTP to VCTN, but the 30 pF filter capacitor discharges only through
  the two 10 kOhm resistors (0.6 us at tt, 0.7 us at ss). After 1 us of PRE from Vd = 0.5 V the
  outputs agree within 1 to 9 mV, yet Vd returns to 54 to 150 mV on release.
- sulmo_cp second version closes the common-mode drift above. The output sources never turn off
  and are steered to dump nodes held at VCTP and VCTN by 5 uA followers, and an integrating CMFB
  trims a pair of always-on 0.6 uA correction sources. In the PFD transient with sulmo_bias and
  sulmo_lf at code 15 the common mode stays within 7 mV of VDD/2 over 3 us at tt, ss and ff.

4. Divider
----------

- The divider bench aborted at ss with "Timestep too small" at exactly the stop
  time. The stop time was a whole number of maximum steps, so rounding left a
  last step of about 1e-23 s. Fixed by stopping half a step off the step grid.
- Edge measurements on wrdata output raised "time does not increase strictly".
  wrdata prints eight digits, and the sub-femtosecond steps ngspice takes near
  an edge print as repeated times. Fixed for every bench in the runner, which
  now has ngspice print twelve digits.
- A development run of the divider at 1.5 GHz (pulse period 0.6667 ns) aborted
  with "Timestep too small" part way through. The pulse breakpoints drifted
  against the step grid. Rounding the period to 1 fs cleared it. The cell itself
  counts right up to 1.7 GHz at ss and miscounts (9 for N = 8) at 1.8 GHz.
- At the two cold crossings the divider bench reported 2 and 1 count errors.
  Every FB period in the waveforms counted exactly N, and the errors were
  the post script's missing-period rule: the 182 ns and 322 ns runs held 11
  FB periods only with the ring at 550 MHz or faster, and it ran at 516 and
  514 MHz there. The runs are now 222 ns and 390 ns, enough down to 450 MHz.

5. Duty-cycle corrector
-----------------------

- A gate-delay edge adjuster cannot hold the range of +/-14 % and the step of
  0.35 % with 7 bits. That needs the step to spread less than 1.59x over the
  corners, and a gate delay spreads about 2x. A poly RC delay still spreads
  about 1.5x (res_high_po and MIM both high at ss). Fix: the driver closes a
  loop on its own output, and the code sets a ratio of pump currents.
- Threshold shifting by extra legs stacked with the slicer inverter moved its
  threshold only from 0.79 to 0.96 V, which gave 15 % of duty range. Fix: VC
  steers current into the ramp node through a pfet and an nfet, which moves
  the ramp level against a plain inverter threshold.
- Pump legs switched at their sources left the sources floating for part of
  the half period, so the current ratio smeared and the duty sat 8 % low.
  Driving the sources to the far rail then injected the channel charge of the
  long mirror devices into VC, and the duty stuck at 33.7 % for every code.
  Fix: the dac runs all the time and is steered at cascode drains.
- A lone pfet switch from the cascode drain to VC was off near VC = 0.7 V, so
  the source half did not reach VC. Fix: transmission gates to VC.
- Binary weights drawn as one wide device, or with nf, took other model bins:
  nf = 4 and nf = 8 gave 30 to 70 % less current per finger than nf = 1.
  Fix: every weight is built from repeated identical unit devices.
- With the LSB as a stack of four units and weight 2 as a stack of two, body
  effect left the low bits 0.3 LSB short and the MSB step came to 0.49 % at
  tt. Fix: the unit is two LSB, only the LSB is a stack of two, and the MSB
  step is 0.29 % at tt and 0.30 % at ff.
- The first detector swapped G1 and G2 behind the phase generator. Its own
  crossing error (1.8 % of duty) reversed with the duty term, so swapping
  cancelled nothing. Fix: the swap selects CLK or its inverse ahead of the
  phase generator. The residual is the pulse distortion of one inverter.
- A detector tail gated by RST started each window by draining its source
  node into whichever side was on, which read as an offset of up to 0.5 %
  that moved with the phase of the RST edge. Fix: bias and tail run through
  reset, and the window is 100 ns instead of 32 cycles.
- A NAND latch hung directly on the StrongARM outputs loaded the two sides by
  its own state and gave 5 mV of hysteresis. Fix: equal inverters isolate OM
  and OP, followed by a NOR latch.
- An 8 um2 input pair gave an offset sigma of 5.5 mV over 10 mismatch samples,
  against 7.2 mV for 0.3 % of duty at 3 sigma. Fix: 48 um2 input pair and
  longer latch devices, 1.97 mV.
- The current-ratio driver of the entries above met its range and step, but
  its 382 devices made the closed-loop run far too slow. It was replaced by a
  duty-locked driver with an R-2R code ladder and 26 devices, whose own
  failures follow.
- A passive duty loop (OUT and the code ladder summed on VC through resistors,
  VC setting the slicer level) tracked the code well, but the duty at mid code
  ran from 46.9 % at ff to 54.8 % at ss. VC sits at the slicer's switching
  level, and to first order the duty equals that level over VDD. Fix: a
  degenerated four-transistor integrator holds the summed average at VDD/2.
- A 2.4 ns ramp (30 kOhm, 76 fF) at 600 MHz swung only 0.3 V, so the slicer
  gain was near 5 /V at tt and too steep to measure at ss. Fix: a 0.5 ns ramp,
  which swings most of the supply and brings the gain to 0.8 to 2 /V.
- With 1 pF of integrating capacitance and a 10 uA tail, the integrator slewed
  at 10 mV/ns and a code step of 64 was not settled after 80 ns. With 0.2 pF
  and a faster pair the loop rang at ss with a 20 ns period, because the
  slicer gain at ss is 2.5x that at ff. Fix: 1 pF with a degenerated
  pair at 18 uA, and the filter and coupling poles cut to 0.5 to 0.7 ns.
- The R-2R ladder with 1 kOhm switches and plain 2R legs gave a mid-code step
  of 0.17 % against 0.30 % elsewhere (0.57 LSB), because the termination and
  series resistors lacked the switch resistance. Fix: switches widened to
  380 Ohm, series resistors lengthened by half of that and the termination by
  all of it. The mid-code step is then 0.31 %.

- With EN low the DCC drew 116 to 144 uA. The detector's bias ran through
  reset, and with its input stopped the duty-locked driver settled at mid
  rail and oscillated at about 52 MHz. Fix: EN cuts the detector's bias
  resistor at its top and grounds its mirror, and in the driver EN holds the
  input at a rail, drives every ladder leg low through a NOR with its bit,
  switches off the VDD/2 reference and holds VC at VDD. It now draws 3.5 nA
  at tt and 0.14 uA at ss, and the duty with EN high moves by under 0.01 %
  (scratch deck at tt, 600 MHz through a clkbuf_4).
- The new switches of the driver leak 5.4 uA of the 7.8 uA that the DCC
  draws with EN low at ff, 125 C and 1.71 V, mostly the 16 um leg-enable
  pfets held off beside an on bit pfet. Not fixed, since the standby row
  names the three sign-off corners and the edge-adjust rebuild removes the
  ladder. hvt or narrower switches would cut it.
- The standby bench's DC point did not converge at ff. The divider's latches
  with a static clock allow several DC solutions, gmin and source stepping
  failed, and the transient's own operating point had not finished after
  10 minutes. Fix: its clock and modulus lines are seeded low by .nodeset with
  300 iterations a step, and the DC current is read at the transient's first
  point. The comparator's output latch also rests at its metastable point
  after the DC solve (26 uA at tt for about 2 ns), so standby_ua averages the
  supply current from 25 to 100 ns and the whole average is printed beside it.

6. Oscillator at the crossings
------------------------------

- A replica amplifier that forced the ring swing to a fixed fraction of VDD
  either cut off the load's bias pfet when hot (0.9 V target) or ran the ring
  at a small swing with an erratic frequency (0.35 VDD). It was dropped for a
  ring reference current of (VDD - VBP) over a resistor, which follows the
  replica's swing.
- With a fixed reference current the ring ran 18 % faster at 125 C than at
  -40 C at tt, because the pfet load's source-gate voltage falls when hot.
  Three quarters of the reference now follow the swing, which brought the
  drift to 6 to 8 % at tt and ff. At ss and -40 C the ring still runs 16 to
  21 % slow, since its tails sit at 0.08 V at 1.71 V. Not fixed.
- At ss, -40 C and 1.71 V the V-I pair tails sat at 0.15 V and the ring tails
  at 0.08 V. Low-threshold V-I pairs lifted the V-I tails to about 0.21 V.
  The control sinks still fall to 0.04 V at Vd = +/-0.5 V. Not fixed.
- Band overlap at ff fell to 8.1 %, because bands 0 and 1 lay too far apart. A
  third band capacitor switched in only in band 0 (the NOR of B1 and B0) and a
  larger bit-1 capacitor brought it to 12.5 %.
- The ring still follows 1/(R C) at the crossings of resistor and capacitor
  corners (+38 % with both low, -29 % with both high). A current that tracks
  the capacitor corner exactly cut this only to about 8 %, because about 40 %
  of each ring node's capacitance is device capacitance. A switched-MIM
  reference at transistor level settled in 1.3 us and raised band 3 at ff,
  -40 C with both high only from 431 to 459 MHz, and its settling would have
  lengthened every bench built on the oscillator. Not adopted.
- The loop's bandwidth at ss, -40 C and 1.71 V with res and cap high was
  0.608 MHz at N = 11 and 0.664 MHz at N = 9 against 0.8 MHz (loop_gain
  bench, signoff sim on the cells of c0eda05). The bands sit 17 to 19 % low
  there, so the odd ratios lock at Vd = +0.28 to +0.34 V, where Kv had fallen
  to 58.6 and 65.5 MHz/V: the control sink on the low input leaves
  saturation above +0.3 V, and in the middle of the range the cold ring
  moves less per unit of control current, since its swing is wider and its
  static currents are a third larger. The pump also gave 7.8 % less than
  code x unit at code 8 and 12.5 % less at code 15 there. Three mends were
  simulated (signoff sim of loop_gain, osc, rdd and startup on the cells of
  0f853d5 with each applied):

  - The pump's references drain-regulated by two small amplifiers, so the
    bias sink and the p-side copy work at their references' drain voltage,
    and low-threshold code switches: every code from 1 to 31 within 1.8 %
    of the target at ss, -40 C, bandwidth 0.658 to 1.159 MHz there. Not
    enough alone, and with the kept V-I change below it lifted bandwidth_high
    at ss from 2.39 to 2.47 MHz against 2.5. Not kept.
  - The slow half of the V-I control pair as two 40/0.5 um devices, about
    70 mV less Vgs, so that its sink stays saturated to Vd = +0.5 V while
    the fast half keeps the steep band bottoms that give the cold overlap,
    with a third of the degeneration as n+ diffusion: 0.7915 MHz at N = 9,
    ff_hot_low_supply down to 0.846 MHz, and temperature_hold at tt
    0.4688 V. Not kept.
  - The degeneration as two 0.5/178 um n+ diffusion resistors, 83 kOhm at tt
    against 92.5 kOhm of res_high_po, whose larger temperature coefficient
    raises the control increment by 24 % at ss, -40 C and lowers it by 6 % at
    ff, 125 C, 1.71 V: 0.873 to 1.197 MHz at ss, -40 C, bandwidth_high at
    ss 2.391 MHz, 0.854 MHz at ff_hot_low_supply, temperature_hold at tt
    0.4337 V. Kept. A single 1 um device put 0.46 pF on each source of the
    pair, which then lagged the benches' Vd steps, and band 1 at ss read
    335, 234 and 353 MHz on three points.

  The pump's shortfall at ss, -40 C stays, and is listed in signoff/pending.
- The first rdd bench printed a phase margin of 456 degrees: the phase was
  unwrapped through the region below a few kHz where the 1 uF that holds the
  short device's drain at AC ground no longer holds it. The sweep now starts
  at 10 kHz and the crossover phase is wrapped.
- With the n+ diffusion degeneration the rdd bench read a crossover of
  106 MHz at ss, -40 C and 1.71 V. Gmin and source stepping fail there, so
  ngspice finds the operating point by a transient, and the 1 uF that held
  the dead copy's DS at AC ground to VSS left that copy at DS = 1.51 V with
  its currents out of balance. The 1 uF now goes to a copy of a third,
  unexcited detection bias's DS, so it carries no charge while the
  operating point is found: 101.21 degrees at that crossing (101.23 on the
  former degeneration), and unchanged figures at tt, ss, ff and the other
  crossings.

7. Phase buffers
----------------

- The plan's 11 um / 22 um output stage moved one loaded pin by 1.4 degrees
  (0.29 ps/fF), because its slow predriver edge limited the drive. A chain of
  three inverters with a 42 um output pfet brings it to 0.9 degrees.
- A 3 um / 6 um predriver on the input inverter's output slowed the ring by
  1.2 % through the input inverters' Miller capacitance. The first stage stays
  at 1 um / 2 um and OUT is taken from the BP side.
- A minimum-size cross-coupled latch between the two input inverters doubled
  the spread of the phase spacing under mismatch, and larger latches were
  worse. It was removed.
- The feedback resistor biases each input inverter to the mean of its own
  output, not to its trip point, so a trip offset becomes a duty error of
  about the offset over 2.6 V. This gives a sigma of about 1.7 degrees of
  spacing from the buffers alone. Not fixed, since a larger or differential
  input stage changes the ring's load.
- Under mismatch the ring at Vd = 0 in band 3 ran anywhere from 308 to
  1251 MHz over ten samples at tt, and some samples lost the phase order, so
  the phases bench measured only 4 of 10 samples. The detection path turns a
  few millivolts of offset into a large share of the V-I converter's
  steering. An operating-point deck of sulmo_bias and sulmo_rdd alone at
  Vd = 0, run over the same ten samples, gave a fast tail share of 0.194 to
  0.322 (sigma 0.044) against 0.268 at tt, 0.305 at ss and 0.199 at ff, so
  mismatch spans more than the corners do. Nearly all of it comes from the
  short detection device (0.45/0.15 um, about 50 mV of threshold sigma once
  the kit's narrow and short factors are applied). The operating point of
  the phases bench's own netlist, with both copies in each of the ten
  samples, gave a sigma of 0.053.
- A single wider short device (3/0.15 um, with the long device at 40/2 and
  the two mirrors at 133 uA) cut that sigma to 0.017 but also halved G2 - G1
  from ss to ff (0.050 V against 0.105 V), because the kit scales the corner
  shift of the threshold by the same narrow and short factors as its
  mismatch. With the offset divider centred again at tt (XRA 11.9 um, XRB
  88.1 um) the shares were 0.260 at tt, 0.284 at ss and 0.220 at ff, which
  would have cost the correction about 40 % of its span. Not adopted.
- Eight separate 0.45/0.15 um short devices and eight 6/2 long devices, with
  the mirrors at 160 uA, keep the shares at tt, ss and ff within 0.0002 of
  the single pair and give a sigma of 0.018 (0.5 mW more). The phases bench
  (`signoff sim`, tt, ten samples) now measures all ten samples, with band 3 between 424 and 752 MHz. The
  short devices still give most of the share's sigma (about 0.017 by
  themselves), then XPFD/XPFO (0.007), XPNREF/XNNREF (0.005), the detection
  pair and its tail (0.005) and XPSD/XPSO (0.003).
- The spacing error under mismatch is still 2.7 to 14.4 degrees a sample
  (16.8 degrees at three sigma). Band 0 shows nearly the same error as band 3
  in each sample, although its frequency is 40 % lower, so it comes from
  mismatch between the ring's stages and buffers rather than from the
  detection. Not fixed.
- A 20 ps maximum time step gave +/-0.15 degrees of edge noise. The bench uses
  10 ps in band 3 and 17 ps in band 0.
- At the two cold crossings the phases bench failed to measure, because its
  56 ns and 94 ns runs held fewer than the 27 cycles the post script needs
  (band 3 ran at 437 MHz and band 0 at 232 MHz at ff, -40 C with res and cap
  high). The runs are now 80 ns and 140 ns, enough down to 350 and 200 MHz.
- The start-up run at ff with trap took about 12 Newton iterations a step and
  rejected a quarter of its steps, and ran past 20 minutes. It uses gear.

- Rail switches on the input inverters alone left the cross-coupled pair
  holding BP and BN complementary with EN low, so one 42 um output pfet was
  held off and the buffer leaked 96 nA at ss. Fix: hvt headers on the pair's
  pfets and clamps that hold AP and AN low, so every node rests at a rail.
- Switches in series with the self-biased inverters cut their gain. At
  4/8 um the buffer delay went from 376 to 411 to 431 ps at tt and at 8/16 um
  to 393 to 397 ps. Fix: 32/64 um switches, 376.3 ps.
- The same clamp on BP added 5.6 ps of delay, and 1.1 ps of PH0 to PH4 skew
  when placed on one side only. It sits on AP and AN instead (1.3 ps), at the
  cost of about 0.17 % of ring frequency in every band.
- Standard-threshold pfet headers leaked 85 nA a buffer at ss. The headers
  are hvt (19 nA).
- Adding devices to a block changes the mismatch that every later device
  draws. The old buffer with its new devices wired inertly went from 16.81 to
  23.79 degrees at three sigma over the ten samples, and the new buffer gives
  23.74 on the same draws. Circuit changes under mismatch are compared on a
  netlist with the same instances.

8. Detector, pump and loop model
--------------------------------

- Trapezoidal ringing on the zero-volt probe currents of the pump bench gave
  up to 0.8 fC of error a cycle, so the charge did not rise steadily with the
  offset. The sweep and lock runs use gear with reltol 1e-4.
- Under mismatch the operating point left the floating filter at Vd = -1 V,
  the dump followers sat 138 mV off and one sample read -83 ps. The bench sets
  VCTP and VCTN to VDD/2 by initial conditions.
- In the deck's control script, compose read "-200e-12 -150e-12" as a
  subtraction. Negative values are now in parentheses.
- The single PRE switch was about 1.8 kOhm at ss. Four units bring it to about
  0.5 kOhm, but the filter still decays with a 0.82 us time constant, so PRE
  needs 3.3 us at ss to bring Vd from 0.55 V to 10 mV. BIAS lasts 140 REF
  cycles (3.5 us).
- The detector's gain near lock is about 1.27 times Icp (1.24 to 1.28 over the
  corners) and falls to 1.0 beyond +/-150 ps: the later flip-flop's pulse
  shortens by about 25 ps as the offset grows. Weaker reset-gate pull-ups, a
  two-inverter reset delay and wider pull-down stacks did not remove it. Not
  fixed; the pump bench prints the gain.
- Within 2 ps of zero charge the linear charge is near the charge error, so
  one sample showed a false dead zone of 1.5 ps. Offsets that close are not
  judged.
- The logic bench's FB-aligned case first let the count-edge fault through,
  because the loop driver placed every FB edge after its REF edge. A 1 ns
  look-ahead lets FB edges fall on either side of REF.
- busy read low for half a REF cycle after reset, inside EN's off time: the
  reset synchroniser releases on a rising REF edge and the sequencer left
  reset with busy at 0 until the next one, so a check of busy at every
  falling REF edge of an EN-low interval failed the one-cycle reset case.
  busy now resets to 1, since reset starts the off time in IDLE.
- A DCC model whose detector offset was added before the swap's sign could not
  be cancelled by the swap. The swap now reverses the duty error and leaves
  the detector's own offset in place, as the circuit does.
- The ring took 547 ns to settle from EN at ss (237 ns at tt), overshooting to
  644 MHz, so the model's 0.6 us start-up deck was too short. It runs 1.2 us
  and judges window means.

- The loop bench set its preset and the REF placement from a free-running
  frequency measured at pump code 0 from a cold ring start. At code 15 the
  ring starts differently and runs 0.6 to 1.7 % slow in its first cycle, so
  the step fell on an unsettled ring and the model disagreed by 33 % at tt and
  50 % at ss. A two-cycle run-in at the loop's own code now comes before the
  step, and the model starts from the measured state at the step edge.
- The short transistor run of the two-run form judged the correction sign
  from Vd before the first REF edge against its mean over the last cycle.
  When the loop overshot, Vd ended below its start although the correction
  was right, so it printed -1. It is judged on the first cycle's error
  decline, less the ring's own drift.
- Device bypass in ngspice silently ran the ring at 262 MHz instead of
  599 MHz in the loop deck. It is not used. With the default trtol at 50 steps
  a cycle, ff rejected 22 % of its time points; trtol 20 halves the Newton
  iterations at tt.
- Clearing the detector by initial conditions on its outputs alone left its
  internal nodes inconsistent, and DN set 0.18 ns into the run at tt. The
  bench checks DN at 2 ns and clears it with one early REF pulse.
- On a machine whose cores ran the decks at half the speed, the whole
  transistor run of 3 us took 42.8 CPU minutes at tt and 39.3 at ss, over the
  30-minute bound, and the two-run form at ff still took 37 minutes. Each
  run-in of the whole deck at ff cost about 10 minutes: at a 33 ps maximum
  step the deck at ff and -40 C took 13 Newton iterations a time point and
  rejected 13 % of them. The step is now 25 ps (6.5 iterations, no
  rejections), every corner uses the two-run form, and the preset correction
  moves the run-in edges by the ring's period instead of running the run-in
  again, since the short run measures its own start.
- The first form of that shortcut kept the detector's clearing choice from
  the run-in at the curve's preset. At ff the DC point at -0.134 V left DN
  set and the one at the moved preset, 20 mV away, did not, so the short
  run's check of the detector stopped the bench (clean-clone CI run of
  a8ad066). The detector's start is now found again at the moved preset.
- The detector check at the preset now pauses the start run at 2 ns and
  turns the clearing pulse on through a gated source, so it costs no
  operating point of its own. One whole-deck run for both the run-in and the
  short run was tried from the unmoved preset, but there the whole deck runs
  at 597.1 MHz (tt), 598.7 MHz (ss) and 598.1 MHz (ff), which fails the
  short run's 1 MHz start check at every corner, so the two runs stay. A
  100 ps step in the settling run moved step_error_pct at tt by 5.8 points,
  and cutting the 3 us settling record at 2.5 us moved phase_error_ps at tt
  from 6.87 to 0.37 ps, so the settling run keeps its 50 ps step and its
  length. At ff a 33 ps step of the
  whole deck again took more Newton iterations than 25 ps, so only tt and ss
  run at 33 ps.
- The loop bench's short run at ff ran 45 minutes without ending in a
  clean-clone run of e743fc8 here, and the CI run of 161d21a (the same
  benches) failed after 91 minutes, which fits the bench's 60-minute limit
  there. At its preset (0.8856 V and 1.0044 V on the filter) Newton, gmin and
  source stepping failed on the whole deck's operating point, and ngspice
  fell back on its 10 us transient of the running loop from zero state.
  The same deck converged in seconds with its preset 4 mV either way, and
  scratch sweeps of the start, run-in and short decks at the three corners
  found 1 failure in 84 runs as written and 1 in 84 with a 1 Tohm shunt on
  every node, at different presets. A run of the loop deck that falls back is
  now stopped at ngspice's note and started again with that shunt, then with
  300 Gohm (at most 3.3 pA a volt); with neither it fails.
- The whole transistor loop at tt settled 32 ps late between the pins REF
  and FB after 3 us, and 36.7 ps after 6 us, where the pump bench gave
  0.94 ps. The detector's two input buffers are equal, but in the loop deck
  REF reaches its buffer through 50 Ohm and 0.5 pF with 401 ps edges (10 to
  90 %) and FB comes from the divider with 134 ps edges. The first inverter's
  delay grows with its input's edge time, so RCK follows REF by 124 ps and
  FCK follows FB by 90 ps. The loop aligns the gates, where the error
  settles at 2.7 ps, so the pins carry the 34 ps difference. The pump
  bench drives both inputs through the same RC, so it hid the skew: with FB
  at 134 ps edges the same sweep places zero charge at 33.2 ps between the
  pins and 1.9 ps between the gates. Not fixed. The skew follows the REF edge
  time, which the board sets. The loop bench now judges the phase error on
  RCK and FCK, where the pump bench and the edge model also describe it, and
  prints the pins' figure and the skew beside it.
- The same run's error rose from about 20 to 40 ps between 1.5 and 3 us. It
  is the tail of the loop's own settling from the 1 ns step (time constant
  0.48 us at the gates, which the edge model shows too), and FB's buffer
  delay fell by 3 ps as the error crossed zero. The filter, the common mode,
  the detection bias and the free-running frequency (600.45 MHz within
  0.04 MHz) did not move. The error at 3 us was 4.7 ps short of its settled
  value, which holds within 1 ps from 3 to 6 us.

9. Jitter
---------

- The first jitter estimate was 581 ps at tt against 15 ps. 99 % came from
  flicker noise of the detection bias reaching the ring's tails: the short
  detection device and the VBF and VBS diodes. The ring's own tails (L =
  0.3 um) set 60 to 65 % of its own phase noise, L(1 MHz) of about -86 dBc/Hz
  at 600 MHz against a -97 dBc/Hz line.
- At ff and -40 C the kit gives a NaN channel noise for the fully-on band
  switches (nfet_01v8 at Vds = 0). The jitter bench leaves out that one
  generator and names it in its log.

10. Attempts on rows still missed
---------------------------------

Each attempt below was simulated on the schematic with estimated wire loads,
at tt unless named. A quick deck (.noise of sulmo_rdd at the N = 15 lock
point, closed through the nominal loop) ranked the jitter attempts and agreed
with the jitter bench within 4 %.

.. list-table::
   :header-rows: 1
   :widths: 12 40 28 20

   * - Row
     - Attempt
     - Result
     - Kept
   * - jitter
     - Differential low-pass ahead of the detection pair, 2 x 49.5 kOhm
       res_high_po and a floating 10 pF MIM (1 us).
     - 341 to 173 ps at N = 15 by the quick deck
     - carried into the next
   * - jitter
     - Ring tails 80/1 um with VBF and VBS diodes 10/1 um (11x gate area).
     - 169 to 101 ps, but band 3 tops out at 575 MHz and overlap falls to
       -0.8 % at tt
     - no
   * - jitter
     - VBF and VBS diodes as four repeated 3/0.3 um units with matched
       mirrors, so the tails see the same bias at four times the diode
       current.
     - 176 and 109 ps (N = 8 and 15), range unchanged
     - carried into the next
   * - jitter
     - 8 us detection filter (2 x 201 kOhm, 20 pF) bridged by a start-up
       timer, the detection bias off until EN.
     - jitter bench 160.9 ps at N = 8 and 103.6 ps at N = 15 (tt), range
       and rdd margin unchanged; start-up at ss still moving 5.8 % at the
       end of the run, because the detection opamp starts cold and slews on
       0.5 uA into 5.8 pF
     - no, start-up at ss fails
   * - temperature_hold
     - Every ring tail doubled by a repeated instance, diode current halved,
       for headroom at ss and -40 C.
     - band 3 at ss, cold over hot 0.847 to 0.82; headroom is not the cause
     - no
   * - temperature_hold
     - Ring tails at L = 1 um.
     - hold_vd_max ss 4.58 to 0.68 V, tt 0.489 to 2.14 V, ff to 30 V
     - no
   * - temperature_hold
     - Temperature term in the detection offset (res_generic_nd against
       res_high_po in the divider).
     - band 0 at ss, cold over hot 0.79 to 0.81; tt 1.06 to 1.31
     - no
   * - crossing rows
     - The 63 kOhm swing-referenced resistor replaced by a 0.4 pF MIM
       switched at 40 MHz from REF (non-overlapping phases in sulmo_rdd,
       1.6 pF hold on XR, sample and hold ahead of the amplifier).
     - osc bench at tt: no tuning curve. The reference loop swung XR by
       0.5 V and the ring between 218 and 422 MHz, then latched with the
       ring at about 2 GHz. Without an initial condition the operating
       point itself is the latched state.
     - no
   * - crossing rows
     - The same 0.4 pF MIM dumped each REF period through a low-threshold
       common-gate pfet whose source ends at VBP, into a level-shifted nfet
       diode (CD held 0.25 to 0.7 V below VBP) and a two-section 50 ns filter
       ahead of the mirror into IRDD. The osc bench starts 1500 ns ahead of
       its first point, because the operating point carries no switched
       current and the detection loop re-settles from it.
     - tt: centres 335, 408, 496 and 577 MHz, fmin 286.4, fmax 651 MHz,
       hold 0.38 V. ss, 125 C, res and cap low: fmin 368.3 MHz, hold
       2.05 V. ss, -40 C: fmax 526.8 MHz, hold 14.7 V. ff, -40 C, res and
       cap high: fmax 510.9 MHz, overlap -11 %. ff, 125 C, 1.71 V: all
       rows met but hold 0.83 V. Corner ss: hold 14.7 V, ff: hold 0.76 V.
       Start-up at tt 2.23 us
     - no, the crossings still fail
   * - crossing rows
     - The resistor replaced by a 0.39 pF MIM (14 x 14 um) switched at
       40 MHz from REF, with a 10 pF hold on XR as the loop's integrator at
       crossover, XR tracked into 0.2 pF in P1, the amplifier an integrator
       with a 60 kOhm zero (3.4 pF), VBP low-passed (200 ns) at its input and
       XNSW, XNSW2 degenerated by 10 kOhm. The resistor carries the current
       at the operating point and is opened by the first P2 pulses, and the
       oscillator benches wait 1 us before the ring is measured.
     - Stable at every corner run. tt: centres 344.9, 419.8, 508.9 and
       591.3 MHz, hold 0.46 V (0.30 V with a 14.2 um MIM). ss, 125 C, res and cap low: fmin 382.0 MHz,
       hold 2.74 V. ff, -40 C, res and cap high: fmax 517.7 MHz, overlap
       -11.4 %, hold 1.38 V. ss, -40 C: fmax 535.5 MHz, hold 16.0 V.
       ff, 125 C, 1.71 V: all met but hold 0.58 V. ss corner: fmin
       321.5 MHz (range_low lost by 1.5 MHz), hold 16.0 V. ff corner: all
       ranges met, hold 0.56 V. Start-up at tt settles in 1.95 us, and the
       rdd bench (resistor in place) keeps 95 degrees.
     - no, the crossings still miss, and the overlap at ff, -40 C and
       range_low at ss are lost
   * - vi_headroom, kv_window
     - V-I control pair as native nfet_03v3_nvt 0.42/0.6 um (Vgs about
       0.35 V at ss, -40 C), degeneration 92 to 42 um of res_high_po, branch
       diodes and mirrors as pfet_01v8_lvt 80/2 um with outputs of 69 and
       73 um, because a standard pfet diode leaves PF at 0.45 V at ss,
       -40 C and 1.71 V.
     - Quick .dc deck at ss, -40 C, 1.71 V over Vd = +/-0.5 V: least
       Vds - Vdsat of XNCT1 and XNCT2 from -38 to +230 mV, XNDETT from 159
       to 166 mV, the pair from -10 to +74 mV. tt: 297.0 to 671.3 MHz,
       overlap 31.7 %, centres 343.6, 418.2, 506.6 and 588.8 MHz, Kv 100
       to 160 MHz/V, but hold 0.69 V (0.48 V before). ff: Kv at N = 8
       46 MHz/V (82 before), since band 0 flattens below Vd = -0.3 V and
       N = 8 locks at -0.47 V, hold 0.68 V. ss: 270.5 to 606.0 MHz, Kv 125
       to 162 MHz/V, hold 1.49 V (4.58 V before). rdd margin 94.9 degrees
       at tt and 64.1 at ss.
     - no, tt temperature hold lost and Kv at ff lower
   * - vi_headroom, kv_window
     - V-I control pair as two repeated 40/0.5 um nfet_01v8_lvt a side
       (Vgs at ss, -40 C falls from 0.57 V at L = 0.15 um to 0.48 V),
       control sinks as four repeated 12/1 um units a side at 0.25 uA a
       square on their own diode NCT (4 x 16/1 um, fed by a 16/1 um pfet
       from IRDD), branch pfets XPFD to XPSO 80/0.5 um so that PF and PS
       stay above the pair's sources, and XPSUB, XPFIX and XRDEG trimmed
       at tt (8.7 um, 29.5 um, l = 97 um).
     - Quick .dc deck at ss, -40 C, 1.71 V over Vd = +/-0.5 V: least
       Vds - Vdsat of the sinks -40.9 to +34.8 mV, of the pair -12.3 to
       +40.4 mV, XNDETT 163 mV. osc: tt 298.3 to 677.5 MHz, hold 0.258 V,
       Kv 100.6 to 156.1 MHz/V; ss hold 1.649 V, Kv 125.9 to
       164.5 MHz/V; ff Kv at N = 8 84.37 MHz/V, hold 0.594 V (0.588 V
       before); ss, -40 C: overlap 37.1 to 8.99 %, Kv 66.4 to 91.3 MHz/V,
       three lock points missing. rdd margin 95.1 deg at tt, 64.3 at ss
     - no, Kv at ff still below 85 MHz/V and the overlap at ss, -40 C
       lost
   * - vi_headroom, kv_window
     - As above, with XRDEG split into two nfet_01v8 1/2 um triode devices
       (gates at VDD, one at each end) around a 0.35/73 um res_high_po, so
       that the control gain rises at fast, cold or high-supply corners
       and falls at slow or hot ones.
     - Headroom as above (sinks +35.7 mV, pair +40.3 mV). osc: tt hold
       0.281 V, Kv 97.8 to 155.3 MHz/V; ss hold 1.575 V, Kv 116.1 to
       148.7 MHz/V; ff Kv 85.45 to 146.2 MHz/V, hold 0.643 V; ss, -40 C:
       overlap 13.6 %, Kv 71.6 to 100.4 MHz/V, two lock points missing.
       The triode devices' mobility falls when hot, so the control gain at
       ff and 125 C drops by about 9 %; they also add control-path noise,
       which was not measured
     - no, temperature hold at ff worse and Kv at ss, -40 C below 85 MHz/V
   * - band_centres
     - Fixed ring MIMs (11.38 um) replaced by nfet_01v8 gate capacitors of
       8.7/4 um, band capacitors kept as MIM, so that about 60 % of a
       band-3 node no longer follows the MIM corner.
     - osc at tt: centres 343.6, 418.0, 507.3 and 589.2 MHz, hold 0.475 V,
       all rows kept. ss, 125 C, res and cap low: 469.1 to 716.8 MHz
       (+38 to +24 %); ff, -40 C, res and cap high: 244.3 to 473.6 MHz,
       overlap 5.9 %. Quick deck: ss up to +10.4 %, ff down to -8.1 %,
       ss, -40 C 297.3 to 535.5 MHz. The detection corrects process and
       the RC corner together, and with the MIM gone ss runs fast and ff
       slow
     - no, only tt within 3 %
   * - band_centres
     - As above, with the detection correction cut to about 0.8: XNDETT
       32 um (40 before), fixed sinks of 3.04/1 um on PF and 1.8/1 um on
       PS from NREF for its tt share, XNREP 72.9 um.
     - osc at tt: centres 340.8, 414.4, 503.2 and 584.6 MHz, hold 0.4375 V,
       all rows kept. Quick deck (within 0.2 % of the osc bench at tt,
       the osc bench not run elsewhere): ss within 2.4 %, ff within
       2.1 %, ff, 125 C, 1.71 V band 3 -3.2 %, ss, -40 C -18.6 to -13.2 %,
       ss, 125 C, res and cap low +23.8 to +13.2 %, ff, -40 C, res and
       cap high -21.2 to -12.0 %. The resistor corner still acts through
       the ring current, the band MIMs keep the cap corner, and ss at
       -40 C still runs 18 % below ss at 125 C
     - no, the crossings still miss; the three corners met on the quick
       deck only
   * - band_centres
     - On top of the above, a swing-referenced share free of the sheet
       resistance: XRSW as res_generic_nd (2/682 um) less a second share
       through res_iso_pw (2.65/79 um) held at VBP by a copy of the GN
       amplifier, so that the +/-10 % and +/-27 % corners cancel to about
       3 %.
     - Quick deck at tt only: the operating point gave IRDD 23.9 uA
       (20 aimed) and the swing share 19 uA (15 aimed), and the transient
       stopped at 0.26 ns on too small a time step, probably on the well
       resistor's voltage terms. No frequency was measured
     - no, no figures
   * - phase_spacing
     - Phase buffers without the cross-coupled pair, input inverters 4/8 um
       at L = 0.6 um behind 12 um MIMs, ring fixed MIMs 10.9 um to make up
       for the larger buffer input.
     - 16.8 to 4.54 deg at three sigma (1.4 to 3.4 deg a sample); osc
       rows still met at tt, ss and ff, but temperature_hold at ss 4.62 to
       9.69 V, Kv at N = 8 at ff 82.5 to 70.4 MHz/V and band 1 at tt 3.4 %
       below its centre; loop, model and crossings not run on it
     - no, the row is still missed and three open items move the wrong way
   * - phase_spacing
     - Phase buffer with a differential input stage: an nfet pair of
       12/0.5 um (about 1.6 mV offset sigma) on a mirrored tail of about
       200 uA, res_high_po loads that hold AL and AR at the trip point of
       a 3/6 um first inverter, and the output chain kept. Ring fixed MIMs
       9.62 um and band capacitors 5.12 and 5.71 um for the larger input
       load.
     - phases, ten samples at tt: 16.8 to 5.75 deg at three sigma (2.25 to
       4.58 deg a sample); corners tt 0.96, ss 1.21, ff 0.74 deg. osc at
       tt: centres 347.9, 423.1, 513.2 and 596.1 MHz, Kv 92.9 to
       168.4 MHz/V, hold 0.54 V (0.48 V before). ss: Kv up to 204.7 MHz/V,
       hold 5.15 V. ff (its 125 C run finished outside the bench's 20-minute
       limit): fmin 326.9 MHz, so N = 8 has no band, hold 0.75 V.
       divider at tt: no count errors. Four buffers 4.93 mW against 3.18 mW
       (tt, band 3, Vd = 0)
     - no, temperature hold at tt and range_low at ff lost
   * - phase_spacing
     - As above, with each ring load device as two repeated 24/0.15 um
       units, the load replica doubled to four 3 um units to keep the
       swing ratio, and the ring capacitors trimmed again (fixed MIMs
       10.5 um, band capacitors 5.78, 6.45 and 5.38 um).
     - phases, ten samples at tt: 5.91 deg at three sigma (2.68 to 4.75
       deg a sample); corners tt 0.94, ss 2.16, ff 0.82 deg. osc at tt:
       centres 347.1, 423.4, 513.4 and 596.6 MHz, Kv 106.2 to
       196.4 MHz/V, hold 0.70 V, centre drift 17 %. ss: Kv up to
       270.1 MHz/V, hold 4.28 V. ff: fmin 325.3 MHz, hold 0.57 V. divider
       at tt: no count errors. Four buffers 4.96 mW. On a short deck with
       the same draws, single 48 um loads, 29/0.18 um loads (ring at
       365 MHz), lvt 56/0.35 um loads, a 28 % larger swing and 48/0.6 um
       tails left the spread unchanged or worse, since the kit's pfet
       mismatch at L = 0.15 um does not fall with width
     - no, spacing no better, range_low at ff still lost, and hold and Kv
       move the wrong way

The two differential-input buffers were measured in the same ten seeded
samples. With the buffers' input pair at about 1.6 mV offset sigma, a short
band-3 deck of six seeds put most of what remains on the ring's pfet loads,
a little on the tails and nothing measurable on the pairs. Wider, longer,
low-threshold or doubled loads, a larger swing and longer tails left that
spread unchanged or larger in those runs, and the pair's input load, which
moves with corner and temperature, cost the temperature hold at tt and
range_low at ff. phase_spacing stays pending with its three attempts.

At ss the cold ring carries 11 % more current but swings 45 % more
(VDD - VBP of 1.11 V cold and 0.80 V hot), and the detection reads the cold
devices as a fast corner and removes its boost. One offset term moves tt five
times as far as ss, because the detection pair is nearly saturated at ss and
linear at tt. The switched reference failed because its hold capacitor adds a second
integrator to the reference loop, while the path from GN through IRDD and
VBP back to GN is fast and positive, so above the hold's 1.6 MHz pole the
positive path wins. A stable version needs a common-gate hold of XR at VBP
feeding a filtered diode, so that no slow integrator sits in the loop, and
a switched capacitor carries no current at an operating point, so the rdd
and jitter benches would need its averaged equivalent.
The common-gate version settles without latching at every corner run, and
its share follows 40 MHz x C x (VDD - VBP) with the MIM corner (14.3 uS of
swing at ss, 125 C with the MIM low and 17.6 uS at ss, -40 C with it high,
against 16 uS nominal). What remains at the crossings is set elsewhere. At ss
the ring runs 24 to 28 % faster at 125 C than at -40 C, and at ff, -40 C with
res and cap high the bands narrow to about 50 MHz each, so they no longer
overlap. At ss and -40 C band 3 flattens above Vd = +0.25 V, where the control
sinks leave saturation. The common gate also ends its dump 90 mV above VBP at
ss and -40 C, because VG cannot go below ground, which costs that corner 8 %
of its reference share.

The amplifier version is stable too, but moves the crossings by only 5 to
7 %. Broken at GN, with the resistor in place of the switched MIM, its loop
crosses at 0.8 to 0.9 MHz with 48 to 63 degrees over five corners, and from
3 MHz up, where the positive path through IRDD and VBP takes over, the loop
gain stays 13 dB or more below one. The current follows the MIM corner as
intended, yet band 0 at ss, 125 C with res and cap low still starts 19 %
above its limit. At the operating point the resistor stands in for the
switched MIM, so the rdd and jitter benches read the resistor's equivalent,
exact at tt only and without the kT/C noise of the sampling. GN carries 3 to
5 mV of ripple at REF (quick decks at tt and ss with the ring idle), most
likely the 25 mV sawtooth on XR through the gate-drain capacitance of XNSW,
since Rz leaves GN unloaded at 40 MHz. That is about 1 % of the reference
current at REF, which the pump bench's spur figure does not include.

The three attempts on the crossing rows agree. A reference that no longer
follows sheet resistance or the MIM corner moves band 0 at ss, 125 C with res
and cap low from 411.4 to 368 to 382 MHz and band 3 at ff, -40 C with res and
cap high from 490.5 to 511 to 518 MHz, which is a third of what the rows
need. The rest is temperature (at ss the ring runs 24 to 28 % faster at 125 C
than at -40 C, the temperature_hold row), the narrowing of the bands at ff,
-40 C (Kv of 68 to 90 MHz/V), and the V-I control sinks that leave saturation
at ss, -40 C. None of the switched references is kept, since each costs a
microsecond of settling in every oscillator bench and a REF ripple, and the
crossing rows stay open with the 63 kOhm resistor's figures.

The native V-I pair removes the headroom limit, but the ring runs about 6 %
faster with it than the DC tail currents of a .dc deck predict, at every
Vd, so the mirror outputs were trimmed against the oscillator bench. The
slope of f over temperature at tt then doubles (band 0 from 348.5 MHz
cold to 309.7 MHz hot), and at ff band 0 narrows at its low end, which
moves N = 8 to the edge of the band. Kv at ff depends on where N = 8 falls
in band 0, so it needs the band centres of the corners closer together
rather than more gain in the V-I converter.

The phase spacing under mismatch was traced by removing the mismatch of one
device group at a time in a scratch copy (a large mult, which in the kit's
wrappers scales only the threshold mismatch) over the same ten samples in
band 3. With every group the three-sigma error was 16.2 degrees, without the
ring's 15.1, without the buffers' cross-coupled pair 12.4, without their
input inverters 10.6 and without both 2.7. The pair's 0.42/0.15 um nfet has
about 55 mV of threshold sigma after the kit's narrow and short factors, and
its hysteresis turns its own and the inverters' offsets into edge shifts.
With the buffers free of mismatch the ring alone leaves about 3.4 degrees at
three sigma, and its pairs are not the cause (their loads and tails were not
separated). The larger buffer input is not a fixed capacitance over the
corners: with fixed MIMs of 10.55 um the tt centres came back, but band 0 at
ff ran 5.7 % faster while band 3 did not move.

The jitter that remains with the filter is spread over the V-I
chain between Vd and the ring tails (diodes, control sinks, replica and pfet
mirrors, each 25 to 60 Hz/sqrt(Hz) at 1 MHz), so about ten times less would
need degenerated mirrors or fewer mirror steps in that path.
