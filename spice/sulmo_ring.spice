* ==============================================================================
* sulmo_ring.spice            Four-stage interpolating differential ring
* ==============================================================================
.subckt sulmo_ring VDD VSS VBF VBS VBP B0 B1 O0P O0N O1P O1N O2P O2N O3P O3N

* Each stage sums two source-coupled pairs on one symmetric load. The slow pair
* is fed by the previous stage and the fast pair by a feed-forward from two stages
* back, which leads by 45 degrees, so current moved into the VBF tail raises f.
* Tails are 8x the VBF/VBS diodes of sulmo_rdd (same L = 0.3 um). Loads stay
* at L = 0.15 um because pfet_01v8 |Vth| reaches 0.94 V at 0.3 um. The pairs are
* low-threshold devices, which lifts the tail drains by about 0.1 V where the
* load drop is largest (slow and cold).
*
* The fixed and band MIMs are trimmed against the phase buffers' input. Its
* load on a ring node grows as the frequency falls, so a change of the buffer
* input moves band 0 about three times as far as band 3.

* ------------------------------------------------------------------------------
* Stage 0
* ------------------------------------------------------------------------------
* symmetric load
XP0DP    O0P    O0P    VDD    VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP0BP    O0P    VBP    VDD    VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP0DN    O0N    O0N    VDD    VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP0BN    O0N    VBP    VDD    VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* slow pair
XN0SP    O0N    O3N    T0S    VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN0SN    O0P    O3P    T0S    VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* fast pair
XN0FP    O0N    O2N    T0F    VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN0FN    O0P    O2P    T0F    VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* tails
XN0TS    T0S    VBS    VSS    VSS sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
XN0TF    T0F    VBF    VSS    VSS sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
* fixed load, trimmed against the phase buffers' input
XC0PF   O0P    VSS    sky130_fd_pr__cap_mim_m3_1 w=11.27 l=11.27
XC0NF   O0N    VSS    sky130_fd_pr__cap_mim_m3_1 w=11.27 l=11.27
* band capacitors, bit 0 and bit 1 connected while the bit is low, the third in band 0 only
XC0P00  O0P    C0P0   sky130_fd_pr__cap_mim_m3_1 w=5.46 l=5.46
XS0P0    C0P0   B0B    VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC0P10  O0P    C0P1   sky130_fd_pr__cap_mim_m3_1 w=6.00 l=6.00
XC0P11  O0P    C0P1   sky130_fd_pr__cap_mim_m3_1 w=6.00 l=6.00
XS0P1    C0P1   B1B    VSS    VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XC0P20  O0P    C0P2   sky130_fd_pr__cap_mim_m3_1 w=4.40 l=4.40
XS0P2    C0P2   BZ     VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC0N00  O0N    C0N0   sky130_fd_pr__cap_mim_m3_1 w=5.46 l=5.46
XS0N0    C0N0   B0B    VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC0N10  O0N    C0N1   sky130_fd_pr__cap_mim_m3_1 w=6.00 l=6.00
XC0N11  O0N    C0N1   sky130_fd_pr__cap_mim_m3_1 w=6.00 l=6.00
XS0N1    C0N1   B1B    VSS    VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XC0N20  O0N    C0N2   sky130_fd_pr__cap_mim_m3_1 w=4.40 l=4.40
XS0N2    C0N2   BZ     VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
CwC0P2 C0P2 VSS 1f $ 5 um
CwC0N2 C0N2 VSS 1f $ 5 um
Cw0S  T0S  VSS 2f $ 10 um
Cw0F  T0F  VSS 2f $ 10 um

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------
* symmetric load
XP1DP    O1P    O1P    VDD    VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP1BP    O1P    VBP    VDD    VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP1DN    O1N    O1N    VDD    VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP1BN    O1N    VBP    VDD    VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* slow pair
XN1SP    O1N    O0P    T1S    VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN1SN    O1P    O0N    T1S    VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* fast pair
XN1FP    O1N    O3N    T1F    VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN1FN    O1P    O3P    T1F    VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* tails
XN1TS    T1S    VBS    VSS    VSS sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
XN1TF    T1F    VBF    VSS    VSS sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
* fixed load, trimmed against the phase buffers' input
XC1PF   O1P    VSS    sky130_fd_pr__cap_mim_m3_1 w=11.27 l=11.27
XC1NF   O1N    VSS    sky130_fd_pr__cap_mim_m3_1 w=11.27 l=11.27
* band capacitors, bit 0 and bit 1 connected while the bit is low, the third in band 0 only
XC1P00  O1P    C1P0   sky130_fd_pr__cap_mim_m3_1 w=5.46 l=5.46
XS1P0    C1P0   B0B    VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC1P10  O1P    C1P1   sky130_fd_pr__cap_mim_m3_1 w=6.00 l=6.00
XC1P11  O1P    C1P1   sky130_fd_pr__cap_mim_m3_1 w=6.00 l=6.00
XS1P1    C1P1   B1B    VSS    VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XC1P20  O1P    C1P2   sky130_fd_pr__cap_mim_m3_1 w=4.40 l=4.40
XS1P2    C1P2   BZ     VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC1N00  O1N    C1N0   sky130_fd_pr__cap_mim_m3_1 w=5.46 l=5.46
XS1N0    C1N0   B0B    VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC1N10  O1N    C1N1   sky130_fd_pr__cap_mim_m3_1 w=6.00 l=6.00
XC1N11  O1N    C1N1   sky130_fd_pr__cap_mim_m3_1 w=6.00 l=6.00
XS1N1    C1N1   B1B    VSS    VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XC1N20  O1N    C1N2   sky130_fd_pr__cap_mim_m3_1 w=4.40 l=4.40
XS1N2    C1N2   BZ     VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
CwC1P2 C1P2 VSS 1f $ 5 um
CwC1N2 C1N2 VSS 1f $ 5 um
Cw1S  T1S  VSS 2f $ 10 um
Cw1F  T1F  VSS 2f $ 10 um

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------
* symmetric load
XP2DP    O2P    O2P    VDD    VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP2BP    O2P    VBP    VDD    VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP2DN    O2N    O2N    VDD    VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP2BN    O2N    VBP    VDD    VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* slow pair
XN2SP    O2N    O1P    T2S    VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN2SN    O2P    O1N    T2S    VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* fast pair
XN2FP    O2N    O0P    T2F    VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN2FN    O2P    O0N    T2F    VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* tails
XN2TS    T2S    VBS    VSS    VSS sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
XN2TF    T2F    VBF    VSS    VSS sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
* fixed load, trimmed against the phase buffers' input
XC2PF   O2P    VSS    sky130_fd_pr__cap_mim_m3_1 w=11.27 l=11.27
XC2NF   O2N    VSS    sky130_fd_pr__cap_mim_m3_1 w=11.27 l=11.27
* band capacitors, bit 0 and bit 1 connected while the bit is low, the third in band 0 only
XC2P00  O2P    C2P0   sky130_fd_pr__cap_mim_m3_1 w=5.46 l=5.46
XS2P0    C2P0   B0B    VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC2P10  O2P    C2P1   sky130_fd_pr__cap_mim_m3_1 w=6.00 l=6.00
XC2P11  O2P    C2P1   sky130_fd_pr__cap_mim_m3_1 w=6.00 l=6.00
XS2P1    C2P1   B1B    VSS    VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XC2P20  O2P    C2P2   sky130_fd_pr__cap_mim_m3_1 w=4.40 l=4.40
XS2P2    C2P2   BZ     VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC2N00  O2N    C2N0   sky130_fd_pr__cap_mim_m3_1 w=5.46 l=5.46
XS2N0    C2N0   B0B    VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC2N10  O2N    C2N1   sky130_fd_pr__cap_mim_m3_1 w=6.00 l=6.00
XC2N11  O2N    C2N1   sky130_fd_pr__cap_mim_m3_1 w=6.00 l=6.00
XS2N1    C2N1   B1B    VSS    VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XC2N20  O2N    C2N2   sky130_fd_pr__cap_mim_m3_1 w=4.40 l=4.40
XS2N2    C2N2   BZ     VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
CwC2P2 C2P2 VSS 1f $ 5 um
CwC2N2 C2N2 VSS 1f $ 5 um
Cw2S  T2S  VSS 2f $ 10 um
Cw2F  T2F  VSS 2f $ 10 um

