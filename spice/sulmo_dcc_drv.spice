* ==============================================================================
* sulmo_dcc_drv.spice         Duty-locked clock driver with R-2R code
* ==============================================================================

* The integrator holds the average of OUT, summed with the ladder output, at
* VDD/2, so duty = 50 % + 0.30 % x (code - 63), the step being RO/RU / 128.
* Code up moves the duty cycle up, monotonic because the ladder output falls
* with every code step. The step is a resistor ratio and does not spread
* with the corner as a gate-delay step would. Edge shape and integrator
* offset add about 1 %, so 50 % falls near code 60.
* With EN low the input, the ladder, the duty sum and the reference all sit
* at VSS and VC is held at VDD, so OUT stays low and no branch carries a bias
* current. The integrator pair then has both gates at VSS and turns off by
* itself, since its tails are plain resistors.

.subckt sulmo_dcc_drv VDD VSS EN IN D0 D1 D2 D3 D4 D5 D6 OUT

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XMPE   ENB    EN     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 0.2 pF of ladder and reference gates
XMNE   ENB    EN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Input and ramp
* ------------------------------------------------------------------------------
* The input devices keep their sizes, since the phase dummies in sulmo_pll
* copy this load on PH1 to PH7. The gating sits at the source and at INB.
XMPI   INB    IN     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ under 2 kOhm, small against RR
XMNI   INB    IN     INS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ under 1 kOhm, small against RR
XMNIE  INS    EN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ about 0.2 kOhm more in the falling ramp
XMPIE  INB    EN     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds INB and RAMP at VDD

* ramp near 0.5 ns, 0.6 of a half period at 600 MHz
XRR    INB    RAMP   VSS  sky130_fd_pr__res_high_po w=0.35 l=12                                         $ 12.9 kOhm
XCY    RAMP   VSS    sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3                                             $ 40 fF

* SLICE is AC coupled, so its DC level, and with it both crossings, follows
* VC alone and the input duty drops out. RV with CC is also a pole of the
* loop, so it is kept near 0.5 ns at the cost of droop. SLICE swings only
* 0.5 V about VC.
XCC    RAMP   SLICE  sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3                                             $ 40 fF, 10x the slicer gate
XRV    VC     SLICE  VSS  sky130_fd_pr__res_high_po w=0.35 l=12                                         $ 12.9 kOhm

