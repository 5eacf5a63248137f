* ==============================================================================
* sulmo_pfd.spice             NAND tristate phase-frequency detector
* ==============================================================================
.subckt sulmo_pfd VDD VSS REF FB EN UP UPB DN DNB

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------
* Both inputs get the same buffer, so that its delay cancels.
XPRB1 RI    REF   VDD   VDD   sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XNRB1 RI    REF   VSS   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XPRB2 RCK   RI    VDD   VDD   sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XNRB2 RCK   RI    VSS   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XPFB1 FI    FB    VDD   VDD   sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XNFB1 FI    FB    VSS   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XPFB2 FCK   FI    VDD   VDD   sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XNFB2 FCK   FI    VSS   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Flip-flop UP, D tied high
* ------------------------------------------------------------------------------
XPU1A UN1   UN4   VDD   VDD   sky130_fd_pr__pfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XPU1B UN1   UN2   VDD   VDD   sky130_fd_pr__pfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XNU1A UN1   UN4   U1S   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XNU1B U1S   UN2   VSS   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XPU2A UN2   UN1   VDD   VDD   sky130_fd_pr__pfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58
XPU2B UN2   CLR   VDD   VDD   sky130_fd_pr__pfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58
XPU2C UN2   RCK   VDD   VDD   sky130_fd_pr__pfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58
XNU2A UN2   UN1   U2S   VSS   sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XNU2B U2S   CLR   U2T   VSS   sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XNU2C U2T   RCK   VSS   VSS   sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XPU3A UN3   UN2   VDD   VDD   sky130_fd_pr__pfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XPU3B UN3   RCK   VDD   VDD   sky130_fd_pr__pfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XPU3C UN3   UN4   VDD   VDD   sky130_fd_pr__pfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XNU3A UN3   UN2   U3S   VSS   sky130_fd_pr__nfet_01v8 w=1.3   l=0.15 ad=0.377  as=0.377  pd=3.18   ps=3.18
XNU3B U3S   RCK   U3T   VSS   sky130_fd_pr__nfet_01v8 w=1.3   l=0.15 ad=0.377  as=0.377  pd=3.18   ps=3.18
XNU3C U3T   UN4   VSS   VSS   sky130_fd_pr__nfet_01v8 w=1.3   l=0.15 ad=0.377  as=0.377  pd=3.18   ps=3.18
XPU4A UN4   UN3   VDD   VDD   sky130_fd_pr__pfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XPU4B UN4   CLR   VDD   VDD   sky130_fd_pr__pfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XNU4A UN4   UN3   U4S   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XNU4B U4S   CLR   VSS   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XPU5A QU    UN2   VDD   VDD   sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58
XPU5B QU    QBU   VDD   VDD   sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58
XNU5A QU    UN2   U5S   VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XNU5B U5S   QBU   VSS   VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XPU6A QBU   QU    VDD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XPU6B QBU   CLR   VDD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XPU6C QBU   UN3   VDD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XNU6A QBU   QU    U6S   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XNU6B U6S   CLR   U6T   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XNU6C U6T   UN3   VSS   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Flip-flop DN, D tied high
* ------------------------------------------------------------------------------
XPD1A DN1   DN4   VDD   VDD   sky130_fd_pr__pfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XPD1B DN1   DN2   VDD   VDD   sky130_fd_pr__pfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XND1A DN1   DN4   D1S   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XND1B D1S   DN2   VSS   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XPD2A DN2   DN1   VDD   VDD   sky130_fd_pr__pfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58
XPD2B DN2   CLR   VDD   VDD   sky130_fd_pr__pfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58
XPD2C DN2   FCK   VDD   VDD   sky130_fd_pr__pfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58
XND2A DN2   DN1   D2S   VSS   sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XND2B D2S   CLR   D2T   VSS   sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XND2C D2T   FCK   VSS   VSS   sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XPD3A DN3   DN2   VDD   VDD   sky130_fd_pr__pfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XPD3B DN3   FCK   VDD   VDD   sky130_fd_pr__pfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XPD3C DN3   DN4   VDD   VDD   sky130_fd_pr__pfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XND3A DN3   DN2   D3S   VSS   sky130_fd_pr__nfet_01v8 w=1.3   l=0.15 ad=0.377  as=0.377  pd=3.18   ps=3.18
XND3B D3S   FCK   D3T   VSS   sky130_fd_pr__nfet_01v8 w=1.3   l=0.15 ad=0.377  as=0.377  pd=3.18   ps=3.18
XND3C D3T   DN4   VSS   VSS   sky130_fd_pr__nfet_01v8 w=1.3   l=0.15 ad=0.377  as=0.377  pd=3.18   ps=3.18
XPD4A DN4   DN3   VDD   VDD   sky130_fd_pr__pfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XPD4B DN4   CLR   VDD   VDD   sky130_fd_pr__pfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XND4A DN4   DN3   D4S   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XND4B D4S   CLR   VSS   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XPD5A QD    DN2   VDD   VDD   sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58
XPD5B QD    QBD   VDD   VDD   sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58
XND5A QD    DN2   D5S   VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XND5B D5S   QBD   VSS   VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XPD6A QBD   QD    VDD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XPD6B QBD   CLR   VDD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XPD6C QBD   DN3   VDD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XND6A QBD   QD    D6S   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XND6B D6S   CLR   D6T   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XND6C D6T   DN3   VSS   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Reset path
* ------------------------------------------------------------------------------
* One AND-OR-invert stage clears both flip-flops, or holds them clear while EN is low.
XPEI  ENB   EN    VDD   VDD   sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XNEI  ENB   EN    VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 ad=0.1885 as=0.1885 pd=1.88   ps=1.88
XPRA  RP    QU    VDD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XPRB  RP    QD    VDD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XPRE  CLR   ENB   RP    VDD   sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XNRA  CLR   QU    RS    VSS   sky130_fd_pr__nfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58
XNRB  RS    QD    VSS   VSS   sky130_fd_pr__nfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58
XNRE  CLR   ENB   VSS   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Output drivers UP
* ------------------------------------------------------------------------------
XPUO1 UA    QU    VDD   VDD   sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XNUO1 UA    QU    VSS   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XPUO2 UP    UA    VDD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XNUO2 UP    UA    VSS   VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
* Pass gate matches one inverter delay, so UP and UPB cross together.
XNUT  UT    VDD   QU    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XPUT  UT    VSS   QU    VDD   sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XPUO3 UPB   UT    VDD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XNUO3 UPB   UT    VSS   VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Output drivers DN
* ------------------------------------------------------------------------------
XPDO1 DA    QD    VDD   VDD   sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XNDO1 DA    QD    VSS   VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XPDO2 DN    DA    VDD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XNDO2 DN    DA    VSS   VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
* Pass gate matches one inverter delay, so DN and DNB cross together.
XNDT  DT    VDD   QD    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XPDT  DT    VSS   QD    VDD   sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XPDO3 DNB   DT    VDD   VDD   sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XNDO3 DNB   DT    VSS   VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* 5 um a net, 10 um on the reset line
Cw1   RI    VSS   1f
Cw2   RCK   VSS   1f
Cw3   FI    VSS   1f
Cw4   FCK   VSS   1f
Cw5   UN1   VSS   1f
Cw6   UN2   VSS   1f
Cw7   UN3   VSS   1f
Cw8   UN4   VSS   1f
Cw9   QU    VSS   1f
Cw10  QBU   VSS   1f
Cw11  U1S   VSS   1f
Cw12  U2S   VSS   1f
Cw13  U3S   VSS   1f
Cw14  U4S   VSS   1f
Cw15  U5S   VSS   1f
Cw16  U6S   VSS   1f
Cw17  U2T   VSS   1f
Cw18  U3T   VSS   1f
Cw19  U6T   VSS   1f
Cw20  DN1   VSS   1f
Cw21  DN2   VSS   1f
Cw22  DN3   VSS   1f
Cw23  DN4   VSS   1f
Cw24  QD    VSS   1f
Cw25  QBD   VSS   1f
Cw26  D1S   VSS   1f
Cw27  D2S   VSS   1f
Cw28  D3S   VSS   1f
Cw29  D4S   VSS   1f
Cw30  D5S   VSS   1f
Cw31  D6S   VSS   1f
Cw32  D2T   VSS   1f
Cw33  D3T   VSS   1f
Cw34  D6T   VSS   1f
Cw35  ENB   VSS   1f
Cw36  RP    VSS   1f
Cw37  RS    VSS   1f
Cw38  CLR   VSS   2f
Cw39  UA    VSS   1f
Cw40  UT    VSS   1f
Cw41  DA    VSS   1f
Cw42  DT    VSS   1f

.ends sulmo_pfd
