* ==============================================================================
* sulmo_div23.spice           Modular 2/3 prescaler cell
* ==============================================================================
* Cell of the modular type of C. S. Vaucher et al., "A family of low-power truly
* modular programmable dividers in standard 0.35-um CMOS technology", IEEE JSSC,
* vol. 35, no. 7, 2000, here with two static flip-flops clocked by CKIN:
*   q+ = not(q or (m and P))      CKOUT  = q
*   m+ = MODIN and q              MODOUT = m
* Every state of (q, m) is part of the count or leads into it within two cycles,
* so the cell needs no reset.

.subckt sulmo_div23 VDD VSS CKIN MODIN P CKOUT MODOUT

* ------------------------------------------------------------------------------
* Local clock
* ------------------------------------------------------------------------------
* ckb and ck each gate eight clocked devices, 70 to 110 ps edges at ss
XMN1   ckb    CKIN   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1   ckb    CKIN   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2   ck     ckb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2   ck     ckb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Count flip-flop
* ------------------------------------------------------------------------------
* next-state AOI21, dq = not(q or m.P), a 0.42/0.84 inverter with stacks doubled
XMN3   dq     q      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4   dq     m      x1     VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN5   x1     P      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP3   y1     m      VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP4   y1     P      VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP5   dq     q      y1     VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* master, transparent while CKIN is low
* pass gates and storage inverters of 0.65 um count right up to 1.7 GHz at ss
XMN6   dq     ckb    ma     VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP6   dq     ck     ma     VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN7   mb     ma     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP7   mb     ma     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak keeper, minimum width so the pass gate overrides it at once
XMP8   k1     mb     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP9   ma     ckb    k1     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN8   ma     ck     k2     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN9   k2     mb     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, transparent while CKIN is high
XMN10  mb     ck     sa     VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP10  mb     ckb    sa     VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* q drives the AOI, the NAND and the keeper, so twice the storage inverter
XMN11  q      sa     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP11  q      sa     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP12  k3     q      VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP13  sa     ck     k3     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN12  sa     ckb    k4     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN13  k4     q      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CKOUT drives the next clock input and 10 fF of wire, kept off q to keep the loop fast
XMN14  CKOUT  sa     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP14  CKOUT  sa     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ------------------------------------------------------------------------------
* Modulus flip-flop
* ------------------------------------------------------------------------------
* NAND2, dm = not(MODIN.q), has a whole cycle so 0.84 um throughout
XMN15  dm     MODIN  x2     VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN16  x2     q      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP15  dm     MODIN  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP16  dm     q      VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* master
XMN17  dm     ckb    na     VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP17  dm     ck     na     VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN18  nb     na     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP18  nb     na     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP19  k5     nb     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP20  na     ckb    k5     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN19  na     ck     k6     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN20  k6     nb     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, tb holds not(m)
XMN21  nb     ck     ta     VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP21  nb     ckb    ta     VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN22  tb     ta     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP22  tb     ta     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP23  k7     tb     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP24  ta     ck     k7     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN23  ta     ckb    k8     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN24  k8     tb     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* m to the AOI
XMN25  m      tb     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP25  m      tb     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MODOUT of cell 1 is FB, loaded by cell 0, 20 fF of wire and the PFD input
XMN26  MODOUT tb     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP26  MODOUT tb     VDD    VDD  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* 0.2 fF/um of the length given, 1 fF at least
Cw1    ckb    VSS    3f  $ 15 um
Cw2    ck     VSS    3f  $ 15 um
Cw3    dq     VSS    1f  $ 5 um
Cw4    ma     VSS    1f  $ 3 um
Cw5    mb     VSS    1f  $ 5 um
Cw6    sa     VSS    1f  $ 5 um
Cw7    q      VSS    2f  $ 10 um
Cw8    dm     VSS    1f  $ 5 um
Cw9    na     VSS    1f  $ 3 um
Cw10   nb     VSS    1f  $ 5 um
Cw11   ta     VSS    1f  $ 3 um
Cw12   tb     VSS    1f  $ 5 um
Cw13   m      VSS    1f  $ 5 um
Cw14   x1     VSS    1f  $ stack
Cw15   y1     VSS    1f  $ stack
Cw16   x2     VSS    1f  $ stack
Cw17   k1     VSS    1f  $ stack
Cw18   k2     VSS    1f  $ stack
Cw19   k3     VSS    1f  $ stack
Cw20   k4     VSS    1f  $ stack
Cw21   k5     VSS    1f  $ stack
Cw22   k6     VSS    1f  $ stack
Cw23   k7     VSS    1f  $ stack
Cw24   k8     VSS    1f  $ stack

.ends sulmo_div23
