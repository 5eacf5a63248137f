* ==============================================================================
* sulmo_lf.spice              Differential series-RC loop filter
* ==============================================================================
.subckt sulmo_lf VCTP VCTN VSS

* ------------------------------------------------------------------------------
* Series resistors, 10 kOhm each
* ------------------------------------------------------------------------------
XRP   VCTP  ZP    VSS   sky130_fd_pr__res_high_po w=1 l=29.62
XRN   VCTN  ZN    VSS   sky130_fd_pr__res_high_po w=1 l=29.62

* ------------------------------------------------------------------------------
* Floating capacitor, 20 x 1.5 pF
* ------------------------------------------------------------------------------
XCZ1  ZP    ZN    sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCZ2  ZP    ZN    sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCZ3  ZP    ZN    sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCZ4  ZP    ZN    sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCZ5  ZP    ZN    sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCZ6  ZP    ZN    sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCZ7  ZP    ZN    sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCZ8  ZP    ZN    sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCZ9  ZP    ZN    sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCZ10 ZP    ZN    sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCZ11 ZP    ZN    sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCZ12 ZP    ZN    sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCZ13 ZP    ZN    sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCZ14 ZP    ZN    sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCZ15 ZP    ZN    sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCZ16 ZP    ZN    sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCZ17 ZP    ZN    sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCZ18 ZP    ZN    sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCZ19 ZP    ZN    sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCZ20 ZP    ZN    sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* ------------------------------------------------------------------------------
* Ripple capacitors, 1.5 pF a side
* ------------------------------------------------------------------------------
XCP   VCTP  VSS   sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCN   VCTN  VSS   sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* 150 um across the capacitor array
Cw1   ZP    VSS   30f
Cw2   ZN    VSS   30f

.ends sulmo_lf
