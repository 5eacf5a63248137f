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
Xosc   vdd 0 en rdden b0 b1 vctp vctn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 kick ring_core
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
Ikick  0      kick   PULSE(0 100u 1n 50p 50p 0.2n 1)

.options method=trap

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* Each run holds 20 ns of start and at least 11 FB periods with the ring at
* 450 MHz or faster, which the cold crossings with the ring at 514 MHz need.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option noinit
save v(ph0) v(fb)

tran 20p 222n 0 20p
wrdata divider_n8.dat v(ph0) v(fb)

alterparam code=1
reset
tran 20p 390n 0 20p
wrdata divider_n15.dat v(ph0) v(fb)
.endc
.end
