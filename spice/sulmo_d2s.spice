* ==============================================================================
* sulmo_d2s.spice             Ring output to CMOS phase clock
* ==============================================================================
.subckt sulmo_d2s VDD VSS EN INP INN OUT OUTB

* ------------------------------------------------------------------------------
* Enable complement
* ------------------------------------------------------------------------------
XNE     ENB    EN     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPE     ENB    EN     VDD    VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* AC-coupled self-biased inverters
* ------------------------------------------------------------------------------
* Each input inverter is biased by a feedback resistor, so the duty does not
* depend on the ring common mode or the corner. The ring's capacitors are
* trimmed against this input load.
* BP and BN carry no cross-coupled pair. Its hysteresis let the ring outrun
* the buffer at fs, where 94 mV on each ring node was followed only up to
* 704 MHz with the ring at 1.21 GHz. Without it the buffer follows that
* swing up to 2.77 GHz.
XCP     INP    AP     sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCN     INN    AN     sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XNAP    BP     AP     FP     VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAP    BP     AP     HP     VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAN    BN     AN     FN     VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAN    BN     AN     HN     VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRFP    AP     BP     VSS    sky130_fd_pr__res_high_po w=0.35 l=60
XRFN    AN     BN     VSS    sky130_fd_pr__res_high_po w=0.35 l=60

* rail switches
* Each switch is 32 times its inverter device, so its drop leaves the stage's
* gain and the buffer delay as they were with EN high. At half this width the
* delay grew by 5.5 ps at tt and the three-sigma spacing by about 0.5 deg.
* The headers are hvt because with EN low they hold off the whole supply.
* Standard pfets of half this width leaked 85 nA a buffer at ss, against 19.
XFP     FP     EN     VSS    VSS sky130_fd_pr__nfet_01v8 w=32   l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XHP     HP     ENB    VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XFN     FN     EN     VSS    VSS sky130_fd_pr__nfet_01v8 w=32   l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XHN     HN     ENB    VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58

* input clamps
* With EN low AP and AN are held at VSS, and BP and BN follow through the
* feedback resistors. Both sides then rest low, so OUT and OUTB are high and
* no output pfet is held off (one leaks 66 nA at ss). The same clamp on BP
* added 5.6 ps to the delay, against 1.3 ps on AP.
XZP     AP     ENB    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZN     AN     ENB    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output chains, three inverters from BP to OUT and from BN to OUTB
* ------------------------------------------------------------------------------
* Only rising edges at OUT and OUTB are phase edges. The middle stage and the
* output pfet are sized up for them, and the falling edges are left slower.
XNCP    CP     BP     VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCP    CP     BP     VDD    VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNCN    CN     BN     VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCN    CN     BN     VDD    VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fanout 3.3 from the first stage, nfet wide for the falling DP that starts
* a rising OUT
XNDP    DP     CP     VSS    VSS sky130_fd_pr__nfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPDP    DP     CP     VDD    VDD sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNDN    DN     CN     VSS    VSS sky130_fd_pr__nfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPDN    DN     CN     VDD    VDD sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The rated pin load (clkbuf_2 input and 20 fF) on one pin alone moves its
* rising edge by about 0.9 deg at 600 MHz and tt, where a 3/6 um stage moved
* it by 3.8 deg.
XNO     OUT    DP     VSS    VSS sky130_fd_pr__nfet_01v8 w=14   l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XPO     OUT    DP     VDD    VDD sky130_fd_pr__pfet_01v8 w=42   l=0.15 ad=12.18 as=12.18 pd=84.58 ps=84.58
XNOB    OUTB   DN     VSS    VSS sky130_fd_pr__nfet_01v8 w=14   l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XPOB    OUTB   DN     VDD    VDD sky130_fd_pr__pfet_01v8 w=42   l=0.15 ad=12.18 as=12.18 pd=84.58 ps=84.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* 5 um
CwAP    AP     VSS    1f
CwAN    AN     VSS    1f
CwBP    BP     VSS    1f
CwBN    BN     VSS    1f
CwCP    CP     VSS    1f
CwCN    CN     VSS    1f
* 10 um, along the rail switches
CwFP    FP     VSS    2f
CwFN    FN     VSS    2f
CwHP    HP     VSS    2f
CwHN    HN     VSS    2f
* 10 um, across the output stage
CwDP    DP     VSS    2f
CwDN    DN     VSS    2f
* 20 um, to the headers and clamps of both sides
CwENB   ENB    VSS    4f

.ends sulmo_d2s
