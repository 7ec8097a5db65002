# topaz-loop

topaz-loop is an integer-N charge-pump PLL for the core clock of a many-core
accelerator in IHP SG13G2 CMOS. It multiplies a 50 MHz reference by N = 7 to 11
into a 350 to 550 MHz clock at 1.2 V ± 5 % from -40 to 125 °C, with a loop
bandwidth near 2 MHz. It carries the precharge-PFD loop of *Design of PLL using
SCL-180nm Technology* (Iyengar and Patel) into SG13G2, and closes that paper's
open problems: a dump buffer removes the pump's bootstrapping, the single-band
VCO becomes an eight-band starved ring that covers every corner, and every
current comes from a V/R reference so the bandwidth holds over process.

```
             +-----+  up,upb  +-------------+  vctrl  +------------+ out_buf +---------------+
  ref  ----->| pfd |--------->| charge_pump |----+--->|    vco     |-------->| output_buffer |--> clk_out
  50 MHz     |     |  dn,dnb  |  + buffer   |    |    | 5 stages   |         +---------------+    100 fF
             +-----+--------->+-------------+    |    | 3-bit band |
                ^          icp ^   preset ^      |    +------------+
                |                         |  loop_filter    | out_div     ^ iref_vco, preset, band
                |  div_out  +-----------------+  R,C1 || C2 |
                +-----------|     divider     |<------------+
                            +-----------------+
                               ^ ratio, reset
  bias: beta multiplier and start-up, V/R reference --> iref_cp, iref_vco
```

## Results

RESULTS_TABLE

## Use

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3
with the packages of `requirements.txt`, and `signoff`, the sign-off command
that judges every row of the specification. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the
pending list.

```
pip install -r requirements.txt
make loop     # the whole transistor loop locking at the typical corner, plot in doc/plots/
make test     # unit tests, then signoff run on every row, then the pending list
```

`.ci/run` installs what CI needs and runs `make test`.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, pll.spice connects them |
| benches/ | ngspice decks, the loop bench and their measurement code |
| signoff/ | topaz.toml, the locked topaz.limits.toml, pending |
| tests/ | unit tests of the measurement code, cases/ |
| doc/ | datasheet, design review, design failures, plots/ |
