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
the analog blocks as schematics with the detector and the charge pump also
drawn, so that every bench that uses them simulates their extracted
netlists, the whole loop on transistors, the control logic topaz_ctrl,
routed by the kit's stock OpenROAD flow, and a real-number model of the loop
around it with a noise budget. Half mode, a divide-by-2 output path for an
exact duty cycle, has its circuits (a high range of the ring and an output
path with a toggle halver) and its transistor benches. Half mode in the
logic and the model, and the drawn oscillator and output path, are not
built yet. signoff/pending lists every open item. One row stands unmet, the
model's agreement with the transistor loop once the phase error is under
100 ps.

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

The table below is written by `make results` (benches/results.py) from the
spec/values.csv that one whole run leaves for each configuration in signoff/
(topaz, pfd and charge_pump), and names the run of each. The Bench column
gives the configuration of every row in parentheses. Each figure is the
worst over the corners tt, slow and fast, and the mismatch run where the row
has one. The table now here is from the clean-clone CI run of this release
on 8 cores. "extracted" marks a bench that simulates the drawn detector
or pump from its layout. The topaz benches take the other blocks from their
schematics, and pfd_width and pump_match simulate their drawn block alone. A
missed row stands in signoff/pending with its reason.

<!-- results start -->

Each result is the worst over the corners and samples of its rows, in the run of the configuration named beside its bench. A stretch row gates nothing, so a result outside it reads "stretch not met" and is no failure.

- topaz: `signoff run signoff/topaz.toml, charge_pump and pfd extracted and schematic netlists, corners tt, slow and fast, 10 mismatch samples`
- charge_pump: `signoff run signoff/charge_pump.toml, charge_pump extracted netlist, corners tt, slow and fast`
- pfd: `signoff run signoff/pfd.toml, pfd extracted netlist, corners tt, slow and fast`

| Row | Specification | Result | Worst at | Bench | From |
|---|---|---|---|---|---|
| Lowest frequency of band 0 | ≤ 350 MHz | 305.9 MHz | fast | vco (topaz) | schematic |
| Highest frequency of band 7 | ≥ 550 MHz | 650.4 MHz | slow | vco (topaz) | schematic |
| Least band overlap | ≥ 10 % | 28.1 % | slow | vco (topaz) | schematic |
| Lock error, transistor loop at tt | ≤ 200 ps | 53.0 ps | tt | loop (topaz) | extracted |
| Lock error, transistor loop at every corner | ≤ 200 ps | 81.8 ps | slow | loop (topaz) | extracted |
| Power at 550 MHz | ≤ 20 mW | 8.5 mW | tt | loop (topaz) | extracted |
| Static phase error | ±200 ps | 49.1 ps | tt | spe (topaz) | extracted |
| Static phase error, mismatch | ±200 ps | 80.8 ps | tt, sample 1 | spe (topaz) | extracted |
| Duty cycle error | ≤ 5 % | 2.06 % | tt | duty (topaz) | schematic |
| Duty cycle error, mismatch | ≤ 5 % | 2.56 % | tt, sample 7 | duty (topaz) | schematic |
| Reference spur | ≤ -32 dBc | -74.4 dBc | fast | spur (topaz) | extracted |
| Detector up and dn pulse width at zero offset | 100 to 500 ps | 422.3 ps | slow | pfd_width (pfd) | extracted |
| Pump up and down current difference | ≤ 10 % | 7.14 % | fast | pump_match (charge_pump) | extracted |
| Lock time | ≤ 15 µs | 10.2 µs | slow | model (topaz) | model |
| Bandwidth (unity-gain frequency of the open loop) | 1.2 to 3 MHz | 2.73 MHz | fast | model (topaz) | model |
| Phase margin | ≥ 50° | 54.7° | fast | model (topaz) | model |
| Jitter, 10 kHz to 25 MHz | ≤ 12 ps | 7.59 ps | slow | model (topaz) | model |
| Jitter, 10 kHz to 25 MHz (stretch row) | ≤ 10 ps | 7.59 ps | slow | model (topaz) | model |
| Model against transistor loop | ≤ 20 % | 5.13 % | slow | loop (topaz) | extracted, model |
| Self-checking loop bench | ≤ 0 | 0 | tt | model (topaz) | model |
| Logic bench and reset test | ≤ 0 | 0 | tt | logic (topaz) | RTL |
| Flow setup slack | ≥ 0 ns | 2.43 ns | tt | flow (topaz) | routed |
| Flow hold slack | ≥ 0 ns | 0.067 ns | tt | flow (topaz) | routed |
| Flow violations | ≤ 0 | 0 | tt | flow (topaz) | routed |
| Half mode: lowest ring frequency of band 0, high range | ≤ 700 MHz | 619.2 MHz | fast | vco (topaz) | schematic |
| Half mode: highest ring frequency of band 7, high range | ≥ 1100 MHz | 1231 MHz | slow | vco (topaz) | schematic |
| Half mode: least band overlap, high range | ≥ 10 % | 22.2 % | slow | vco (topaz) | schematic |
| Half mode: duty cycle error | ≤ 1 % | 0.318 % | fast | duty (topaz) | schematic |
| Half mode: duty cycle error, mismatch | ≤ 1 % | 0.882 % | tt, sample 7 | duty (topaz) | schematic |
| Half mode: duty cycle error (stretch row) | ≤ 0.5 % | 0.318 % | fast | duty (topaz) | schematic |
| Half mode: reference spur | ≤ -32 dBc | -78.2 dBc | fast | spur (topaz) | extracted |
| Half mode: power at 550 MHz | ≤ 20 mW | 16.9 mW | tt | half_loop (topaz) | extracted |
| Half mode: lock error, settling run | ≤ 200 ps | 103.4 ps | slow | half_loop (topaz) | behavioural oscillator, extracted |
| Half mode: cycles with a wrong count, ten cycles on transistors | ≤ 0 | 0 | tt | half_loop (topaz) | extracted |
| Half mode: corrections of the wrong sign, ten cycles on transistors | ≤ 0 | 0 | tt | half_loop (topaz) | extracted |
| Half mode: lock time | ≤ 15 µs | not built |  | model (topaz) |  |
| Half mode: bandwidth (unity-gain frequency of the open loop) | 1.2 to 3 MHz | not built |  | model (topaz) |  |
| Half mode: phase margin | ≥ 50° | not built |  | model (topaz) |  |
| Half mode: jitter, 10 kHz to 25 MHz | ≤ 12 ps | not built |  | model (topaz) |  |
| Half mode: lock after a change of mode | ≤ 15 µs | not built |  | model (topaz) |  |

