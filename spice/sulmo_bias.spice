* ==============================================================================
* sulmo_bias.spice            Supply-tracking reference current sinks
* ==============================================================================
.subckt sulmo_bias VDD VSS EN IRDD ICP

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
XMPE  ENB   EN    VDD   VDD   sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNE  ENB   EN    VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Reference divider, VDD/2
* ------------------------------------------------------------------------------
* Switched at the top so that VREF falls with EN and the amplifier pair turns off.
* Wide, so its on-resistance stays near 0.1 % of the divider.
XMPD  DON   ENB   VDD   VDD   sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
XRTOP DON   VREF  VSS   sky130_fd_pr__res_high_po w=1 l=287
XRBOT VREF  VSS   VSS   sky130_fd_pr__res_high_po w=1 l=287

* ------------------------------------------------------------------------------
* Current-setting resistor
* ------------------------------------------------------------------------------
XRSET VDD   XS    VSS   sky130_fd_pr__res_high_po w=1 l=287

* ------------------------------------------------------------------------------
* Regulation amplifier
* ------------------------------------------------------------------------------
* input pair in moderate inversion, 2.4 uA a side
XMA1  DA    XS    TAIL  VSS   sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMA2  VGN   VREF  TAIL  VSS   sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMLA  DA    DA    VDD   VDD   sky130_fd_pr__pfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMLB  VGN   DA    VDD   VDD   sky130_fd_pr__pfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
* two units of the sink mirror, 4.8 uA tail
XMT   TAIL  VGN   VSS   VSS   sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Reference device and Miller capacitor
* ------------------------------------------------------------------------------
* four units of 2.4 uA at W/L = 1
XM0   XS    VGN   VSS   VSS   sky130_fd_pr__nfet_01v8 w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=4
XCC   VGN   XS    sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* ------------------------------------------------------------------------------
* Output sinks
* ------------------------------------------------------------------------------
* 9.6 uA, same units as the reference device
XMICP ICP   VGN   VSS   VSS   sky130_fd_pr__nfet_01v8 w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=4
* 5 uA, the supply-tracking quarter of the detection bias reference
XMIRD IRDD  VGN   VSS   VSS   sky130_fd_pr__nfet_01v8 w=4.17 l=2    ad=1.21  as=1.21  pd=8.92  ps=8.92 nf=2

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* weak pull-up, about 1 uA while enabled
XMSP  SU    ENB   VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42
XMSN  SU    VGN   VSS   VSS   sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSI  VDD   SU    VGN   VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------
XMDG  VGN   ENB   VSS   VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMDS  SU    ENB   VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
* XS lifted to its off level, so that the Miller capacitor is cleared within
* the minimum off time and not on XRSET's 0.3 us time constant. L = 0.5 um keeps
* its leakage off the reference current at 125 C.
XMDX  XS    EN    VDD   VDD   sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
* IRDD lifted to VDD stops every mirror of the detection bias and the ring tails
XMDR  IRDD  EN    VDD   VDD   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* 10 um
Cw1   ENB   VSS   2f
* 20 um
Cw2   VREF  VSS   4f
Cw3   XS    VSS   4f
Cw4   VGN   VSS   6f
* 5 um
Cw5   DA    VSS   1f
Cw6   TAIL  VSS   1f
Cw7   SU    VSS   1f
Cw8   DON   VSS   1f

.ends sulmo_bias
