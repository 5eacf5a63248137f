* ==============================================================================
* sulmo_cp.spice              Fully differential current-steering charge pump
* ==============================================================================
.subckt sulmo_cp VDD VSS UP UPB DN DNB ICP P0 P1 P2 P3 P4 PRE EN VCTP VCTN

* ------------------------------------------------------------------------------
* Reference and code DAC
* ------------------------------------------------------------------------------
* 9.6 uA from the bias, four units
XMREF ICP   ICP   VDD   VDD   sky130_fd_pr__pfet_01v8 w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58
* power-down pull-up
XMOFF ICP   EN    VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* bits 0 and 1, one unit each device
* A narrow device does not scale with width in this kit, so the unit is W = 4 and
* L = 4.12, measured within 1.2 % of a quarter of XMREF at every corner.
XMU0  DA0   ICP   VDD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=4.12  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMU10 DA1   ICP   VDD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=4.12  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMU11 DA1   ICP   VDD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=4.12  ad=1.16   as=1.16   pd=8.58   ps=8.58
* bits 2 to 4, copies of XMREF
XMU2  DA2   ICP   VDD   VDD   sky130_fd_pr__pfet_01v8 w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58
XMU30 DA3   ICP   VDD   VDD   sky130_fd_pr__pfet_01v8 w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58
XMU31 DA3   ICP   VDD   VDD   sky130_fd_pr__pfet_01v8 w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58
XMU40 DA4   ICP   VDD   VDD   sky130_fd_pr__pfet_01v8 w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58
XMU41 DA4   ICP   VDD   VDD   sky130_fd_pr__pfet_01v8 w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58
XMU42 DA4   ICP   VDD   VDD   sky130_fd_pr__pfet_01v8 w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58
XMU43 DA4   ICP   VDD   VDD   sky130_fd_pr__pfet_01v8 w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58
* code switches, widened with their current
XMS0  DA0   P0    VBN   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS1  DA1   P1    VBN   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS2  DA2   P2    VBN   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS3  DA3   P3    VBN   VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMS4  DA4   P4    VBN   VSS   sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Output mirrors
* ------------------------------------------------------------------------------
* n diode, p-side copy and p diode at the full code current
XMNB  VBN   VBN   VSS   VSS   sky130_fd_pr__nfet_01v8 w=16    l=2     ad=4.64   as=4.64   pd=32.58  ps=32.58
XMNM  VBP   VBN   VSS   VSS   sky130_fd_pr__nfet_01v8 w=16    l=2     ad=4.64   as=4.64   pd=32.58  ps=32.58
XMPB  VBP   VBP   VDD   VDD   sky130_fd_pr__pfet_01v8 w=32    l=2     ad=9.28   as=9.28   pd=64.58  ps=64.58

* ------------------------------------------------------------------------------
* Steered output sources
* ------------------------------------------------------------------------------
* The sources never turn off. Their idle current goes to a dump node that follows
* the output on the same side, so a switch node does not move when it is steered.
* Each source equals its diode, so the copy is exact, and the switches keep it
* saturated at code 31 and ss.
* UP into VCTP, DN out of VCTP
XMPU  SPU   VBP   VDD   VDD   sky130_fd_pr__pfet_01v8 w=32    l=2     ad=9.28   as=9.28   pd=64.58  ps=64.58
XSPU1 VCTP  UPB   SPU   VDD   sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSPU2 DMPP  UP    SPU   VDD   sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMND  SND   VBN   VSS   VSS   sky130_fd_pr__nfet_01v8 w=16    l=2     ad=4.64   as=4.64   pd=32.58  ps=32.58
XSND1 VCTP  DN    SND   VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XSND2 DMPP  DNB   SND   VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* DN into VCTN, UP out of VCTN
XMPD  SPD   VBP   VDD   VDD   sky130_fd_pr__pfet_01v8 w=32    l=2     ad=9.28   as=9.28   pd=64.58  ps=64.58
XSPD1 VCTN  DNB   SPD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSPD2 DMPN  DN    SPD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMNU  SNU   VBN   VSS   VSS   sky130_fd_pr__nfet_01v8 w=16    l=2     ad=4.64   as=4.64   pd=32.58  ps=32.58
XSNU1 VCTN  UP    SNU   VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XSNU2 DMPN  UPB   SNU   VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Dump followers
* ------------------------------------------------------------------------------
* The 1 pF caps carry the steered current for the length of a pulse, so 5 uA
* followers only restore the average. Wide inputs keep Vgs low for a 0.6 V output.
XMFP1 FP    VCTP  TFP   VSS   sky130_fd_pr__nfet_01v8 w=8     l=1     ad=2.32   as=2.32   pd=16.58  ps=16.58
XMFP2 DMPP  DMPP  TFP   VSS   sky130_fd_pr__nfet_01v8 w=8     l=1     ad=2.32   as=2.32   pd=16.58  ps=16.58
XMLP1 FP    FP    VDD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMLP2 DMPP  FP    VDD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMTP  TFP   VBC   VSS   VSS   sky130_fd_pr__nfet_01v8 w=16    l=2     ad=4.64   as=4.64   pd=32.58  ps=32.58
XCDP  DMPP  VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