* ------------------------------------------------------------------------------
* Slicer and output
* ------------------------------------------------------------------------------
* minimum size on the slow ramp to hold down the crowbar current
XMP1   S1     SLICE  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1   S1     SLICE  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2   S2     S1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ fanout 2.5
XMN2   S2     S1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3   OUT    S2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 30 fF load at fanout 3
XMN3   OUT    S2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Code ladder
* ------------------------------------------------------------------------------
* R-2R from one 50.7 kOhm unit (RU), legs driven by the inverted bits.
* Switch on-resistance is near 380 Ohm at tt (nfet 330, pfet 430), so the
* series resistors carry half of it and the termination all of it as extra
* length. Without that the mid-code step fell to 0.57 LSB.
* Each leg is a NOR of its bit and ENB, so EN low takes every leg to VSS. The
* two 16 um pfets in series match the single 8 um pfet they replace within
* 1 Ohm at tt, ss and ff, so the ladder's length corrections stand.
XMPB0  DB0    D0     PU0    VDD  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPL0  PU0    ENB    VDD    VDD  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNB0  DB0    D0     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNL0  DB0    ENB    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB1  DB1    D1     PU1    VDD  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPL1  PU1    ENB    VDD    VDD  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNB1  DB1    D1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNL1  DB1    ENB    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB2  DB2    D2     PU2    VDD  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPL2  PU2    ENB    VDD    VDD  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNB2  DB2    D2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNL2  DB2    ENB    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB3  DB3    D3     PU3    VDD  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPL3  PU3    ENB    VDD    VDD  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNB3  DB3    D3     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNL3  DB3    ENB    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB4  DB4    D4     PU4    VDD  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPL4  PU4    ENB    VDD    VDD  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNB4  DB4    D4     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNL4  DB4    ENB    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB5  DB5    D5     PU5    VDD  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPL5  PU5    ENB    VDD    VDD  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNB5  DB5    D5     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNL5  DB5    ENB    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB6  DB6    D6     PU6    VDD  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPL6  PU6    ENB    VDD    VDD  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNB6  DB6    D6     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNL6  DB6    ENB    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 2R legs
XRL0A  DB0    LM0    VSS  sky130_fd_pr__res_high_po w=0.35 l=50
XRL0B  LM0    L0     VSS  sky130_fd_pr__res_high_po w=0.35 l=50
XRL1A  DB1    LM1    VSS  sky130_fd_pr__res_high_po w=0.35 l=50
XRL1B  LM1    L1     VSS  sky130_fd_pr__res_high_po w=0.35 l=50
XRL2A  DB2    LM2    VSS  sky130_fd_pr__res_high_po w=0.35 l=50
XRL2B  LM2    L2     VSS  sky130_fd_pr__res_high_po w=0.35 l=50
XRL3A  DB3    LM3    VSS  sky130_fd_pr__res_high_po w=0.35 l=50
XRL3B  LM3    L3     VSS  sky130_fd_pr__res_high_po w=0.35 l=50
XRL4A  DB4    LM4    VSS  sky130_fd_pr__res_high_po w=0.35 l=50
XRL4B  LM4    L4     VSS  sky130_fd_pr__res_high_po w=0.35 l=50
XRL5A  DB5    LM5    VSS  sky130_fd_pr__res_high_po w=0.35 l=50
XRL5B  LM5    L5     VSS  sky130_fd_pr__res_high_po w=0.35 l=50
XRL6A  DB6    LM6    VSS  sky130_fd_pr__res_high_po w=0.35 l=50
XRL6B  LM6    SUM    VSS  sky130_fd_pr__res_high_po w=0.35 l=50

* R series and termination, lengthened for the switch resistance
XRS1   L0     L1     VSS  sky130_fd_pr__res_high_po w=0.35 l=50.19
XRS2   L1     L2     VSS  sky130_fd_pr__res_high_po w=0.35 l=50.19
XRS3   L2     L3     VSS  sky130_fd_pr__res_high_po w=0.35 l=50.19
XRS4   L3     L4     VSS  sky130_fd_pr__res_high_po w=0.35 l=50.19
XRS5   L4     L5     VSS  sky130_fd_pr__res_high_po w=0.35 l=50.19
XRS6   L5     SUM    VSS  sky130_fd_pr__res_high_po w=0.35 l=50.19
XRTA   VSS    LT     VSS  sky130_fd_pr__res_high_po w=0.35 l=50
XRTB   LT     L0     VSS  sky130_fd_pr__res_high_po w=0.35 l=50.38

* ------------------------------------------------------------------------------
* Duty sum and filter
* ------------------------------------------------------------------------------
* RO against the ladder's own output resistance RU sets the step
XRO    OUT    SUM    VSS  sky130_fd_pr__res_high_po w=0.35 l=18.5                                       $ 19.4 kOhm
XCA1   SUM    VSS    sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                 $ 53 fF, 0.7 ns
XRA    SUM    AVG    VSS  sky130_fd_pr__res_high_po w=0.35 l=50
XCA2   AVG    VSS    sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                 $ 9 fF, 0.5 ns

