Sulmo-Clock phase spacing bench
* ==============================================================================
* phases.spice                 Phase pin spacing at Vd = 0, bands 3 and 0
* ==============================================================================
* Two copies of the oscillator run side by side: one with all eight phase pins
* at their rated load and one with PH0 alone loaded. sulmo.phases reads the
* pins from phases_band3.dat and phases_band0.dat.

.include $ROOT/benches/ring_core.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Ven    en     0      {vdd}
Vrdd   rdden  0      {vdd}

* band 3, then 0 by alter
Vb0    b0     0      {vdd}
Vb1    b1     0      {vdd}
Cw_b0  b0     0      10f
Cw_b1  b1     0      10f

* Vd = 0 about the pump's common mode
Vctp   vctp   0      {vdd/2}
Vctn   vctn   0      {vdd/2}

* ------------------------------------------------------------------------------
* All pins loaded
* ------------------------------------------------------------------------------
Xall   vdd vdd 0 en rdden b0 b1 vctp vctn pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 ka ring_core
Xdiva  vdd 0 pa0 phase_dummy
Xla0   pa0 0 0 vdd vdd xa0 sky130_fd_sc_hd__clkbuf_2
Xla1   pa1 0 0 vdd vdd xa1 sky130_fd_sc_hd__clkbuf_2
Xla2   pa2 0 0 vdd vdd xa2 sky130_fd_sc_hd__clkbuf_2
Xla3   pa3 0 0 vdd vdd xa3 sky130_fd_sc_hd__clkbuf_2
Xla4   pa4 0 0 vdd vdd xa4 sky130_fd_sc_hd__clkbuf_2
Xla5   pa5 0 0 vdd vdd xa5 sky130_fd_sc_hd__clkbuf_2
Xla6   pa6 0 0 vdd vdd xa6 sky130_fd_sc_hd__clkbuf_2
Xla7   pa7 0 0 vdd vdd xa7 sky130_fd_sc_hd__clkbuf_2
Cla0   pa0    0      20f
Cla1   pa1    0      20f
Cla2   pa2    0      20f
Cla3   pa3    0      20f
Cla4   pa4    0      20f
Cla5   pa5    0      20f
Cla6   pa6    0      20f
Cla7   pa7    0      20f

* ------------------------------------------------------------------------------
* PH0 alone loaded
* ------------------------------------------------------------------------------
Xone   vdd vdd 0 en rdden b0 b1 vctp vctn pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 kb ring_core
Xdivb  vdd 0 pb0 phase_dummy
Xlb0   pb0 0 0 vdd vdd xb0 sky130_fd_sc_hd__clkbuf_2
Clb0   pb0    0      20f

* ------------------------------------------------------------------------------
* Next stage of each clkbuf_2
* ------------------------------------------------------------------------------
Cxa0   xa0    0      5f
Cxa1   xa1    0      5f
Cxa2   xa2    0      5f
Cxa3   xa3    0      5f
Cxa4   xa4    0      5f
Cxa5   xa5    0      5f
Cxa6   xa6    0      5f
Cxa7   xa7    0      5f
Cxb0   xb0    0      5f

* The symmetric DC point of the ring is an equilibrium that a noiseless
* transient keeps, so a 20 fC kick on O0P starts each copy. It comes at
* 0.2 ns, since nothing moves before it; five times the charge leaves the
* ring further from its running state after the 6 settling cycles.
Ika    0      ka     PULSE(0 100u 0.2n 50p 50p 0.2n 1)
Ikb    0      kb     PULSE(0 100u 0.2n 50p 50p 0.2n 1)

.options method=trap

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* The step is 1/170 of a period in either band at tt. A coarser step moves
* single edges by up to 0.15 deg, and a tighter trtol with a coarser step
* takes more time points.
*
* Each run stops just past the rising edge of PH0 in both copies that closes
* the cycles sulmo.phases reads (5 settling cycles and 2 judged cycles, so the
* 8th edge). The first check comes at 10 ns in band 3 and where band 3 stopped
* in band 0, since a stop before the paused run's time is refused. Each
* further check is placed from the slower copy's last period, a tenth of a
* period past the edge it waits for. The limits hold those edges down to
* 150 MHz in band 3 and 80 MHz in band 0, well below the cold crossings with
* res and cap high.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option noinit
save v(vdd) v(pa0) v(pa1) v(pa2) v(pa3) v(pa4) v(pa5) v(pa6) v(pa7) v(pb0) v(pb1) v(pb2) v(pb3) v(pb4) v(pb5) v(pb6) v(pb7)

let needed = 8
let reached = 0
foreach band 3 0
  if $band = 3
    let step = 10p
    let limit = 80n
  else
    alter vb0 dc = 0
    alter vb1 dc = 0
    let step = 17p
    let limit = 140n
  end

  let check = 10n
  if reached > check
    let check = reached + step
  end
  delete all
  stop when time > $&check
  tran $&step $&limit 0 $&step

  * fewest PH0 rising edges of the two copies, until the run ends or stalls
  let fewest = 0
  let previous = 0
  while fewest < needed
    let last = length(time) - 1
    let level = v(vdd)[last] / 2
    let reached = time[last]
    let fewest = 1e9
    foreach pin pa0 pb0
      let high = v($pin) gt level
      let rises = (high[1,last] - high[0,last - 1]) gt 0.5
      let count = mean(rises) * last
      if count < fewest
        let fewest = count
        let edges = time[1,last] * rises
        let latest = vecmax(edges)
        let period = 0
        if count > 1.5
          let period = latest - vecmax(edges * (edges lt latest))
        end
      end
    end
    if fewest < needed
      let ended = 1
      if reached < limit - step
        if reached > previous
          let ended = 0
        end
      end
      if ended > 0.5
        let fewest = needed
      else
        let previous = reached
        let check = reached + 2n
        if period > 0
          let check = latest + (needed - fewest + 0.1) * period
          if check < reached + 10 * step
            let check = reached + 10 * step
          end
        end
        delete all
        stop when time > $&check
        resume
      end
    end
  end
  wrdata phases_band{$band}.dat v(pa0) v(pa1) v(pa2) v(pa3) v(pa4) v(pa5) v(pa6) v(pa7) v(pb0) v(pb1) v(pb2) v(pb3) v(pb4) v(pb5) v(pb6) v(pb7)
end
.endc
.end
