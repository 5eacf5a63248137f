* ==============================================================================
* lowpass.spice               RC low-pass for the ngspice runner tests
* ==============================================================================
.subckt lowpass in out
R1 in out 1k
C1 out 0 1n
.ends lowpass
