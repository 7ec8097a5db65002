# topaz-loop

topaz-loop is an integer-N charge-pump PLL for the core clock of a many-core
accelerator in IHP SG13G2 CMOS. It multiplies a 50 MHz reference by N = 7 to
11 into a 350 to 550 MHz clock at 1.2 V ± 5 % from -40 to 125 °C, and is
designed for a loop bandwidth near 2 MHz. It carries the precharge-PFD loop
of *Design of PLL using SCL-180nm Technology* (Iyengar and Patel) into
SG13G2 and closes that paper's open problems. A dump buffer removes the
pump's bootstrapping, the single-band VCO becomes an eight-band starved ring
that covers every corner, and every current comes from a V/R reference, so
Icp·R follows vdd and an rppd ratio rather than mobility. This release holds
the analog blocks as schematics and the whole loop on transistors. The
control logic, the model, the noise budget and the layout come next, and
signoff/pending lists them.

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

Every figure below comes from `signoff run signoff/topaz.toml` on the
schematic netlists, in the CI run of this release on a clean clone, and is the
worst over the corners tt, slow and fast (and the mismatch run where named).
Rows without a figure wait for the model, the logic or the flow, and stand in
signoff/pending.

| Row | Specification | Result | Worst at | Bench |
|---|---|---|---|---|
| Lowest frequency of band 0 | ≤ 350 MHz | 321.3 MHz | fast | vco |
| Highest frequency of band 7 | ≥ 550 MHz | 632.0 MHz | slow | vco |
| Least band overlap | ≥ 10 % | 27.7 % | slow | vco |
| Lock error, transistor loop at tt | ≤ 200 ps | 5.2 ps | tt | loop |
| Lock error, transistor loop at every corner | ≤ 200 ps | 10.0 ps | slow | loop |
| Power at 550 MHz | ≤ 20 mW | 3.11 mW | tt | loop |
| Static phase error | ±200 ps | -4.9 ps | fast | spe |
| Static phase error, mismatch | ±200 ps | -27.9 ps | tt, sample 9 | spe |
| Duty cycle error | ≤ 5 % | 1.51 % | slow | duty |
| Duty cycle error, mismatch | ≤ 5 % | 1.05 % | tt, sample 3 | duty |
| Reference spur | ≤ -32 dBc | -84.3 dBc | fast | spur |
| Lock time | ≤ 15 µs | not built | | model |
| Bandwidth | 1.2 to 3 MHz | not built | | model |
| Phase margin | ≥ 50° | not built | | model |
| Jitter, 10 kHz to 25 MHz | ≤ 12 ps | not built | | model |
| Model against transistor loop | ≤ 20 % | not built | | loop |
| Logic bench, reset test, flow | 0 failures, no negative slack | not built | | logic, flow |

The project's own rows from the design review (divider speed, pump codes,
preset, detector range, bias) are met at every corner and are listed in
doc/datasheet.rst.

## Use

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3
and `signoff`, the sign-off command that judges every row of the
specification. Only a run whose last line reads `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failure is on the pending list,
signoff/pending. On a fresh machine two commands do the rest, and each
installs the Python packages of requirements.txt first:

```
make loop     # the whole transistor loop locking at tt, about 20 minutes, plot in doc/plots/
make test     # unit tests, signoff run on every row, then the pending list
```

`.ci/run` installs what CI needs and runs `make test`. Other targets:
`make tuning` (tuning curves at tt), `make bringup` (the loop with any block
on a behavioural stand-in) and `make area`.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, pll.spice connects them |
| benches/ | ngspice decks, the loop bench and their measurement code |
| signoff/ | topaz.toml, the locked topaz.limits.toml, pending |
| tests/ | unit tests of the measurement code, their cases/, and faults/ with the planted test bugs |
| doc/ | datasheet, design review, design failures, plots/ |
