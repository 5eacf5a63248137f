* ==============================================================================
* sulmo_dcc_det.spice         Charge-integrating duty detector with input swap
* ==============================================================================

* With SWAP low the tail current discharges INTN while CLK is high and INTP
* while CLK is low, so a duty above 50 % leaves INTP above INTN. SWAP high
* exchanges the two clock phases, which reverses the duty term and leaves the
* offset of the phase generator, the pair, the caps and the comparator in
* place, so the mean of two searches cancels it.

.subckt sulmo_dcc_det VDD VSS EN CLK RST SWAP INTP INTN

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
XMPE   ENB    EN     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNE   ENB    EN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR   RSTB   RST    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNR   RSTB   RST    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPW   SWB    SWAP   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNW   SWB    SWAP   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw1    RSTB   VSS    2f   $ 10 um
Cw2    SWB    VSS    2f   $ 10 um
Cw9    ENB    VSS    2f   $ 10 um

* ------------------------------------------------------------------------------
* Swap multiplexer
* ------------------------------------------------------------------------------
* The swap sits ahead of the phase generator, so the crossing error of G1 and
* G2 keeps its sign while the duty term reverses. A swap behind it would
* reverse both and cancel nothing. What is left is the pulse distortion of
* the one inverter KB, so it is sized for sharp edges.
XMPK1  KB     CLK    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNK1  KB     CLK    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNXA  CX     SWB    CLK    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPXA  CX     SWAP   CLK    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNXB  CX     SWAP   KB     VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPXB  CX     SWB    KB     VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cw3    KB     VSS    1f   $ 5 um
Cw4    CX     VSS    1f   $ 5 um

* ------------------------------------------------------------------------------
* Clock phases
* ------------------------------------------------------------------------------
* G1 steers to INTN, G2 to INTP. G1 passes an always-on transmission gate, so
* both phases see one stage. The crossing error left is 2 to 5 % of duty
* over the corners, and the swap cancels it.
XMPC   G2     CX     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNC   G2     CX     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPT   G1     VSS    CX     VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNT   G1     VDD    CX     VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw5    G1     VSS    1f   $ 5 um
Cw6    G2     VSS    1f   $ 5 um

* ------------------------------------------------------------------------------
* Bias and tail
* ------------------------------------------------------------------------------
* Bias and tail stay on through reset, with the current taken by the reset
* switches. A tail that starts with the window drains the charge of its own
* source node into whichever side is on, which reads as a duty offset that
* depends on the phase of the RST edge. About 110 kOhm and 9.5 uA, which
* gives 0.3 % of duty at least 6 mV at ss.
* EN low opens the resistor at VDD and grounds VB, so tail and mirror are off
* while RST holds both caps at VDD. TS then floats a threshold below VDD with
* no current. The switch's 1.6 kOhm is taken off the resistor's length.
XMPB   RB     ENB    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB    RB     VB     VSS  sky130_fd_pr__res_high_po w=0.35 l=116.4
XMND   VB     VB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB   VB     ENB    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNTL  TS     VB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSN  INTN   G1     TS     VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSP  INTP   G2     TS     VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw7    VB     VSS    1f   $ 5 um
Cw8    TS     VSS    1f   $ 4 um
Cw10   RB     VSS    1f   $ 3 um

* ------------------------------------------------------------------------------
* Reset and integrating caps
* ------------------------------------------------------------------------------
XMPRP  INTP   RSTB   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPRN  INTN   RSTB   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPEQ  INTP   RSTB   INTN   VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.52 pF each, 0.7 to 1 V of common drop in a 100 ns window
XCP    INTP   VSS    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCN    INTN   VSS    sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends sulmo_dcc_det
