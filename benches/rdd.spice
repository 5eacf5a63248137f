Sulmo-Clock detection bias, regulation loop margin and V-I converter
* ==============================================================================
* rdd.spice                   Regulation loop gain and V-I converter headroom
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Ven    en     0      {vdd}
Vrdd   rdden  0      {vdd}
Vb0    b0     0      0
Vb1    b1     0      0
Vcm    cm     0      {vdd/2}
Vdiff  vdh    0      0
Ectp   vctp   cm     vdh  0  0.5
Ectn   vctn   cm     vdh  0  -0.5

* ------------------------------------------------------------------------------
* Three identical detection biases
* ------------------------------------------------------------------------------
* The loop gain T is read at the short device's gate (G2) from Blackman's
* relation, Zclosed = Zdead / (1 + T). Zclosed is the impedance at G2 of the
* working copy. The dead copy has its short device's drain (DS) held at AC
* ground by 1 uF, which opens the loop without moving the operating point.
*
* The 1 uF returns to Eref, which follows the DS of a third copy that is not
* excited, so it carries no charge while the operating point is found. Where
* gmin and source stepping fail (ss, -40 C, 1.71 V), ngspice finds that point
* by a transient, and a 1 uF to ground then left the dead DS at 1.51 V with
* its currents out of balance, which read as a crossover of 106 MHz.
Xbias  vdd 0 en irdd icp                                   sulmo_bias
XPicp  icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrdd   vdd 0 en irdd vctp vctn rdden vbf vbs vbp              sulmo_rdd
Xring  vdd 0 vbf vbs vbp b0 b1 o0p o0n o1p o1n o2p o2n o3p o3n sulmo_ring

Xbiasd vdd 0 en irddd icpd                                 sulmo_bias
XPicpd icpd icpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrddd  vdd 0 en irddd vctp vctn rdden vbfd vbsd vbpd          sulmo_rdd
Xringd vdd 0 vbfd vbsd vbpd b0 b1 d0p d0n d1p d1n d2p d2n d3p d3n sulmo_ring
Cdead  xrddd.ds dsref 1u

Xbiasr vdd 0 en irddr icpr                                 sulmo_bias
XPicpr icpr icpr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrddr  vdd 0 en irddr vctp vctn rdden vbfr vbsr vbpr          sulmo_rdd
Xringr vdd 0 vbfr vbsr vbpr b0 b1 r0p r0n r1p r1n r2p r2n r3p r3n sulmo_ring
Eref   dsref  0      xrddr.ds 0  1

* unit AC current into the working and the dead G2
Iinj   0 xrdd.g2  dc 0 ac 1
Iinjd  0 xrddd.g2 dc 0 ac 1

* copies of one ring tail on each of VBF and VBS, for the steering current
XNcf   vmf vbf 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNcs   vms vbs 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vmf    vdd vmf 0
Vms    vdd vms 0

* nets between blocks
Cw_irdd  irdd  0  10f
Cw_icp   icp   0  10f
Cw_vbf   vbf   0  10f
Cw_vbs   vbs   0  10f
Cw_vbp   vbp   0  10f
Cw_irddd irddd 0  10f
Cw_icpd  icpd  0  10f
Cw_vbfd  vbfd  0  10f
Cw_vbsd  vbsd  0  10f
Cw_vbpd  vbpd  0  10f
Cw_irddr irddr 0  10f
Cw_icpr  icpr  0  10f
Cw_vbfr  vbfr  0  10f
Cw_vbsr  vbsr  0  10f
Cw_vbpr  vbpr  0  10f

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
.control
set num_threads=1

* loop gain at Vd = 0
* Below a few kHz the 1 uF no longer holds DS, so the sweep starts at 10 kHz.
ac dec 40 10k 10g
let zclosed = v(xrdd.g2)
let zdead = v(xrddd.g2)
let loop = zdead / zclosed - 1
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossover_hz when loop_db = 0 fall = 1
meas ac loop_phase_deg find loop_deg at = crossover_hz
meas ac loop_low_db find loop_db at = 10k
* phase at crossover taken into (-360, 0], since cph may start a turn away
let lag = loop_phase_deg - 360 * ceil(loop_phase_deg / 360)
let pm = 180 + lag
echo "loop_pm_deg = $&pm"
let crossover_mhz = crossover_hz / 1e6
echo "loop_crossover_mhz = $&crossover_mhz"

* V-I converter headroom and steering gain over the control range
dc Vdiff -0.5 0.5 0.125
let s1_min = vecmin(v(xrdd.s1))
let s2_min = vecmin(v(xrdd.s2))
let control_tail = (s1_min + s2_min - abs(s1_min - s2_min)) / 2
let detection_tail = vecmin(v(xrdd.dt))
let steer = i(vmf) - i(vms)
let gm = deriv(steer)
let gm_drop = 100 * (1 - vecmin(gm) / gm[4])
echo "control_tail_min_v = $&control_tail"
echo "detection_tail_min_v = $&detection_tail"
echo "control_gm_drop_pct = $&gm_drop"
.endc

.end
