* ==============================================================================
* sulmo_rdd.spice             Regulated drain detection and V-I converter
* ==============================================================================
.subckt sulmo_rdd VDD VSS EN IRDD VCTP VCTN RDDEN VBF VBS VBP

* ------------------------------------------------------------------------------
* Reference mirrors, 1 uA per um of width
* ------------------------------------------------------------------------------
* IRDD is sunk by the bias cell, so this diode sets every current below
XPREF   IRDD   IRDD   VDD    VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 160 uA each, eight times the single-device current of the detection core
XPML    G1     IRDD   VDD    VDD sky130_fd_pr__pfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
XPMS    DS     IRDD   VDD    VDD sky130_fd_pr__pfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
XPTAIL  OT     IRDD   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPLOAD  G2     IRDD   VDD    VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPNREF  NREF   IRDD   VDD    VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPSUB   PF     IRDD   VDD    VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPFIX   VBS    IRDD   VDD    VDD sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XNNREF  NREF   NREF   VSS    VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* Detection core
* ------------------------------------------------------------------------------
* Equal W/L (3) and equal current. The long device sits on the square law and
* the short one in velocity saturation, so G1 - G2 tracks the corner.
* Each side is eight separate 20 uA devices, which divides the short device's
* threshold mismatch (about 50 mV alone) by the square root of eight. One wide
* device would lose the narrow-width part of the corner shift, about half of
* G2 - G1 from ss to ff.
XNLONG1  G1     G1     VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNLONG2  G1     G1     VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNLONG3  G1     G1     VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNLONG4  G1     G1     VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNLONG5  G1     G1     VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNLONG6  G1     G1     VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNLONG7  G1     G1     VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNLONG8  G1     G1     VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNSHORT1 DS     G2     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XNSHORT2 DS     G2     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XNSHORT3 DS     G2     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XNSHORT4 DS     G2     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XNSHORT5 DS     G2     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XNSHORT6 DS     G2     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XNSHORT7 DS     G2     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XNSHORT8 DS     G2     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* ------------------------------------------------------------------------------
* Two-stage Miller opamp, holds DS at G1, 0.5 uA tail
* ------------------------------------------------------------------------------
XPINA   XA     G1     OT     VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPINB   X      DS     OT     VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNLDA   XA     XA     VSS    VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNLDB   X      XA     VSS    VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOUT   G2     X      VSS    VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* The short device adds a third inverting stage inside the loop. Cc and Rz are
* sized for the whole loop, broken at G2, not for the opamp as a follower.
XCC     X      CZ     sky130_fd_pr__cap_mim_m3_1 w=54 l=54
XRZ     CZ     G2     VSS    sky130_fd_pr__res_high_po w=0.35 l=8

