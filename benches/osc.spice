Sulmo-Clock oscillator tuning curves, detection on
* ==============================================================================
* osc.spice                   Four bands over Vd, corner and both temperature ends
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
* one supply per block so that each power can be read
Vring  vddr   0      {vdd}
Vbias  vdda   0      {vdd}
Vbuf   vddb   0      {vdd}
Ven    en     0      {vdd}
Vrdd   rdden  0      {vdd}

* Band code and Vd steps share one schedule with sulmo/osc.py: 80 ns of start,
* then 20 ns a point, nine points a band and one idle slot at each band change.
Vcode0 code0  0      PWL(
+ 0n 0 279.5n 0 280n 1 479.5n 1 480n 0 679.5n 0 680n 1)
Vcode1 code1  0      PWL(
+ 0n 0 479.5n 0 480n 1)
Eb0    b0     0      code0  0  {vdd}
Eb1    b1     0      code1  0  {vdd}

* Vd about the pump's common mode, VDD/2
Vhalf  vdhalf 0      PWL(
+ 0n -0.25 119.5n -0.25 120n -0.1875 139.5n -0.1875 140n -0.125 159.5n -0.125 160n -0.0625
+ 179.5n -0.0625 180n 0 199.5n 0 200n 0.0625 219.5n 0.0625 220n 0.125 239.5n 0.125 240n
+ 0.1875 259.5n 0.1875 260n 0.25 279.5n 0.25 280n -0.25 319.5n -0.25 320n -0.1875 339.5n
+ -0.1875 340n -0.125 359.5n -0.125 360n -0.0625 379.5n -0.0625 380n 0 399.5n 0 400n
+ 0.0625 419.5n 0.0625 420n 0.125 439.5n 0.125 440n 0.1875 459.5n 0.1875 460n 0.25 479.5n
+ 0.25 480n -0.25 519.5n -0.25 520n -0.1875 539.5n -0.1875 540n -0.125 559.5n -0.125 560n
+ -0.0625 579.5n -0.0625 580n 0 599.5n 0 600n 0.0625 619.5n 0.0625 620n 0.125 639.5n 0.125
+ 640n 0.1875 659.5n 0.1875 660n 0.25 679.5n 0.25 680n -0.25 719.5n -0.25 720n -0.1875
+ 739.5n -0.1875 740n -0.125 759.5n -0.125 760n -0.0625 779.5n -0.0625 780n 0 799.5n 0
+ 800n 0.0625 819.5n 0.0625 820n 0.125 839.5n 0.125 840n 0.1875 859.5n 0.1875 860n 0.25)
Vcm    cm     0      {vdd/2}
Ectp   vctp   cm     vdhalf 0  1
Ectn   vctn   cm     vdhalf 0  -1

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------
Xbias  vdda 0 en irdd icp                                  sulmo_bias
XPicp  icp icp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlf    vctp vctn 0                                         sulmo_lf
Xrdd   vdda 0 irdd vctp vctn rdden vbf vbs vbp             sulmo_rdd
Xring  vddr 0 vbf vbs vbp b0 b1 o0p o0n o1p o1n o2p o2n o3p o3n sulmo_ring
Xd2s0  vddb 0 o0p o0n out0 outb0                           sulmo_d2s
Xd2s1  vddb 0 o1p o1n out1 outb1                           sulmo_d2s
Xd2s2  vddb 0 o2p o2n out2 outb2                           sulmo_d2s
Xd2s3  vddb 0 o3p o3n out3 outb3                           sulmo_d2s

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

* The corner's own temperature, read back in the runs below
Btemp  tcorner 0  V=temper
Rtemp  tcorner 0  1k

* The looser truncation test takes a third less CPU time and moves each
* frequency by about 0.1 % at tt.
.options method=trap trtol=20

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* The corner's own temperature first, then -40 C and 125 C at the corner's
* process and supply, set here for the temperature hold. A corner that already
* sits at one of those ends gives that end's data from its own run.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option noinit
save v(out0) i(vring) i(vbias) i(vbuf) v(tcorner)
tran 22p 880.0n 0 22p
wrdata osc_corner.dat v(out0) i(vring) i(vbias) i(vbuf)
let corner_temp = v(tcorner)[0]
if corner_temp < -39.5
  wrdata osc_cold.dat v(out0) i(vring) i(vbias) i(vbuf)
  option temp=125
  tran 22p 880.0n 0 22p
  wrdata osc_hot.dat v(out0) i(vring) i(vbias) i(vbuf)
else
  if corner_temp > 124.5
    wrdata osc_hot.dat v(out0) i(vring) i(vbias) i(vbuf)
    option temp=-40
    tran 22p 880.0n 0 22p
    wrdata osc_cold.dat v(out0) i(vring) i(vbias) i(vbuf)
  else
    option temp=-40
    tran 22p 880.0n 0 22p
    wrdata osc_cold.dat v(out0) i(vring) i(vbias) i(vbuf)
    option temp=125
    tran 22p 880.0n 0 22p
    wrdata osc_hot.dat v(out0) i(vring) i(vbias) i(vbuf)
  end
end
.endc

.end
