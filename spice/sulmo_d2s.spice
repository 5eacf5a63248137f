* ==============================================================================
* sulmo_d2s.spice             Ring output to CMOS clock converter
* ==============================================================================
.subckt sulmo_d2s VDD VSS INP INN OUT OUTB

* ------------------------------------------------------------------------------
* AC-coupled self-biased inverters
* ------------------------------------------------------------------------------
* Each input inverter is held at its own trip point by a feedback resistor, so
* the duty does not depend on the ring common mode or the corner.
XCP     INP    AP     sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCN     INN    AN     sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XNAP    BP     AP     VSS    VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAP    BP     AP     VDD    VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAN    BN     AN     VSS    VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAN    BN     AN     VDD    VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRFP    AP     BP     VSS    sky130_fd_pr__res_high_po w=0.35 l=60
XRFN    AN     BN     VSS    sky130_fd_pr__res_high_po w=0.35 l=60

* ------------------------------------------------------------------------------
* Cross-coupled pair, keeps BP and BN complementary
* ------------------------------------------------------------------------------
XNXP    BN     BP     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPXP    BN     BP     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNXN    BP     BN     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPXN    BP     BN     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Output buffer, with a matched dummy on BP
* ------------------------------------------------------------------------------
XNCN    CN     BN     VSS    VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCN    CN     BN     VDD    VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNCP    CP     BP     VSS    VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCP    CP     BP     VDD    VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO     OUT    CN     VSS    VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPO     OUT    CN     VDD    VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNOD    OUTB    CP     VSS    VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPOD    OUTB    CP     VDD    VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire loads
CwAP   AP   VSS 1f $ 5 um
CwAN   AN   VSS 1f $ 5 um
CwBP   BP   VSS 1f $ 5 um
CwBN   BN   VSS 1f $ 5 um
CwCP   CP   VSS 1f $ 5 um
CwCN   CN   VSS 1f $ 5 um
CwCPD  OUTB  VSS 1f $ 5 um
.ends sulmo_d2s
