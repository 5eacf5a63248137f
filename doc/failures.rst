.. ==============================================================================
.. failures.rst                Design failures met and how they were fixed
.. ==============================================================================

Failure log
===========

Each entry gives what failed, its cause and the fix. Entries are grouped by
block, in the order they were met.

1. Loop and benches
-------------------

- The behavioural stand-in loop, kept out of the product, first drifted off
  instead of settling. The flip-flops of its detector had set and reset
  swapped, so UP was never cleared. Fixed in the stand-in, after which it
  settled from a 1 ns step in about 1 us with the nominal loop values.
- The first placement run for the phase step held REF low. The first FB edge
  then set DN, which stayed high until a REF edge came and pumped the filter
  down, so the free-running grid was 26 ns and not 25 ns. The placement run
  now holds the pump at code 0.
- The first transistor loop run started 17 MHz below 600 MHz. Its preset came
  from a characterisation deck without the 10 fF wire loads on the ring
  outputs, which runs the ring about 3 % fast. The phase error grew to 5 ns
  and had not settled after 3 us. The preset now comes from the oscillator
  bench's circuit and is corrected once from the whole deck's own
  free-running frequency.
- The same run took 42 CPU minutes for 3 us, against a budget of 20. The pump
  (234 devices) and the DCC driver (382 devices) were built of repeated unit
  devices, and every device is evaluated at every time step. The kit's mult
  parameter is ignored by ngspice here, and nf or wider single devices change
  the current per unit by up to 30 %, so merging units was not an option.
  Both cells were redesigned with far fewer devices.
- signoff read log lines such as "N = 8: band 0" on the bench's standard
  error as figures. Log lines no longer hold an equals sign.
- wrdata printed eight digits, so samples less than a femtosecond apart near
  an edge repeated their time and the edge measurement refused them. The
  runner now sets twelve digits.