* ------------------------------------------------------------------------------
* Stage 3
* ------------------------------------------------------------------------------
* symmetric load
XP3DP    O3P    O3P    VDD    VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP3BP    O3P    VBP    VDD    VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP3DN    O3N    O3N    VDD    VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP3BN    O3N    VBP    VDD    VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* slow pair
XN3SP    O3N    O2P    T3S    VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN3SN    O3P    O2N    T3S    VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* fast pair
XN3FP    O3N    O1P    T3F    VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN3FN    O3P    O1N    T3F    VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* tails
XN3TS    T3S    VBS    VSS    VSS sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
XN3TF    T3F    VBF    VSS    VSS sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
* fixed load, trimmed against the phase buffers' input
XC3PF   O3P    VSS    sky130_fd_pr__cap_mim_m3_1 w=11.27 l=11.27
XC3NF   O3N    VSS    sky130_fd_pr__cap_mim_m3_1 w=11.27 l=11.27
* band capacitors, bit 0 and bit 1 connected while the bit is low, the third in band 0 only
XC3P00  O3P    C3P0   sky130_fd_pr__cap_mim_m3_1 w=5.46 l=5.46
XS3P0    C3P0   B0B    VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC3P10  O3P    C3P1   sky130_fd_pr__cap_mim_m3_1 w=6.00 l=6.00
XC3P11  O3P    C3P1   sky130_fd_pr__cap_mim_m3_1 w=6.00 l=6.00
XS3P1    C3P1   B1B    VSS    VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XC3P20  O3P    C3P2   sky130_fd_pr__cap_mim_m3_1 w=4.40 l=4.40
XS3P2    C3P2   BZ     VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC3N00  O3N    C3N0   sky130_fd_pr__cap_mim_m3_1 w=5.46 l=5.46
XS3N0    C3N0   B0B    VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC3N10  O3N    C3N1   sky130_fd_pr__cap_mim_m3_1 w=6.00 l=6.00
XC3N11  O3N    C3N1   sky130_fd_pr__cap_mim_m3_1 w=6.00 l=6.00
XS3N1    C3N1   B1B    VSS    VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XC3N20  O3N    C3N2   sky130_fd_pr__cap_mim_m3_1 w=4.40 l=4.40
XS3N2    C3N2   BZ     VSS    VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
CwC3P2 C3P2 VSS 1f $ 5 um
CwC3N2 C3N2 VSS 1f $ 5 um
Cw3S  T3S  VSS 2f $ 10 um
Cw3F  T3F  VSS 2f $ 10 um