* ------------------------------------------------------------------------------
* Detection offset and enable
* ------------------------------------------------------------------------------
* G2 is divided down to about 25 mV above G1 at tt. The pair then nearly
* saturates at ss, which keeps the ss boost close to the ff cut.
XRA     G2     DP     VSS    sky130_fd_pr__res_high_po w=0.35 l=15
XRB     DP     VSS    VSS    sky130_fd_pr__res_high_po w=0.35 l=85
XNEN    DP     ENB    G1     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPEN    DP     RDDEN  G1     VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNINV   ENB    RDDEN  VSS    VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPINV   ENB    RDDEN  VDD    VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* V-I converter
* ------------------------------------------------------------------------------
* detection pair, 40 uA, low-threshold so that DT stays above 0.2 V at ss and
* -40 C. The DP half feeds both branches, 5:3, and so speeds a slow corner. The G1 half sinks from the load replica, so a fast corner
* widens the ring swing and slows it without starving the fast path.
XNDETF  PF     DP     DT     VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=0.3 ad=7.25 as=7.25 pd=50.58 ps=50.58
XNDETP  PS     DP     DT     VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58
XNDETR  VBP    G1     DT     VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNDETT  DT     NREF   VSS    VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* control pair, 2 x 12 uA; VCTP above VCTN speeds the ring. The resistor keeps
* gm from falling by 30 % over Vd = +/-0.5 V. The pair is low-threshold and the
* sinks run at 1 uA per square, yet at ss, -40 C and 1.71 V the sink on the low
* input still leaves saturation beyond Vd = +/-0.3 V (its input is then 0.6 V).
XNCTF   PF     VCTP   S1     VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNCTS   PS     VCTN   S2     VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* The degeneration is n+ diffusion, 83 kOhm at tt. Its TC1 of 1.4e-3/K, against
* 0.5e-3/K for res_high_po, raises the control gain cold, where the ring's wider
* swing and larger static currents lower Kv, and lowers it hot. Two 0.5 um
* segments keep the junction capacitance on S1 and S2 near 0.06 pF. One 1 um
* device put 0.46 pF on each, and the sources then lagged a Vd step.
XRDEG1  S1     SM     VSS    sky130_fd_pr__res_generic_nd w=0.5 l=178
XRDEG2  SM     S2     VSS    sky130_fd_pr__res_generic_nd w=0.5 l=178
XNCT1   S1     NREF   VSS    VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNCT2   S2     NREF   VSS    VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* fast and slow branches; PF loses a fixed 8 uA to the slow side
XPFD    PF     PF     VDD    VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPFO    VBF    PF     VDD    VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPSD    PS     PS     VDD    VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPSO    VBS    PS     VDD    VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ring tails are 8x these diodes, both at L = 0.3 um
XNVBF   VBF    VBF    VSS    VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNVBS   VBS    VBS    VSS    VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ------------------------------------------------------------------------------
* Load replica
* ------------------------------------------------------------------------------
* One ring load at 1/8 width carrying 70 uA plus the G1 half of the detection
* pair (about 86 uA at tt). The ratio of this current to the tail current sets
* the swing and moves f as strongly as the fast share does.
XPREP1  VBP    VBP    VDD    VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPREP2  VBP    VBP    VDD    VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNREP   VBP    NREF   VSS    VSS sky130_fd_pr__nfet_01v8 w=70 l=1 ad=20.3 as=20.3 pd=140.58 ps=140.58