* VDD/2 reference, switched at the top so that REF falls to VSS with EN. The
* switch's 0.2 kOhm is taken off RRH, and it tracks RU within 0.01 % of the
* divider at tt, ss and ff.
XMPRE  REFT   ENB    VDD    VDD  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRRH   REFT   REF    VSS  sky130_fd_pr__res_high_po w=0.35 l=49.8
XRRL   REF    VSS    VSS  sky130_fd_pr__res_high_po w=0.35 l=50
XCR    REF    VSS    sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                 $ 53 fF

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------
* The pair is degenerated by RDG so that gm follows 1/RDG and stays linear
* over the 0.06 to 0.17 V of ripple left on AVG. Its gm then falls at ss,
* where the slicer gain rises, which narrows the spread of the crossover.
XMA1   DIO    AVG    SA     VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ wide, 1/gm well below RDG
XMA2   VC     REF    SB     VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRSA   SA     VSS    VSS  sky130_fd_pr__res_high_po w=0.35 l=22                                         $ 22.9 kOhm, 9 uA a side at tt
XRSB   SB     VSS    VSS  sky130_fd_pr__res_high_po w=0.35 l=22
XRDG   SA     SB     VSS  sky130_fd_pr__res_high_po w=0.35 l=50
XMM1   DIO    DIO    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ long for output resistance
XMM2   VC     DIO    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPVC  VC     EN     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VC and SLICE to VDD, OUT low

* CV is sized at ss, where the slicer gain is highest. 0.2 pF rang there,
* and the loop already takes 50 ns to settle within 0.1 % at ff.
XCV    VC     VSS    sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                               $ 0.98 pF

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw1    INB    VSS    1f    $ 5 um
Cw2    RAMP   VSS    2f    $ 10 um
Cw3    SLICE  VSS    1f    $ 5 um
Cw4    VC     VSS    3f    $ 15 um across CV
Cw5    S1     VSS    1f    $ 3 um
Cw6    S2     VSS    1f    $ 3 um
Cw7    SUM    VSS    4f    $ 20 um, ladder top to RO
Cw8    AVG    VSS    1f    $ 5 um
Cw9    REF    VSS    2f    $ 10 um
Cw10   DIO    VSS    1f    $ 5 um
Cw11   SA     VSS    1f    $ 5 um
Cw12   SB     VSS    1f    $ 5 um
Cw13   L0     VSS    1f    $ 5 um
Cw14   L1     VSS    1f    $ 5 um
Cw15   L2     VSS    1f    $ 5 um
Cw16   L3     VSS    1f    $ 5 um
Cw17   L4     VSS    1f    $ 5 um
Cw18   L5     VSS    1f    $ 5 um
Cw19   LT     VSS    1f    $ 5 um
Cw20   LM0    VSS    1f    $ 5 um
Cw21   LM1    VSS    1f    $ 5 um
Cw22   LM2    VSS    1f    $ 5 um
Cw23   LM3    VSS    1f    $ 5 um
Cw24   LM4    VSS    1f    $ 5 um
Cw25   LM5    VSS    1f    $ 5 um
Cw26   LM6    VSS    1f    $ 5 um
Cw27   DB0    VSS    1f    $ 5 um
Cw28   DB1    VSS    1f    $ 5 um
Cw29   DB2    VSS    1f    $ 5 um
Cw30   DB3    VSS    1f    $ 5 um
Cw31   DB4    VSS    1f    $ 5 um
Cw32   DB5    VSS    1f    $ 5 um
Cw33   DB6    VSS    1f    $ 5 um
Cw34   ENB    VSS    8f    $ 40 um, to every leg and the reference switch
Cw35   INS    VSS    1f    $ 2 um
Cw36   REFT   VSS    1f    $ 3 um
Cw37   PU0    VSS    1f    $ 2 um
Cw38   PU1    VSS    1f    $ 2 um
Cw39   PU2    VSS    1f    $ 2 um
Cw40   PU3    VSS    1f    $ 2 um
Cw41   PU4    VSS    1f    $ 2 um
Cw42   PU5    VSS    1f    $ 2 um
Cw43   PU6    VSS    1f    $ 2 um

.ends sulmo_dcc_drv