<!-- results end -->

`signoff run --release` was tried in an earlier release, on a clean clone of aecfb86 (6 cores, empty
HOME): charge_pump and pfd end in SIGNOFF PASS, and topaz ends in SIGNOFF
FAIL, because the release bars admit no open row and small_step_agreement
(161.4 % at slow against 20 %) stands on signoff/pending. Its planted faults
were all caught. No release can be cut until that row is met.

The project's own rows from the design review (divider speed, pump codes,
preset, detector range and gain, bias, model agreement near lock) are in
doc/datasheet.rst, and doc/design_review.rst names the test of each case.

## Use

The project needs ngspice 45, Icarus Verilog 13, Verilator, Yosys, the
OpenROAD flow scripts under `$FLOW_HOME`, KLayout's Python module (the
`$PYTHON_EXE` of the kit's tools, or `pip install klayout`), Magic and
Netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and `signoff`, the sign-off command that judges every row of the
specification. Only a run whose last line reads `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failure is on the pending list,
signoff/pending. On a fresh machine two commands do the rest, and each
installs the Python packages of requirements.txt first:

```
make loop     # the whole transistor loop locking at tt beside the model, about 30 to 40 minutes here (36.8 CPU-minutes in the CI run of this release), plot in doc/plots/
make test     # unit tests, lint, the layouts, signoff run on every configuration in signoff/, then the pending list
```

`.ci/run`, which installs the packages and runs `make test`, took 54.5 and
59.1 minutes in two runs on clean clones of this release on 8 cores
with nothing else running, within the 75 minutes that the project asks of it
on such a machine (design review, CI time).

`make loop` fails when a row of bench loop is missed or has no figure and
signoff/pending does not hold it open, and draws the plot whenever the run
left its records.

`.ci/run` installs what CI needs and runs `make test`. Other targets:
`make tuning` (tuning curves at tt), `make lint` (Verilator lint and a Yosys
synthesis of topaz_ctrl that must leave no latch), `make crossings` (the
blocks' short benches at the crossings of process, supply, temperature and
passives, outside CI), `make loop_ratios` (the loop bench at N = 7 to 11 at
tt, outside CI), `make results` (the results tables from the last whole
run), `make bringup` (the loop with any block on a behavioural stand-in),
`make pfd_gain_mismatch` (the detector's gain near zero over ten mismatch
samples, outside CI), `make layout` (the GDS of the drawn blocks in
build/gds/), `make layout_plots` (their pictures), `make divider_search` and
`make area`.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, pll.spice connects them |
| rtl/ | topaz_ctrl and its Gray counter and phase window, synthesisable SystemVerilog |
| model/ | real-number models of the blocks around topaz_ctrl, their self-checking bench, the loop-gain analysis and the noise budget |
| layout/ | klayout.db scripts of the drawn pfd and charge_pump, and the kit's layers and rules |
| flow/ | the OpenROAD flow configuration of topaz_ctrl, its SDC and the script that runs it |
| benches/ | ngspice decks, the command benches (loop, model, pfd_gain, logic, flow) and their measurement code |
| signoff/ | topaz.toml (kind models), pfd.toml and charge_pump.toml (kind analog), the locked limits, pending |
| tests/ | unit tests of the measurement code, their cases/, logic/ with the RTL bench and reset test, and faults/ with the planted test bugs |
| doc/ | datasheet, design review, design failures, plots/ |