* ------------------------------------------------------------------------------
* Swing-referenced current
* ------------------------------------------------------------------------------
* Three quarters of the reference current are (VDD - VBP) over 63 kOhm. The ring
* frequency goes as its current over its swing, and VDD - VBP is the replica's
* swing, so this share cancels the pfet threshold's pull on f over temperature
* and supply. The bias cell's 5 uA keeps the loop out of its zero-current state.
XRSW    VDD    XR     VSS    sky130_fd_pr__res_high_po w=1 l=187
* 15 uA at tt
XNSW    XR     GN     VSS    VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNSW2   IRDD   GN     VSS    VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The amplifier has two input pairs whose outputs add on GN. The
* low-threshold pfet pair still pulls GN down with XR and VBP near ground, so
* the high-current state cannot hold. Plain pfet_01v8 at L = 1 um leaves too
* little headroom at ss. The pair sits in its own well on WT.
XPWT    WT     IRDD   VDD    VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPWA    WA     XR     WT     WT  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPWB    GN     VBP    WT     WT  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNWA    WA     WA     VSS    VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNWB    GN     WA     VSS    VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The nfet pair, 2 uA from NREF, carries the gain about the operating point.
* Its tail does not follow IRDD, and with it ngspice's gmin stepping finds the
* operating point; with the pfet pair alone gmin and source stepping failed at
* ss, where the transient fallback took over 20 minutes in the osc bench.
XNVT    VT     NREF   VSS    VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNVA    VA     XR     VT     VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNVB    GN     VBP    VT     VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPVA    VA     VA     VH     VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPVB    GN     VA     VH     VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Header off with EN low: XR and VBP then sit near VDD, and the pair would
* carry 43 uA at ss from this mirror into the GN clamp.
XPVH    VH     ENN    VDD    VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole, well below the replica and mirror poles
XCGN    GN     VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
CwXR   XR   VSS 2f $ 10 um
CwGN   GN   VSS 2f $ 10 um
CwWA   WA   VSS 1f $ 5 um
CwWT   WT   VSS 1f $ 5 um
CwVA   VA   VSS 1f $ 5 um
CwVT   VT   VSS 1f $ 5 um
CwVH   VH   VSS 1f $ 5 um

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* EN must stay low for at least 200 ns after every fall. The storage nodes
* below, the ring tails and the bias cell's XS and VGN are within 10 mV of
* their off levels 50 ns after EN falls at the slowest corner (X and CZ at ss).
XPENN   ENN    EN     VDD    VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNENN   ENN    EN     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* storage nodes of the static path
XNCNREF NREF   ENN    VSS    VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCX    X      ENN    VSS    VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCCZ   CZ     ENN    VSS    VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCG2   G2     ENN    VSS    VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ring tails, which would otherwise run down on their diodes' leakage
XNCVBF  VBF    ENN    VSS    VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCVBS  VBS    ENN    VSS    VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* GN held at ground with EN low and until NREF carries current
XNCGN   GN     GNHOLD VSS    VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPHOLD  GNHOLD EN     VDD    VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Weak pull-up, 0.5 to 1 uA, against a copy of the NREF diode, which sinks at
* least three times as much on the bias cell's 5 uA alone. Nothing pulls
* against it with EN low.
XPHOLD1 GNHOLD VSS    HOLDMID VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPHOLD2 HOLDMID VSS   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNHOLD  GNHOLD NREF   VSS    VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* Each feed runs from a copy of IRDD and senses its own node, so it is off at
* the operating point and draws nothing with EN low.
* GN charged while XNSW and XNSW2 are off
XPGNS   GNSTART IRDD  VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNGNS   GNSTART GN    VSS    VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNGNSC  GNSTART ENN   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPGNF   GNFEED IRDD   VDD    VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNGNF   GNFEED GNSTART GN    VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* X held low while G2 charges, so the Miller capacitor takes its charge from
* XPLOAD and not from the 0.5 uA tail
XPCCS   CCSTART IRDD  VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNCCS   CCSTART G2    VSS    VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCCSC  CCSTART ENN   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNCCF   X      CCSTART VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* X pulled up while the input device on G1 is starved, so that an overshoot
* of G2 is not slewed back on the tail alone
XPCCB   CCBOOST IRDD  VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNCCB   CCBOOST XA    VSS    VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCCBC  CCBOOST ENN   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPCCBF  CCFEED IRDD   VDD    VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCCBF  CCFEED CCBOOST X     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
CwENN  ENN  VSS 2f $ 10 um
CwGNH  GNHOLD VSS 1f $ 5 um
CwHM   HOLDMID VSS 1f $ 5 um
CwGNS  GNSTART VSS 1f $ 5 um
CwGNF  GNFEED VSS 1f $ 5 um
CwCCS  CCSTART VSS 1f $ 5 um
CwCCB  CCBOOST VSS 1f $ 5 um
CwCCF  CCFEED VSS 1f $ 5 um
CwG1   G1   VSS 4f $ 20 um
CwG2   G2   VSS 3f $ 15 um
CwDS   DS   VSS 3f $ 15 um
CwOT   OT   VSS 1f $ 5 um
CwXA   XA   VSS 1f $ 5 um
CwX    X    VSS 1f $ 5 um
CwCZ   CZ   VSS 1f $ 5 um
CwDP   DP   VSS 2f $ 10 um
CwENB  ENB  VSS 1f $ 5 um
CwNREF NREF VSS 4f $ 20 um
CwDT   DT   VSS 1f $ 5 um
CwS1   S1   VSS 1f $ 5 um
CwS2   S2   VSS 1f $ 5 um
CwSM   SM   VSS 1f $ 5 um
CwPF   PF   VSS 2f $ 10 um
CwPS   PS   VSS 2f $ 10 um
.ends sulmo_rdd