XMFN1 FN    VCTN  TFN   VSS   sky130_fd_pr__nfet_01v8 w=8     l=1     ad=2.32   as=2.32   pd=16.58  ps=16.58
XMFN2 DMPN  DMPN  TFN   VSS   sky130_fd_pr__nfet_01v8 w=8     l=1     ad=2.32   as=2.32   pd=16.58  ps=16.58
XMLN1 FN    FN    VDD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMLN2 DMPN  FN    VDD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMTN  TFN   VBC   VSS   VSS   sky130_fd_pr__nfet_01v8 w=16    l=2     ad=4.64   as=4.64   pd=32.58  ps=32.58
XCDN  DMPN  VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ------------------------------------------------------------------------------
* Common-mode reference, VDD/2
* ------------------------------------------------------------------------------
* switched at the bottom, so it draws nothing with EN low
XRDT  VDD   VCM   VSS   sky130_fd_pr__res_high_po w=1 l=287
XRDB  VCM   DVS   VSS   sky130_fd_pr__res_high_po w=1 l=287
XMDV  DVS   EN    VSS   VSS   sky130_fd_pr__nfet_01v8 w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XCVM  VCM   VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
* 5 uA for the tails and followers, 0.6 uA for the n correction
XMCB  VBC   ICP   VDD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMCD  VBC   VBC   VSS   VSS   sky130_fd_pr__nfet_01v8 w=16    l=2     ad=4.64   as=4.64   pd=32.58  ps=32.58
XMKB  VBK   ICP   VDD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=16    ad=1.16   as=1.16   pd=8.58   ps=8.58
XMKD  VBK   VBK   VSS   VSS   sky130_fd_pr__nfet_01v8 w=2     l=16    ad=0.58   as=0.58   pd=4.58   ps=4.58
* wide degenerated pairs, so the low input at Vd = 0.55 V does not starve its tail
XMA1  CX    VCTP  SA1   VSS   sky130_fd_pr__nfet_01v8 w=40    l=0.5   ad=11.6   as=11.6   pd=80.58  ps=80.58
XMA2  CY    VCM   SA2   VSS   sky130_fd_pr__nfet_01v8 w=40    l=0.5   ad=11.6   as=11.6   pd=80.58  ps=80.58
XRA1  SA1   TA    VSS   sky130_fd_pr__res_high_po w=0.35 l=48
XRA2  SA2   TA    VSS   sky130_fd_pr__res_high_po w=0.35 l=48
XMTA  TA    VBC   VSS   VSS   sky130_fd_pr__nfet_01v8 w=16    l=2     ad=4.64   as=4.64   pd=32.58  ps=32.58
XMB1  CX    VCTN  SB1   VSS   sky130_fd_pr__nfet_01v8 w=40    l=0.5   ad=11.6   as=11.6   pd=80.58  ps=80.58
XMB2  CY    VCM   SB2   VSS   sky130_fd_pr__nfet_01v8 w=40    l=0.5   ad=11.6   as=11.6   pd=80.58  ps=80.58
XRB1  SB1   TB    VSS   sky130_fd_pr__res_high_po w=0.35 l=48
XRB2  SB2   TB    VSS   sky130_fd_pr__res_high_po w=0.35 l=48
XMTB  TB    VBC   VSS   VSS   sky130_fd_pr__nfet_01v8 w=16    l=2     ad=4.64   as=4.64   pd=32.58  ps=32.58
* loads at the Vsg of the p correction, so that CX and CY match
XMLX  CX    CX    VDD   VDD   sky130_fd_pr__pfet_01v8 w=12    l=2     ad=3.48   as=3.48   pd=24.58  ps=24.58
XMLY  CY    CX    VDD   VDD   sky130_fd_pr__pfet_01v8 w=12    l=2     ad=3.48   as=3.48   pd=24.58  ps=24.58
* power-down pull-up
XMOY  CY    EN    VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* CY integrates. XRZ adds the loop zero, and XRP leaks CY to CX, so that a bench
* which holds the outputs at its operating point does not wind the loop up.
XRZ   CY    CZ    VSS   sky130_fd_pr__res_high_po w=0.35 l=138
XCZ   CZ    VDD   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRP   CY    CX    VSS   sky130_fd_pr__res_high_po w=0.35 l=1085
* 0.6 uA correction sources, long and narrow for output resistance, so that they
* put less than 7 nA of differential current into the filter at Vd = 0.55 V
XMCP1 VCTP  CY    VDD   VDD   sky130_fd_pr__pfet_01v8 w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMCP2 VCTN  CY    VDD   VDD   sky130_fd_pr__pfet_01v8 w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMCN1 VCTP  VBK   VSS   VSS   sky130_fd_pr__nfet_01v8 w=2     l=16    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMCN2 VCTN  VBK   VSS   VSS   sky130_fd_pr__nfet_01v8 w=2     l=16    ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Preset
* ------------------------------------------------------------------------------
* The CMFB stays on, so the shorted outputs settle at VDD/2.
* Four units, so that the switch adds about 0.5 kOhm to the 2 x 10 kOhm that
* discharge the filter capacitor at ss, where its Vgs is only VDD/2.
XMPR1 VCTP  PRE   VCTN  VSS   sky130_fd_pr__nfet_01v8 w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XMPR2 VCTP  PRE   VCTN  VSS   sky130_fd_pr__nfet_01v8 w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XMPR3 VCTP  PRE   VCTN  VSS   sky130_fd_pr__nfet_01v8 w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XMPR4 VCTP  PRE   VCTN  VSS   sky130_fd_pr__nfet_01v8 w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* 20 um
Cw1   DA0   VSS   4f
Cw2   DA1   VSS   4f
Cw3   DA2   VSS   4f
Cw4   DA3   VSS   4f
Cw5   DA4   VSS   4f
* 60 um
Cw6   VBN   VSS   12f
Cw7   VBP   VSS   12f
* 10 um
Cw8   SPU   VSS   2f
Cw9   SND   VSS   2f
Cw10  SPD   VSS   2f
Cw11  SNU   VSS   2f
* 30 um
Cw12  DMPP  VSS   6f
Cw13  DMPN  VSS   6f
* 5 um
Cw14  FP    VSS   1f
Cw15  FN    VSS   1f
Cw16  TFP   VSS   1f
Cw17  TFN   VSS   1f
Cw18  TA    VSS   1f
Cw19  TB    VSS   1f
Cw20  SA1   VSS   1f
Cw21  SA2   VSS   1f
Cw22  SB1   VSS   1f
Cw23  SB2   VSS   1f
Cw24  CZ    VSS   1f
Cw25  DVS   VSS   1f
* 10 um
Cw26  CX    VSS   2f
* 20 um
Cw27  CY    VSS   4f
Cw28  VBK   VSS   4f
* 40 um
Cw29  VCM   VSS   8f
Cw30  VBC   VSS   8f

.ends sulmo_cp
