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
Xrdd   VDD VSS irdd vctp vctn RDDEN vbf vbs vbp          sulmo_rdd
Xring  VDD VSS vbf vbs vbp B0 B1 PH0 PH4 PH1 PH5 PH2 PH6 PH3 PH7 sulmo_ring
Xd2s0  VDD VSS PH0 PH4 ck0 ckb0                               sulmo_d2s
Xd2s1  VDD VSS PH1 PH5 ck1 ckb1                               sulmo_d2s
Xd2s2  VDD VSS PH2 PH6 ck2 ckb2                               sulmo_d2s
Xd2s3  VDD VSS PH3 PH7 ck3 ckb3                               sulmo_d2s

* ------------------------------------------------------------------------------
* Divider and duty-cycle corrector
* ------------------------------------------------------------------------------
Xdiv   VDD VSS ck0 N0 N1 N2 FB                           sulmo_div
Xdcc   VDD VSS ck0 D0 D1 D2 D3 D4 D5 D6 DRST DSWAP STROBE CLKOUT CMP sulmo_dcc

* ------------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------------
* Stages 1 to 3 drive only a dummy load, sized like the divider and DCC inputs
* on stage 0, so all four stages see the same d2s.
Cdummy1 ck1 VSS 35f
Cdummy2 ck2 VSS 35f
Cdummy3 ck3 VSS 35f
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
Cw_ph0  PH0  VSS 10f
Cw_ph1  PH1  VSS 10f
Cw_ph2  PH2  VSS 10f
Cw_ph3  PH3  VSS 10f
Cw_ph4  PH4  VSS 10f
Cw_ph5  PH5  VSS 10f
Cw_ph6  PH6  VSS 10f
Cw_ph7  PH7  VSS 10f
Cw_ck0  ck0  VSS 20f
Cw_fb   FB   VSS 10f
Cw_ref  REF  VSS 10f
.ends sulmo_pll
