* ==============================================================================
* ring_core.spice              Oscillator and phase buffers for the benches
* ==============================================================================
* The phase pins carry the load that sulmo_pll puts on them inside the IP.
* PH0 is stage 0 OUT, which drives the divider and DCC inputs in the IP, so
* the bench that uses this core places those inputs (or their replica) on it.
* O0P is brought out only for the kick that starts the ring.
* VDDR supplies the ring and the phase buffers, so that a bench can raise it
* from zero at the start of its run.

.subckt ring_core VDD VDDR VSS EN RDDEN B0 B1 VCTP VCTN PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 O0P

* ------------------------------------------------------------------------------
* Bias, control filter, detection bias, ring
* ------------------------------------------------------------------------------
Xbias  VDD VSS EN irdd icp                                       sulmo_bias
Xlf    VCTP VCTN VSS                                             sulmo_lf
Xrdd   VDD VSS EN irdd VCTP VCTN RDDEN vbf vbs vbp                  sulmo_rdd
Xring  VDDR VSS vbf vbs vbp B0 B1 O0P o0n o1p o1n o2p o2n o3p o3n sulmo_ring

* pump reference input on ICP
XPicp  icp icp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Phase buffers
* ------------------------------------------------------------------------------
Xd2s0  VDDR VSS EN O0P o0n PH0 PH4                                   sulmo_d2s
Xd2s1  VDDR VSS EN o1p o1n PH1 PH5                                   sulmo_d2s
Xd2s2  VDDR VSS EN o2p o2n PH2 PH6                                   sulmo_d2s
Xd2s3  VDDR VSS EN o3p o3n PH3 PH7                                   sulmo_d2s

* ------------------------------------------------------------------------------
* Dummy divider and DCC inputs on PH1 to PH7
* ------------------------------------------------------------------------------
Xdum1  VDD VSS PH1                                               phase_dummy
Xdum2  VDD VSS PH2                                               phase_dummy
Xdum3  VDD VSS PH3                                               phase_dummy
Xdum4  VDD VSS PH4                                               phase_dummy
Xdum5  VDD VSS PH5                                               phase_dummy
Xdum6  VDD VSS PH6                                               phase_dummy
Xdum7  VDD VSS PH7                                               phase_dummy

* ------------------------------------------------------------------------------
* Nets between blocks
* ------------------------------------------------------------------------------
Cw_irdd irdd VSS 10f
Cw_icp  icp  VSS 10f
Cw_vctp VCTP VSS 10f
Cw_vctn VCTN VSS 10f
Cw_vbf  vbf  VSS 20f
Cw_vbs  vbs  VSS 20f
Cw_vbp  vbp  VSS 20f
Cw_o0p  O0P  VSS 10f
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
.ends ring_core

* ------------------------------------------------------------------------------
* Input replicas
* ------------------------------------------------------------------------------
* The divider's clock inverter (first sulmo_div23 cell), the DCC input inverter
* and the PFD input inverters are each 1 um / 2 um.
.subckt input_replica VDD VSS IN
XMN    out IN  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP    out IN  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_out out VSS 1f
.ends input_replica

* divider and DCC inputs
.subckt phase_dummy VDD VSS IN
Xdiv   VDD VSS IN input_replica
Xdcc   VDD VSS IN input_replica
.ends phase_dummy
