Sulmo-Clock start-up from supply ramp and enable
* ==============================================================================
* startup.spice                Oscillator settling after the supply and EN
* ==============================================================================
* VDD ramps over 10 us with EN low, then EN rises and the oscillator starts
* in band 3 at Vd = 0. sulmo.startup finds when the ring frequency enters and
* stays within 1 % of its final value, from startup.dat.

.include $ROOT/benches/ring_core.spice

* ------------------------------------------------------------------------------
* Supply ramp and enable
* ------------------------------------------------------------------------------
Vdd    vdd    0      PWL(0 0 10u {vdd})
Ven    enin   0      PWL(0 0 10u 0 10.0005u {vdd})

* EN comes from a logic output on the same supply
Xen    enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* Vd = 0 about the pump's common mode, which follows the supply
Vctp   vctp   0      PWL(0 0 10u {vdd/2})
Vctn   vctn   0      PWL(0 0 10u {vdd/2})

* ------------------------------------------------------------------------------
* Oscillator, band 3 and detection on
* ------------------------------------------------------------------------------
Xosc   vdd 0 en vdd vdd vdd vctp vctn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 kick ring_core
Xdum   vdd 0 ph0 phase_dummy
Cw_en  en     0      10f

* The symmetric DC point of the ring is an equilibrium that a noiseless
* transient keeps, so a 20 fC kick on O0P 1 ns after EN starts it.
Ikick  0      kick   PULSE(0 100u 10.001u 50p 50p 0.2n 1)

* Gear, because with trap the running ring at ff and -40 C took over ten
* Newton iterations a step and a quarter of its steps were rejected.
.options method=gear

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Steps of up to 10 ns over the ramp, and the truncation error sets them once
* the ring runs. The run stops once the ring frequency over its last 200 ns
* and over the 200 ns that ended 400 ns earlier agree within 0.1 %, checked
* every 100 ns from 1 us after EN. It runs at most to 3.7 us after EN, so a
* settling time up to the 3.5 us BIAS length can still be told from the final
* frequency.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option noinit
save v(ph0) v(en)
let limit = 13.7u
let check = 11u
delete all
stop when time > $&check
tran 10n $&limit

let steady = 0
let previous = 0
while steady < 0.5
  let last = length(time) - 1
  let reached = time[last]

  * rising PH0 edges in the two windows, zero elsewhere
  let high = v(ph0) gt (v(en)[last] / 2)
  let edge = time[1,last] * ((high[1,last] - high[0,last - 1]) gt 0.5)
  let late = edge * (edge gt (reached - 200n))
  let early = edge * (edge gt (reached - 600n)) * (edge lt (reached - 400n))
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

  * on to the next check, unless the run has ended or stalled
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
      delete all
      let check = reached + 100n
      stop when time > $&check
      resume
    end
  end
end
wrdata startup.dat v(ph0) v(en)
.endc
.end
