Sulmo-Clock oscillator tuning curves, detection off
* ==============================================================================
* osc_off.spice               Four bands over Vd with detection off
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
* one supply per block so that each power can be read
* The ring's and the buffers' supplies rise in the first 0.5 ns. With the
* ring at its symmetric DC point and the buffers at their trip points, ngspice
* found no operating point at several corners and temperatures, and its
* transient fallback, in which the buffers oscillate, ran past 20 minutes.
Vring  vddr   0      PWL(0 0 0.5n {vdd})
Vbias  vdda   0      {vdd}
Vbuf   vddb   0      PWL(0 0 0.5n {vdd})
Ven    en     0      {vdd}
Vrdd   rdden  0      0

* Band code and Vd steps share one schedule with sulmo/osc.py: 26 ns of start,
* then one slot a point (11.5, 10.5, 9.5 and 9 ns in bands 0 to 3), nine points
* a band and a 10 ns idle slot at each band change.
Vcode0 code0  0      PWL(
+ 0n 0 129n 0 129.5n 1 233.5n 1 234n 0 329n 0 329.5n 1)
Vcode1 code1  0      PWL(
+ 0n 0 233.5n 0 234n 1)
Eb0    b0     0      code0  0  {vdd}
Eb1    b1     0      code1  0  {vdd}

* Vd about the pump's common mode, VDD/2
Vhalf  vdhalf 0      PWL(
+ 0n -0.25 37n -0.25 37.5n -0.1875 48.5n -0.1875 49n -0.125 60n -0.125 60.5n -0.0625
+ 71.5n -0.0625 72n 0 83n 0 83.5n 0.0625 94.5n 0.0625 95n 0.125 106n 0.125 106.5n 0.1875
+ 117.5n 0.1875 118n 0.25 129n 0.25 129.5n -0.25 149.5n -0.25 150n -0.1875 160n -0.1875
+ 160.5n -0.125 170.5n -0.125 171n -0.0625 181n -0.0625 181.5n 0 191.5n 0 192n 0.0625
+ 202n 0.0625 202.5n 0.125 212.5n 0.125 213n 0.1875 223n 0.1875 223.5n 0.25 233.5n 0.25
+ 234n -0.25 253n -0.25 253.5n -0.1875 262.5n -0.1875 263n -0.125 272n -0.125 272.5n
+ -0.0625 281.5n -0.0625 282n 0 291n 0 291.5n 0.0625 300.5n 0.0625 301n 0.125 310n 0.125
+ 310.5n 0.1875 319.5n 0.1875 320n 0.25 329n 0.25 329.5n -0.25 348n -0.25 348.5n -0.1875
+ 357n -0.1875 357.5n -0.125 366n -0.125 366.5n -0.0625 375n -0.0625 375.5n 0 384n 0
+ 384.5n 0.0625 393n 0.0625 393.5n 0.125 402n 0.125 402.5n 0.1875 411n 0.1875 411.5n
+ 0.25)
Vcm    cm     0      {vdd/2}
Ectp   vctp   cm     vdhalf 0  1
Ectn   vctn   cm     vdhalf 0  -1

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------
Xbias  vdda 0 en irdd icp                                  sulmo_bias
XPicp  icp icp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlf    vctp vctn 0                                         sulmo_lf
Xrdd   vdda 0 en irdd vctp vctn rdden vbf vbs vbp             sulmo_rdd
Xring  vddr 0 vbf vbs vbp b0 b1 o0p o0n o1p o1n o2p o2n o3p o3n sulmo_ring
Xd2s0  vddb 0 en o0p o0n out0 outb0                           sulmo_d2s
Xd2s1  vddb 0 en o1p o1n out1 outb1                           sulmo_d2s
Xd2s2  vddb 0 en o2p o2n out2 outb2                           sulmo_d2s
Xd2s3  vddb 0 en o3p o3n out3 outb3                           sulmo_d2s

* divider, DCC and phase loads, the same on every pin
Cl0    out0   0  35f
Cl1    out1   0  35f
Cl2    out2   0  35f
Cl3    out3   0  35f
Clb0   outb0  0  35f
Clb1   outb1  0  35f
Clb2   outb2  0  35f
Clb3   outb3  0  35f

* nets between blocks
Cw_irdd irdd  0  10f
Cw_icp  icp   0  10f
Cw_vctp vctp  0  10f
Cw_vctn vctn  0  10f
Cw_vbf  vbf   0  10f
Cw_vbs  vbs   0  10f
Cw_vbp  vbp   0  10f
Cw_b0   b0    0  10f
Cw_b1   b1    0  10f
Cw_o0p  o0p   0  10f
Cw_o0n  o0n   0  10f
Cw_o1p  o1p   0  10f
Cw_o1n  o1n   0  10f
Cw_o2p  o2p   0  10f
Cw_o2n  o2n   0  10f
Cw_o3p  o3p   0  10f
Cw_o3n  o3n   0  10f

* A noiseless transient keeps the ring at its symmetric DC point, so a 20 fC
* kick on O0P starts it.
Ikick  0  o0p  PULSE(0 100u 1n 50p 50p 0.2n 1)

* The looser truncation test takes a third less CPU time and moves each
* frequency by about 0.1 % at tt.
.options method=trap trtol=20

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* corner temperature only, for the spread with detection off
* 30 ps is 50 steps a cycle of band 3's top at tt (667 MHz).
* The ring differentials are written beside the phase outputs. A ring that
* outruns its buffers shows a sub-harmonic on them, and only the ring node
* then gives the ring's own frequency.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option noinit
save v(out0) v(out1) v(out2) v(out3) v(o0p) v(o0n) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) i(vring) i(vbias) i(vbuf)
tran 30p 420.5n 0 30p
wrdata osc_corner.dat v(out0) v(out1) v(out2) v(out3) v(o0p)-v(o0n) v(o1p)-v(o1n) v(o2p)-v(o2n) v(o3p)-v(o3n) i(vring) i(vbias) i(vbuf)
.endc

.end