* ------------------------------------------------------------------------------
* Band code inverters
* ------------------------------------------------------------------------------
XPI0     B0B    B0     VDD    VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI0     B0B    B0     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPI1     B1B    B1     VDD    VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI1     B1B    B1     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* band 0 only, NOR of the code bits
XPZ1     BZM    B0     VDD    VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPZ2     BZ     B1     BZM    VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNZ1     BZ     B0     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNZ2     BZ     B1     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
CwC0P0 C0P0 VSS 1f $ 5 um
CwC0P1 C0P1 VSS 1f $ 5 um
CwC0N0 C0N0 VSS 1f $ 5 um
CwC0N1 C0N1 VSS 1f $ 5 um
CwC1P0 C1P0 VSS 1f $ 5 um
CwC1P1 C1P1 VSS 1f $ 5 um
CwC1N0 C1N0 VSS 1f $ 5 um
CwC1N1 C1N1 VSS 1f $ 5 um
CwC2P0 C2P0 VSS 1f $ 5 um
CwC2P1 C2P1 VSS 1f $ 5 um
CwC2N0 C2N0 VSS 1f $ 5 um
CwC2N1 C2N1 VSS 1f $ 5 um
CwC3P0 C3P0 VSS 1f $ 5 um
CwC3P1 C3P1 VSS 1f $ 5 um
CwC3N0 C3N0 VSS 1f $ 5 um
CwC3N1 C3N1 VSS 1f $ 5 um
CwB0B B0B VSS 8f $ 40 um, to every stage
CwB1B B1B VSS 8f $ 40 um, to every stage
CwBZ  BZ  VSS 8f $ 40 um, to every stage
CwBZM BZM VSS 1f $ 5 um
.ends sulmo_ring
