* ==============================================================================
* sulmo_pll.spice              Analog top of the clock generator
* ==============================================================================
* N = 8 + 4 N2 + 2 N1 + N0, pump code P4..P0, band B1 B0, DCC code D6..D0
.subckt sulmo_pll VDD VSS REF CLKOUT PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ EN RDDEN B0 B1 P0 P1 P2 P3 P4 PRE N0 N1 N2
+ D0 D1 D2 D3 D4 D5 D6 DRST DSWAP STROBE FB UP DN CMP

* ------------------------------------------------------------------------------
* Bias, detector, pump, filter
* ------------------------------------------------------------------------------
Xbias  VDD VSS EN irdd icp                               sulmo_bias
Xpfd   VDD VSS REF FB EN UP upb DN dnb                   sulmo_pfd
Xcp    VDD VSS UP upb DN dnb icp P0 P1 P2 P3 P4 PRE EN vctp vctn sulmo_cp
Xlf    vctp vctn VSS                                     sulmo_lf

* ------------------------------------------------------------------------------
* Detection bias, ring, buffers
* ------------------------------------------------------------------------------
Xrdd   VDD VSS EN irdd vctp vctn RDDEN vbf vbs vbp          sulmo_rdd
Xring  VDD VSS vbf vbs vbp B0 B1 o0p o0n o1p o1n o2p o2n o3p o3n sulmo_ring
* stage k gives PH k from OUT and PH k+4 from OUTB, 45 degrees apart in order
Xd2s0  VDD VSS EN o0p o0n PH0 PH4                           sulmo_d2s
Xd2s1  VDD VSS EN o1p o1n PH1 PH5                           sulmo_d2s
Xd2s2  VDD VSS EN o2p o2n PH2 PH6                           sulmo_d2s
Xd2s3  VDD VSS EN o3p o3n PH3 PH7                           sulmo_d2s

* ------------------------------------------------------------------------------
* Divider and duty-cycle corrector
* ------------------------------------------------------------------------------
Xdiv   VDD VSS PH0 N0 N1 N2 FB                           sulmo_div
Xdcc   VDD VSS EN PH0 D0 D1 D2 D3 D4 D5 D6 DRST DSWAP STROBE CLKOUT CMP sulmo_dcc

* ------------------------------------------------------------------------------
* Dummy divider and DCC inputs
* ------------------------------------------------------------------------------
* PH1 to PH7 each drive a replica of the divider's clock inverter (first
* sulmo_div23 cell) and the DCC's input inverter, so every phase pin carries the
* load that the divider and DCC put on PH0. The replica must follow those inputs.
XMDN1  dd1   PH1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP1  dd1   PH1   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN1  dc1   PH1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP1  dc1   PH1   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN2  dd2   PH2   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP2  dd2   PH2   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2  dc2   PH2   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP2  dc2   PH2   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN3  dd3   PH3   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP3  dd3   PH3   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN3  dc3   PH3   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP3  dc3   PH3   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN4  dd4   PH4   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP4  dd4   PH4   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN4  dc4   PH4   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP4  dc4   PH4   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN5  dd5   PH5   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP5  dd5   PH5   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN5  dc5   PH5   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP5  dc5   PH5   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN6  dd6   PH6   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP6  dd6   PH6   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN6  dc6   PH6   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP6  dc6   PH6   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN7  dd7   PH7   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP7  dd7   PH7   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN7  dc7   PH7   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP7  dc7   PH7   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cw_dd1  dd1   VSS  1f
Cw_dc1  dc1   VSS  1f
Cw_dd2  dd2   VSS  1f
Cw_dc2  dc2   VSS  1f
Cw_dd3  dd3   VSS  1f
Cw_dc3  dc3   VSS  1f
Cw_dd4  dd4   VSS  1f
Cw_dc4  dc4   VSS  1f
Cw_dd5  dd5   VSS  1f
Cw_dc5  dc5   VSS  1f
Cw_dd6  dd6   VSS  1f
Cw_dc6  dc6   VSS  1f
Cw_dd7  dd7   VSS  1f
Cw_dc7  dc7   VSS  1f

* ------------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------------
Cw_irdd irdd VSS 10f
Cw_icp  icp  VSS 10f
Cw_up   UP   VSS 10f
Cw_upb  upb  VSS 10f
Cw_dn   DN   VSS 10f
Cw_dnb  dnb  VSS 10f
Cw_vctp vctp VSS 10f
Cw_vctn vctn VSS 10f
Cw_vbf  vbf  VSS 20f
Cw_vbs  vbs  VSS 20f
Cw_vbp  vbp  VSS 20f
Cw_o0p  o0p  VSS 10f
Cw_o0n  o0n  VSS 10f
Cw_o1p  o1p  VSS 10f
Cw_o1n  o1n  VSS 10f
Cw_o2p  o2p  VSS 10f
Cw_o2n  o2n  VSS 10f
Cw_o3p  o3p  VSS 10f
Cw_o3n  o3n  VSS 10f
* 20 fF to the divider and DCC (or their dummy) and 10 fF to the pin
Cw_ph0  PH0  VSS 30f
Cw_ph1  PH1  VSS 30f
Cw_ph2  PH2  VSS 30f
Cw_ph3  PH3  VSS 30f
Cw_ph4  PH4  VSS 30f
Cw_ph5  PH5  VSS 30f
Cw_ph6  PH6  VSS 30f
Cw_ph7  PH7  VSS 30f
Cw_fb   FB   VSS 10f
Cw_ref  REF  VSS 10f
.ends sulmo_pll
