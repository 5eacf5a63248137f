Sulmo-Clock standby current of the analog top
* ==============================================================================
* standby.spice                Supply current of the analog top with EN low
* ==============================================================================

.include $ROOT/spice/top/sulmo_div.spice
.include $ROOT/spice/top/sulmo_dcc.spice
.include $ROOT/spice/top/sulmo_pll.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Only Vdd feeds the IP. The control drivers and the pin loads are kit cells
* on supplies of their own, so their current is kept out of the figure.
Vdd    vdd    0      {vdd}
Vlogic vlogic 0      {vdd}
Vload  vload  0      {vdd}

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
Vref   refsrc 0      pulse(0 {vdd} 1n 0.5n 0.5n 12n 25n)
Rref   refsrc ref    50
Cref   ref    0      0.5p

* ------------------------------------------------------------------------------
* Controls at their IDLE values
* ------------------------------------------------------------------------------
* sulmo_ctrl after reset with pll_en cleared: band 0, pump code 15, N = 15,
* DCC code 64, PRE and the detector's RST high. Each level drives a buf_2, as
* a logic output would.
Ven     en_l     0      0
Vrdden  rdden_l  0      {vdd}
Vpre    pre_l    0      {vdd}
Vb0     b0_l     0      0
Vb1     b1_l     0      0
Vp0     p0_l     0      {vdd}
Vp1     p1_l     0      {vdd}
Vp2     p2_l     0      {vdd}
Vp3     p3_l     0      {vdd}
Vp4     p4_l     0      0
Vn0     n0_l     0      {vdd}
Vn1     n1_l     0      {vdd}
Vn2     n2_l     0      {vdd}
Vd0     d0_l     0      0
Vd1     d1_l     0      0
Vd2     d2_l     0      0
Vd3     d3_l     0      0
Vd4     d4_l     0      0
Vd5     d5_l     0      0
Vd6     d6_l     0      {vdd}
Vdrst   drst_l   0      {vdd}
Vdswap  dswap_l  0      0
Vstrobe strobe_l 0      0

Xen     en_l     0 0 vlogic vlogic en      sky130_fd_sc_hd__buf_2
Xrdden  rdden_l  0 0 vlogic vlogic rdden   sky130_fd_sc_hd__buf_2
Xpre    pre_l    0 0 vlogic vlogic pre     sky130_fd_sc_hd__buf_2
Xb0     b0_l     0 0 vlogic vlogic b0      sky130_fd_sc_hd__buf_2
Xb1     b1_l     0 0 vlogic vlogic b1      sky130_fd_sc_hd__buf_2
Xp0     p0_l     0 0 vlogic vlogic p0      sky130_fd_sc_hd__buf_2
Xp1     p1_l     0 0 vlogic vlogic p1      sky130_fd_sc_hd__buf_2
Xp2     p2_l     0 0 vlogic vlogic p2      sky130_fd_sc_hd__buf_2
Xp3     p3_l     0 0 vlogic vlogic p3      sky130_fd_sc_hd__buf_2
Xp4     p4_l     0 0 vlogic vlogic p4      sky130_fd_sc_hd__buf_2
Xn0     n0_l     0 0 vlogic vlogic n0      sky130_fd_sc_hd__buf_2
Xn1     n1_l     0 0 vlogic vlogic n1      sky130_fd_sc_hd__buf_2
Xn2     n2_l     0 0 vlogic vlogic n2      sky130_fd_sc_hd__buf_2
Xd0     d0_l     0 0 vlogic vlogic d0      sky130_fd_sc_hd__buf_2
Xd1     d1_l     0 0 vlogic vlogic d1      sky130_fd_sc_hd__buf_2
Xd2     d2_l     0 0 vlogic vlogic d2      sky130_fd_sc_hd__buf_2
Xd3     d3_l     0 0 vlogic vlogic d3      sky130_fd_sc_hd__buf_2
Xd4     d4_l     0 0 vlogic vlogic d4      sky130_fd_sc_hd__buf_2
Xd5     d5_l     0 0 vlogic vlogic d5      sky130_fd_sc_hd__buf_2
Xd6     d6_l     0 0 vlogic vlogic d6      sky130_fd_sc_hd__buf_2
Xdrst   drst_l   0 0 vlogic vlogic drst    sky130_fd_sc_hd__buf_2
Xdswap  dswap_l  0 0 vlogic vlogic dswap   sky130_fd_sc_hd__buf_2
Xstrobe strobe_l 0 0 vlogic vlogic strobe  sky130_fd_sc_hd__buf_2

