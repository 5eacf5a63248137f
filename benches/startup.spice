Sulmo-Clock start-up from supply ramp and enable, with a re-enable
* ==============================================================================
* startup.spice                Oscillator settling after the supply and EN
* ==============================================================================
* VDD ramps over 10 us with EN low, then EN rises and the oscillator starts
* in band 3 at Vd = 0. Once the ring is steady EN falls for the minimum off
* time and rises again, so the second start begins from a cleared static
* path. sulmo.startup reads both starts from startup.dat, on the ring across
* O0P and O0N and on PH0 beside it.

.include $ROOT/benches/ring_core.spice

* ------------------------------------------------------------------------------
* Supply ramp and enable
* ------------------------------------------------------------------------------
* Ven2 is stepped by the run below to take EN low and high again.
Vdd    vdd    0      PWL(0 0 10u {vdd})
Ven    enst   0      PWL(0 0 10u 0 10.0005u {vdd})
Ven2   enin   enst   0

* EN comes from a logic output on the same supply
Xen    enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* Vd = 0 about the pump's common mode, which follows the supply
Vctp   vctp   0      PWL(0 0 10u {vdd/2})
Vctn   vctn   0      PWL(0 0 10u {vdd/2})

* ------------------------------------------------------------------------------
* Oscillator, band 3 and detection on
* ------------------------------------------------------------------------------
Xosc   vdd vdd 0 en vdd vdd vdd vctp vctn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 kick ring_core
Xdum   vdd 0 ph0 phase_dummy
Cw_en  en     0      10f

* The symmetric DC point of the ring is an equilibrium that a noiseless
* transient keeps, so a 20 fC kick on O0P 1 ns after each EN rise starts it.
* Ikick2 is switched by the run for the second start.
Ikick  0      kick   PULSE(0 100u 10.001u 50p 50p 0.2n 1)
Ikick2 0      kick   0

* Trap with a raised trtol, and the maximum step bounds the error once EN is
* high. With gear the ring at ff and -40 C needed about 130 time points a
* cycle, and gear with the same raised trtol moved settle_us at ff by 14 %.
.options method=trap trtol=20 klu

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Before the first EN the step limit is a fiftieth of the span after tstart
* (168 ns, by nostepsizelimit), and while EN is high it is 25 ps, about 64
* points a cycle at 626 MHz. ngspice sets the limit again at every resume from
* the tran line alone, as its step or that fiftieth, so it cannot follow the
* ring's frequency within one run. Note that the span from 0 (274 ns steps on
* the ramp) left the bias 50 ns late at tt. Nothing before 9.5 us is written.
*
* A start is steady once the ring frequency over its last 100 ns and over the
* 100 ns that ended 200 ns earlier agree within 0.1 %, checked every 50 ns
* from 0.5 us after EN. Each start runs at most 3.7 us, so a settling time up
* to the 3.5 us BIAS length can still be told from the final frequency.
*
* EN then stays low for off_time, the 16 REF cycles that sulmo_ctrl keeps it
* low after every fall and after reset. The step limit is lifted while the
* ring is stopped and set again 30 ns before EN rises. A stop time is a
* breakpoint that the run lands on, and the step after a breakpoint is at most
* a tenth of the lifted 168 ns, so the first step after the resume ends at
* least 13 ns before EN.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option noinit
save v(kick) v(xosc.o0n) v(en) v(ph0)
let off_time = 400n
let span = 3.7u
let enabled = 10u
let limit = enabled + span
let check = enabled
delete all
set nostepsizelimit
stop when time > $&check
tran 25p 17.9u 9.5u
unset nostepsizelimit

let start = 0
while start < 2
  let check = enabled + 0.5u
  let steady = 0
  let previous = 0
  while steady < 0.5
    delete all
    stop when time > $&check
    resume
    let last = length(time) - 1
    let reached = time[last]

    * rising ring edges in the two windows, zero elsewhere
    let high = (v(kick) - v(xosc.o0n)) gt 200m
    let edge = time[1,last] * ((high[1,last] - high[0,last - 1]) gt 0.5)
    let late = edge * (edge gt (reached - 100n))
    let early = edge * (edge gt (reached - 300n)) * (edge lt (reached - 200n))
    let late_count = mean(late gt 0) * last
    let early_count = mean(early gt 0) * last
    if late_count > 10
      if early_count > 10
        let late_f = (late_count - 1) / (vecmax(late) - vecmin(late + (late lt 1p)))
        let early_f = (early_count - 1) / (vecmax(early) - vecmin(early + (early lt 1p)))
        if abs(late_f / early_f - 1) < 1m
          let steady = 1
        end
      end
    end

    * on to the next check, unless the start has ended or stalled
    if steady < 0.5
      let ended = 1
      if reached < limit - 10n
        if reached > previous
          let ended = 0
        end
      end
      if ended > 0.5
        let steady = 1
      else
        let previous = reached
        let check = reached + 50n
      end
    end
  end

  * power-down for off_time, then the second start with its own kick
  if start < 0.5
    let supply = v(en)[last]
    let fall = reached
    let enabled = fall + off_time
    alter ven2 dc = -$&supply
    if off_time > 100n
      let check = enabled - 30n
      set nostepsizelimit
      delete all
      stop when time > $&check
      resume
      unset nostepsizelimit
    end
    delete all
    stop when time > $&enabled
    resume
    alter ven2 dc = 0
    let check = enabled + 1n
    delete all
    stop when time > $&check
    resume
    alter ikick2 dc = 100u
    let check = enabled + 1.2n
    delete all
    stop when time > $&check
    resume
    alter ikick2 dc = 0
    let limit = enabled + span
  end
  let start = start + 1
end
let ring = v(kick) - v(xosc.o0n)
wrdata startup.dat ring v(en) v(ph0)
.endc
.end
