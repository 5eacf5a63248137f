# Sulmo-Clock

Sulmo-Clock is an integer-N charge-pump PLL for SKY130 at 1.8 V. It multiplies a
40 MHz reference by N = 8 to 15 (320 to 600 MHz), gives eight ring phases and one
single-ended clock corrected to 50 % duty cycle. Regulated drain detection measures
the process corner from a long and a short nfet_01v8 and shifts the oscillator's
interpolation currents, so four capacitor-switched bands cover the range with a
narrow oscillator gain. Every analog block is a hand-written SPICE subcircuit of
kit devices in `spice/`.

## 1. Block diagram

```
 REF ─► sulmo_pfd ─UP/DN─► sulmo_cp ─► sulmo_lf ─VCTP/VCTN─► sulmo_rdd (V-I) ─VBF/VBS/VBP─► sulmo_ring ─► PH0..PH7
          ▲                  ▲ ICP                sulmo_bias ─► cp, rdd                      │ B1:B0
          └── FB ◄── sulmo_div (3 x sulmo_div23) ◄── sulmo_d2s ◄────── stage 0 ◄────────────┤ stages 1-3: equal d2s loads
                                                       └─► sulmo_dcc (drv, det, sa) ─► CLKOUT
```

The analog top is `spice/top/sulmo_pll.spice`. The control logic (sequencer, band
search, lock detection, registers and DCC calibration) is not written yet, so
every bench drives the controls as static levels.

## 2. Results

RESULTS_TABLE

## 3. Use

The project needs `signoff`, the sign-off command installed on this machine, with
ngspice 45 and the SKY130 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS
from `signoff run` is a sign-off. Today the run ends in SIGNOFF OPEN, and
`signoff/pending` lists every row, cell and fault not met or not built yet.

Two commands do all the set-up. The first runs the closed loop at the typical
corner and prints its figures. The second runs the unit tests and then
`signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and
fails on SIGNOFF FAIL. CI (`.ci/run`) calls the second.

```
make loop
make test
```

Single benches run with `make osc` or `make divider`, or
`signoff sim signoff/sulmo.toml BENCH --corner tt`.

## 4. Contents

The repository is laid out as follows.

| Folder | Holds |
|---|---|
| spice/ | one leaf subcircuit a file; parents in spice/top/ |
| sulmo/ | bench commands (osc, divider, loop), ngspice runner and measurement code |
| signoff/ | sulmo.toml, the locked limits copy, pending |
| tests/ | pytest of the measurement code and the runner, inputs in tests/cases/ |
| doc/ | datasheet, design review, failure log |
