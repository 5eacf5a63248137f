* ==============================================================================
* sulmo_div.spice               Feedback divider, N = 8 to 15
* ==============================================================================
* FB is the modulus output of cell 1, high for two or three input cycles. The
* modulus output of cell 0 would be high for one input cycle only, under the
* 1 ns the PFD needs once the ring runs above 1 GHz.
* The divider counts right from the DC point or any other state and needs no .ic.

.subckt sulmo_div VDD VSS CKIN P0 P1 P2 FB

* ------------------------------------------------------------------------------
* Cells, N = 8 + 4*P2 + 2*P1 + P0
* ------------------------------------------------------------------------------
X0     VDD VSS CKIN  FB    P0  ck1   mod0  sulmo_div23
X1     VDD VSS ck1   mod2  P1  ck2   FB    sulmo_div23
X2     VDD VSS ck2   VDD   P2  ck3   mod2  sulmo_div23

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw1    ck1    VSS    10f
Cw2    ck2    VSS    10f
Cw3    mod2   VSS    10f
Cw4    FB     VSS    10f

* unused outputs
Cw5    mod0   VSS    1f
Cw6    ck3    VSS    1f

.ends sulmo_div
