Sulmo-Clock detector and pump bench
* ==============================================================================
* pump.spice                  Detector and pump bench, code 15
* ==============================================================================

* ------------------------------------------------------------------------------
* Run selection
* ------------------------------------------------------------------------------
* sweep    FB offset stepped once a cycle, -200 to 200 ps
* lock     FB at a fixed offset xlock, for the ripple
* ring     oscillator half powered, for Kv at Vd = vring
.param sweep=1 lock=0 xlock=0 pump=1 ring=0 vring=-0.1
.param tref=10n

* A mismatch sample runs the sweep alone, since its rows read only that. The
* deck alone decides this, and writes its choice to pump_run.txt for the post
* script.
.csparam mismatch = {MC_MM_SWITCH}

* ------------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Ven    en     0      {vdd}
Vpre   pre    0      0
Vp0    p0     0      {vdd}
Vp1    p1     0      {vdd}
Vp2    p2     0      {vdd}
Vp3    p3     0      {vdd}
Vp4    p4     0      0
* The detector is enabled after the operating point, which could leave one of
* its flip-flops set.
Vpen   pfden  0      pwl(0 0 2n 0 2.5n {vdd*pump})

* ------------------------------------------------------------------------------
* Reference and feedback clocks
* ------------------------------------------------------------------------------
Vrefs  refsrc 0      pulse(0 {vdd*pump} {tref} 0.5n 0.5n 12n 25n)
Rref   refsrc ref    50
Cref   ref    0      0.5p

* FB edge at REF + offset, one cycle each after two at -200 ps
Vfbsw  fbsw   0      pwl(
+ 0 0 9.800n 0 10.300n {vdd*sweep} 22.300n {vdd*sweep} 22.800n 0 34.800n 0
+ 35.300n {vdd*sweep} 47.300n {vdd*sweep} 47.800n 0 59.800n 0 60.300n {vdd*sweep} 72.300n {vdd*sweep}
+ 72.800n 0 84.900n 0 85.400n {vdd*sweep} 97.400n {vdd*sweep} 97.900n 0 109.950n 0
+ 110.450n {vdd*sweep} 122.450n {vdd*sweep} 122.950n 0 134.980n 0 135.480n {vdd*sweep} 147.480n {vdd*sweep}
+ 147.980n 0 159.988n 0 160.488n {vdd*sweep} 172.488n {vdd*sweep} 172.988n 0 184.992n 0
+ 185.492n {vdd*sweep} 197.492n {vdd*sweep} 197.992n 0 209.996n 0 210.496n {vdd*sweep} 222.496n {vdd*sweep}
+ 222.996n 0 234.998n 0 235.498n {vdd*sweep} 247.498n {vdd*sweep} 247.998n 0 260.000n 0
+ 260.500n {vdd*sweep} 272.500n {vdd*sweep} 273.000n 0 285.002n 0 285.502n {vdd*sweep} 297.502n {vdd*sweep}
+ 298.002n 0 310.004n 0 310.504n {vdd*sweep} 322.504n {vdd*sweep} 323.004n 0 335.008n 0
+ 335.508n {vdd*sweep} 347.508n {vdd*sweep} 348.008n 0 360.012n 0 360.512n {vdd*sweep} 372.512n {vdd*sweep}
+ 373.012n 0 385.020n 0 385.520n {vdd*sweep} 397.520n {vdd*sweep} 398.020n 0 410.050n 0
+ 410.550n {vdd*sweep} 422.550n {vdd*sweep} 423.050n 0 435.100n 0 435.600n {vdd*sweep} 447.600n {vdd*sweep}
+ 448.100n 0 460.200n 0 460.700n {vdd*sweep} 472.700n {vdd*sweep} 473.200n 0
+ )
Vfblk  fbsrc  fbsw   pulse(0 {vdd*lock} {tref+xlock} 0.5n 0.5n 12n 25n)
Rfb    fbsrc  fb     50
Cfb    fb     0      0.5p

* ------------------------------------------------------------------------------
* Bias, detector, pump and filter
* ------------------------------------------------------------------------------
Xbias  vdd 0 en irdd icp sulmo_bias
Xpfd   vdd 0 ref fb pfden up upb dn dnb sulmo_pfd
Xcp    vdd 0 up upb dn dnb icp p0 p1 p2 p3 p4 pre en cpp cpn sulmo_cp
Xlf    vctp vctn 0 sulmo_lf
* zero-volt probes of the pump's output current
Vamp   cpp    vctp   0
Vamn   cpn    vctn   0

* The filter holds no DC level of its own, so the operating point could leave
* Vd anywhere up to the rails under mismatch. It starts at Vd = 0 instead.
.ic v(vctp)={vdd/2} v(vctn)={vdd/2}

* detection bias input on IRDD
XPirdd irdd irdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* V-I converter control pair, as in sulmo_rdd, with a resistor for its sink
XNlp   vdd vctp slp 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNln   vdd vctn sln 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRlp   slp 0 0 sky130_fd_pr__res_high_po w=1 l=98
XRln   sln 0 0 sky130_fd_pr__res_high_po w=1 l=98

* nets between blocks
Cw_up   up    0 10f
Cw_upb  upb   0 10f
Cw_dn   dn    0 10f
Cw_dnb  dnb   0 10f
Cw_icp  icp   0 10f
Cw_irdd irdd  0 10f
Cw_vctp vctp  0 10f
Cw_vctn vctn  0 10f
Cw_ref  ref   0 10f
Cw_fb   fb    0 10f
Cw_slp  slp   0 10f
Cw_sln  sln   0 10f

