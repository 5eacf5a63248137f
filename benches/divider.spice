Sulmo-Clock divider count at the top of band 3
* ==============================================================================
* divider.spice                Divider count with band 3 fully steered
* ==============================================================================
* The ring runs as fast as the pump can steer it, and stage 0 OUT (PH0) clocks
* sulmo_div at N = 8 and then N = 15. sulmo.divider counts the PH0 edges in
* every FB period from divider_n8.dat and divider_n15.dat.

.include $ROOT/benches/ring_core.spice
.include $ROOT/spice/top/sulmo_div.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
.param code=0
Vdd    vdd    0      {vdd}
* The ring's and the buffers' supplies rise in the first 0.1 ns, before the
* kick. Powered from the start, the ring at its symmetric DC point and the
* buffers at their trip points left ngspice without an operating point at
* ff, and its transient fallback, in which the buffers oscillate, did not end.
Vring  vddr   0      PWL(0 0 0.1n {vdd})
Ven    en     0      {vdd}
Vrdd   rdden  0      {vdd}
Vb0    b0     0      {vdd}
Vb1    b1     0      {vdd}
Cw_b0  b0     0      10f
Cw_b1  b1     0      10f
Vp0    p0     0      {vdd*code}
Vp1    p1     0      {vdd*code}
Vp2    p2     0      {vdd*code}

* pump output limits, 0.15 V from either rail
Vctp   vctp   0      {vdd-0.15}
Vctn   vctn   0      0.15

* ------------------------------------------------------------------------------
* Oscillator, divider and their loads
* ------------------------------------------------------------------------------
Xosc   vdd vddr 0 en rdden b0 b1 vctp vctn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 kick ring_core
Xdiv   vdd 0 ph0 p0 p1 p2 fb sulmo_div
Xdcc   vdd 0 ph0 input_replica
Xpfd   vdd 0 fb input_replica

* rated load on PH0; the other pins do not reach the count
Xl0    ph0 0 0 vdd vdd x0 sky130_fd_sc_hd__clkbuf_2
Cl0    ph0    0      20f
Cx0    x0     0      5f

Cw_p0  p0     0      10f
Cw_p1  p1     0      10f
Cw_p2  p2     0      10f
Cw_fb  fb     0      10f

* The symmetric DC point of the ring is an equilibrium that a noiseless
* transient keeps, so a 20 fC kick on O0P starts it.
Ikick  0      kick   PULSE(0 100u 0.2n 50p 50p 0.2n 1)

* A looser trtol keeps the count with 30 % fewer Newton iterations than the
* default of 7, since far fewer steps are rejected; at 20, or with reltol at
* 2e-3, the run stops on too small a time step where it resumes, and gear
* takes more than twice the time points. KLU takes a quarter less CPU time
* than Sparse here.
.options method=trap trtol=12 klu

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* Each run stops once FB has risen 11 times after the 10 ns of start, the 10
* judged periods, checked every 5 ns. The limits hold those edges with the
* ring at 450 MHz or faster, which the cold crossings with the ring at 514 MHz
* need, and an FB that stops runs to the limit.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option noinit
save v(vdd) v(ph0) v(fb)

let needed = 11
foreach ratio 8 15
  let code = ($ratio - 8) / 7
  alterparam code = $&code
  reset
  if code > 0.5
    let limit = 390n
  else
    let limit = 222n
  end
  let check = 100n
  delete all
  stop when time > $&check
  tran 20p $&limit 0 20p

  * FB rises after the start, until the run ends or stalls
  let count = 0
  let previous = 0
  while count < needed
    let last = length(time) - 1
    let high = v(fb) gt (v(vdd)[last] / 2)
    let rises = (high[1,last] - high[0,last - 1]) * (time[1,last] gt 10n)
    let count = mean(rises gt 0.5) * last
    let reached = time[last]
    if count < needed
      let ended = 1
      if reached < limit - 20p
        if reached > previous
          let ended = 0
        end
      end
      if ended > 0.5
        let count = needed
      else
        let previous = reached
        delete all
        let check = reached + 5n
        stop when time > $&check
        resume
      end
    end
  end
  wrdata divider_n{$ratio}.dat v(ph0) v(fb)
end
.endc
.end
