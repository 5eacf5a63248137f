* ==============================================================================
* sulmo_dcc.spice             Duty-cycle corrector with detector and comparator
* ==============================================================================

* ------------------------------------------------------------------------------
* Calibration sequence
* ------------------------------------------------------------------------------
* The loop must be locked, so a window of whole REF cycles holds a whole
* number of CLKOUT cycles. Every decision takes 8 REF cycles:
*   1. Write the trial code and hold RST high for 2 REF cycles. The driver
*      settles and INTP and INTN are precharged.
*   2. Drop RST on a rising REF edge and integrate for 4 REF cycles (100 ns,
*      60 CLKOUT cycles at 600 MHz).
*   3. Raise STROBE on the rising REF edge that closes the window and lower
*      it one REF cycle later. CMP holds the decision until the next strobe.
*   4. Read CMP and raise RST again.
* With SWAP low, CMP high means a CLKOUT duty above 50 %, so the code moves
* down. SWAP high reverses that sense.
* Run the 7-bit search, MSB first, with SWAP low (code A) and again with
* SWAP high (code B), and load (A + B + 1) / 2. The detector and comparator
* offsets push A and B apart by the same amount and drop out of the mean.
* After calibration, RST stays high and STROBE low.

.subckt sulmo_dcc VDD VSS EN IN D0 D1 D2 D3 D4 D5 D6 RST SWAP STROBE CLKOUT CMP

* ------------------------------------------------------------------------------
* Driver and output buffer
* ------------------------------------------------------------------------------
XDRV   VDD VSS EN IN D0 D1 D2 D3 D4 D5 D6 OUTD  sulmo_dcc_drv
Cw1    OUTD   VSS    10f  $ net between blocks
* FO3 into the clkbuf_16 input, 50 fF and the detector
XMPO1  OB     OUTD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNO1  OB     OUTD   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPO2  CLKOUT OB     VDD    VDD  sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMNO2  CLKOUT OB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
Cw2    OB     VSS    2f   $ 10 um
Cw3    CLKOUT VSS    10f  $ net between blocks

* ------------------------------------------------------------------------------
* Detector and comparator
* ------------------------------------------------------------------------------
XDET   VDD VSS EN CLKOUT RST SWAP INTP INTN  sulmo_dcc_det
XSA    VDD VSS STROBE INTP INTN CMP  sulmo_sa
Cw4    INTP   VSS    10f  $ net between blocks
Cw5    INTN   VSS    10f  $ net between blocks
Cw6    CMP    VSS    10f  $ net between blocks

.ends sulmo_dcc