* ------------------------------------------------------------------------------
* Oscillator for Kv, band 3, as on the oscillator bench
* ------------------------------------------------------------------------------
Vring  vddr   0      {vdd*ring}
Vrctp  rctp   0      {vdd/2 + vring/2}
Vrctn  rctn   0      {vdd/2 - vring/2}

Xrbias vddr 0 vddr rirdd ricp sulmo_bias
XPricp ricp ricp vddr vddr sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrlf   rctp rctn 0 sulmo_lf
Xrdd   vddr 0 vddr rirdd rctp rctn vddr vbf vbs vbp sulmo_rdd
Xring  vddr 0 vbf vbs vbp vddr vddr o0p o0n o1p o1n o2p o2n o3p o3n sulmo_ring
Xd2s0  vddr 0 vddr o0p o0n out0 outb0 sulmo_d2s
Xd2s1  vddr 0 vddr o1p o1n out1 outb1 sulmo_d2s
Xd2s2  vddr 0 vddr o2p o2n out2 outb2 sulmo_d2s
Xd2s3  vddr 0 vddr o3p o3n out3 outb3 sulmo_d2s

* buffer loads, divider and DCC inputs on stage 0 matched on every stage
Cl0    out0   0 35f
Cl1    out1   0 35f
Cl2    out2   0 35f
Cl3    out3   0 35f
Clb0   outb0  0 35f
Clb1   outb1  0 35f
Clb2   outb2  0 35f
Clb3   outb3  0 35f

* nets between blocks
Cw_rirdd rirdd 0 10f
Cw_ricp  ricp  0 10f
Cw_rctp  rctp  0 10f
Cw_rctn  rctn  0 10f
Cw_vbf   vbf   0 10f
Cw_vbs   vbs   0 10f
Cw_vbp   vbp   0 10f
Cw_o0p   o0p   0 10f
Cw_o0n   o0n   0 10f
Cw_o1p   o1p   0 10f
Cw_o1n   o1n   0 10f
Cw_o2p   o2p   0 10f
Cw_o2n   o2n   0 10f
Cw_o3p   o3p   0 10f
Cw_o3n   o3n   0 10f

* The ring's symmetric operating point holds in a noiseless transient, so a
* 20 fC kick on O0P starts it.
Ikick  0 o0p pulse(0 {100u*ring} 0.2n 50p 50p 0.2n 1)

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* Gear integration, since trapezoidal ringing on the probe currents leaves
* charge errors of a femtocoulomb in a cycle.
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* Offset sweep. A mismatch sample, which prints no spur, runs it with a 2 ns
* step limit in place of 0.5 ns: at tt that moved the static phase by 0.08 ps
* and the gain by 1 %, and the zero it places the lock run at would have moved
* the spur by 2 dB.
let limit = 0.5n
if mismatch > 0.5
  let limit = 2n
  echo mismatch_sample = 1 > pump_run.txt
else
  echo mismatch_sample = 0 > pump_run.txt
end
save v(vctp) v(vctn) i(vamp) i(vamn) v(ref) v(fb)
tran 0.1n 475n 0 $&limit
wrdata pump_sweep.dat v(ref) v(fb) i(vamp) i(vamn)

* Zero net charge by a straight line through the offsets within 20 ps, which
* places the lock run. The post script finds the figure from the same data.
* Every cycle of the sweep stays: the lock run's ripple follows that zero to
* hundredths of a picosecond (moving the warm and outer cycles moved the spur
* by up to 3 dB), and the dead zone's outer lines need 100 and 200 ps on
* either side once mismatch moves the zero by 20 ps or more.
compose offsets values (-200e-12) (-100e-12) (-50e-12) (-20e-12) (-12e-12) (-8e-12) (-4e-12) (-2e-12) 0e-12 2e-12 4e-12 8e-12 12e-12 20e-12 50e-12 100e-12 200e-12
let charge = (i(vamp) - i(vamn)) / 2
let n = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 0
while k < length(offsets)
  let start = 10n + (k + 1.5) * 25n
  let stop = start + 25n
  meas tran qcycle integ charge from=$&start to=$&stop
  if abs(offsets[k]) < 21e-12
    let n = n + 1
    let sx = sx + offsets[k]
    let sy = sy + qcycle
    let sxx = sxx + offsets[k] * offsets[k]
    let sxy = sxy + offsets[k] * qcycle
  end
  let k = k + 1
end
let slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
let zero = (sx * slope - sy) / (n * slope)

* ripple in lock, then Kv, at the corners only
if mismatch < 0.5
  alterparam sweep = 0
  alterparam lock = 1
  alterparam xlock = $&zero
  reset
  save v(vctp) v(vctn) v(ref) v(fb) i(vamp) i(vamn)
  tran 0.1n 100n 0 0.5n
  wrdata pump_lock.dat v(ref) v(fb) v(vctp) v(vctn) i(vamp) i(vamn)

  * Oscillator at Vd = -0.1 and +0.1 V. Trapezoidal integration at the looser
  * tolerances of the oscillator bench (trtol=20) keeps these two runs short;
  * the kick at 0.2 ns starts the ring 0.8 ns earlier than at 1 ns.
  alterparam lock = 0
  alterparam pump = 0
  alterparam ring = 1
  alterparam vring = -0.1
  reset
  option reltol=1e-3 method=trap trtol=20
  save v(out0)
  tran 22p 15.2n 0 22p
  wrdata pump_ring_low.dat v(out0)

  * Vd to +0.1 V by alter, which spares a second parse of the deck
  let upper = @vrctp[dc] + 0.1
  let lower = @vrctn[dc] - 0.1
  alter vrctp dc = $&upper
  alter vrctn dc = $&lower
  tran 22p 15.2n 0 22p
  wrdata pump_ring_high.dat v(out0)
end
.endc
.end
