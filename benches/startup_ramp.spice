Sulmo-Clock start-up from a fast supply ramp with EN high
* ==============================================================================
* startup_ramp.spice           Oscillator start on a 1 us supply ramp
* ==============================================================================
* EN follows the supply from t = 0, so bias, detection bias and ring all start
* from zero while VDD ramps over 1 us. Run outside CI by make startup-ramp.
* sulmo.startup --ramp reads the ring and PH0 from startup.dat.

.include $ROOT/benches/ring_core.spice

* ------------------------------------------------------------------------------
* Supply ramp, EN tied high
* ------------------------------------------------------------------------------
Vdd    vdd    0      PWL(0 0 1u {vdd})
Xen    vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* Vd = 0 about the pump's common mode, which follows the supply
Vctp   vctp   0      PWL(0 0 1u {vdd/2})
Vctn   vctn   0      PWL(0 0 1u {vdd/2})

* ------------------------------------------------------------------------------
* Oscillator, band 3 and detection on
* ------------------------------------------------------------------------------
Xosc   vdd vdd 0 en vdd vdd vdd vctp vctn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 kick ring_core
Xdum   vdd 0 ph0 phase_dummy
Cw_en  en     0      10f

* kick 1 ns after the end of the ramp
Ikick  0      kick   PULSE(0 100u 1.001u 50p 50p 0.2n 1)

.options method=trap trtol=20 klu

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* 25 ps steps from t = 0, since the static path starts during the ramp. The
* steady check is that of the start-up bench, from 0.5 us after the ramp,
* and the run ends at most 3.7 us after the ramp.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option noinit
save v(kick) v(xosc.o0n) v(en) v(ph0)
let limit = 4.7u
let check = 1.5u
let steady = 0
let previous = 0
while steady < 0.5
  delete all
  stop when time > $&check
  if previous > 0
    resume
  else
    tran 25p $&limit
  end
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
      let check = reached + 50n
    end
  end
end
let ring = v(kick) - v(xosc.o0n)
wrdata startup.dat ring v(en) v(ph0)
.endc
.end
