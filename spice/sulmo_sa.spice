* ==============================================================================
* sulmo_sa.spice              StrongARM comparator with output latch
* ==============================================================================

* OUT goes high when INP > INN at the rising STROBE edge and holds until the
* next one, because the NOR latch keeps its state while both latch outputs
* sit precharged high.

.subckt sulmo_sa VDD VSS STROBE INP INN OUT

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
* 48 um2 each, offset sigma near 2 mV against 7.2 mV for 0.3 % duty
XMNI1  DP     INP    TL     VSS  sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNI2  DM     INN    TL     VSS  sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNTL  TL     STROBE VSS    VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw1    DP     VSS    1f   $ 5 um
Cw2    DM     VSS    1f   $ 5 um
Cw3    TL     VSS    1f   $ 5 um

* ------------------------------------------------------------------------------
* Regenerative latch
* ------------------------------------------------------------------------------
* OM falls when INP is the higher input
XMNL1  OM     OP     DP     VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNL2  OP     OM     DM     VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL1  OM     OP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL2  OP     OM     VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw4    OM     VSS    1f   $ 5 um
Cw5    OP     VSS    1f   $ 5 um

* ------------------------------------------------------------------------------
* Precharge while STROBE is low
* ------------------------------------------------------------------------------
XMPP1  OM     STROBE VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP2  OP     STROBE VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP3  DP     STROBE VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP4  DM     STROBE VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* OM and OP see only equal inverters. A latch on them directly loads the two
* sides by its own state and gave 5 mV of hysteresis.
XMPS1  SET    OM     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS1  SET    OM     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS2  CLR    OP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS2  CLR    OP     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR pair, SET high drives OUT high
XMPA1  NA     CLR    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPA2  OUT    OUTB   NA     VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNA1  OUT    CLR    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA2  OUT    OUTB   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB1  NB     SET    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPB2  OUTB   OUT    NB     VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNB1  OUTB   SET    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB2  OUTB   OUT    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw6    SET    VSS    1f   $ 3 um
Cw7    CLR    VSS    1f   $ 3 um
Cw8    OUTB   VSS    1f   $ 4 um
Cw9    NA     VSS    1f   $ 1 um
Cw10   NB     VSS    1f   $ 1 um

.ends sulmo_sa