Cw_en      en      0      10f
Cw_rdden   rdden   0      10f
Cw_pre     pre     0      10f
Cw_b0      b0      0      10f
Cw_b1      b1      0      10f
Cw_p0      p0      0      10f
Cw_p1      p1      0      10f
Cw_p2      p2      0      10f
Cw_p3      p3      0      10f
Cw_p4      p4      0      10f
Cw_n0      n0      0      10f
Cw_n1      n1      0      10f
Cw_n2      n2      0      10f
Cw_d0      d0      0      10f
Cw_d1      d1      0      10f
Cw_d2      d2      0      10f
Cw_d3      d3      0      10f
Cw_d4      d4      0      10f
Cw_d5      d5      0      10f
Cw_d6      d6      0      10f
Cw_drst    drst    0      10f
Cw_dswap   dswap   0      10f
Cw_strobe  strobe  0      10f

* ------------------------------------------------------------------------------
* Analog top and pin loads
* ------------------------------------------------------------------------------
Xpll   vdd 0 ref clkout ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 en rdden b0 b1 p0 p1 p2 p3 p4 pre
+      n0 n1 n2 d0 d1 d2 d3 d4 d5 d6 drst dswap strobe fb up dn cmp sulmo_pll

Xclk   clkout 0 0 vload vload clkload sky130_fd_sc_hd__clkbuf_16
Cclk   clkout 0      50f
Xph0   ph0    0 0 vload vload phload0 sky130_fd_sc_hd__clkbuf_2
Xph1   ph1    0 0 vload vload phload1 sky130_fd_sc_hd__clkbuf_2
Xph2   ph2    0 0 vload vload phload2 sky130_fd_sc_hd__clkbuf_2
Xph3   ph3    0 0 vload vload phload3 sky130_fd_sc_hd__clkbuf_2
Xph4   ph4    0 0 vload vload phload4 sky130_fd_sc_hd__clkbuf_2
Xph5   ph5    0 0 vload vload phload5 sky130_fd_sc_hd__clkbuf_2
Xph6   ph6    0 0 vload vload phload6 sky130_fd_sc_hd__clkbuf_2
Xph7   ph7    0 0 vload vload phload7 sky130_fd_sc_hd__clkbuf_2
Cph0   ph0    0      20f
Cph1   ph1    0      20f
Cph2   ph2    0      20f
Cph3   ph3    0      20f
Cph4   ph4    0      20f
Cph5   ph5    0      20f
Cph6   ph6    0      20f
Cph7   ph7    0      20f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The divider's latches with a static clock allow several DC solutions. At ff
* gmin and source stepping then failed, and the transient operating point
* behind them had not ended after 10 minutes. Its clock and modulus lines are
* seeded low and each step may take 300 iterations, so source stepping
* converges. A separate op converged this way but the transient's own solve
* after it did not, so the DC point is read at the first time point.
.options itl1=300
.nodeset v(xpll.xdiv.ck1)=0 v(xpll.xdiv.ck2)=0 v(xpll.xdiv.mod2)=0 v(fb)=0

.control
set num_threads=1
tran 10p 100n 0 50p
let standby_op_ua = -i(vdd)[0] * 1e6
let logic_op_ua = -i(vlogic)[0] * 1e6
let load_op_ua = -i(vload)[0] * 1e6
echo "standby_op_ua = $&standby_op_ua"
echo "logic_op_ua = $&logic_op_ua"
echo "load_op_ua = $&load_op_ua"

* The average runs over the last three REF cycles, since the comparator's
* output latch starts at its metastable point (26 uA at tt) and resolves
* within 2 ns. The average over all four cycles is printed beside it.
meas tran supply_avg avg i(vdd) from=25n to=100n
meas tran supply_all avg i(vdd) from=0 to=100n
meas tran logic_avg avg i(vlogic) from=25n to=100n
meas tran load_avg avg i(vload) from=25n to=100n
let standby_ua = -supply_avg * 1e6
let standby_full_ua = -supply_all * 1e6
let logic_ua = -logic_avg * 1e6
let load_ua = -load_avg * 1e6
echo "standby_ua = $&standby_ua"
echo "standby_full_ua = $&standby_full_ua"
echo "logic_ua = $&logic_ua"
echo "load_ua = $&load_ua"
.endc
.end
