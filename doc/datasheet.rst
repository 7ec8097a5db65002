topaz-loop datasheet
====================

topaz-loop is an integer-N charge-pump PLL in IHP SG13G2 for the core clock of
an accelerator. It multiplies a 50 MHz reference by N = 7 to 11 into 350 to
550 MHz at 1.2 V ± 5 % from -40 to 125 °C and drives 100 fF. The loop is a
type-2, third-order loop with a precharge phase-frequency detector, a
current-steering charge pump, a 20 kΩ, 20 pF and 1 pF filter, an eight-band
starved ring oscillator and a programmable TSPC divider. A V/R reference sets
every current, so Icp·R and the ring current follow vdd and an rppd ratio
rather than mobility.

This release holds the seven analog blocks as schematics, the whole loop on
transistors, the control logic topaz_ctrl with its RTL testbench, and a
real-number model of the loop around topaz_ctrl whose parameters come from
the blocks at each corner. Lock time, bandwidth and phase margin are model
figures. The noise budget, the logic's flow and the layout are not built
yet. Every figure below is from the schematic, with estimated wire loads,
unless it says model.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V ± 5 %
   * - ref
     - in
     - 50 MHz reference
   * - ratio0 to ratio3
     - in
     - divider ratio N, 7 to 11
   * - band0 to band2
     - in
     - oscillator band, 0 to 7
   * - icp0 to icp2
     - in
     - pump code, current (4 + code) × 5 µA
   * - preset
     - in
     - high: pump to its dump node, vctrl tied to vdd/2, oscillator bias
       filter bypassed
   * - div_reset
     - in
     - synchronous divider reset, active high
   * - clk_out
     - out
     - core clock, 100 fF load
   * - div_out
     - out
     - divided clock to the detector and the logic

Changes from the 180 nm loop
----------------------------

The loop carries the precharge detector of *Design of PLL using SCL-180nm
Technology* (Iyengar and Patel) into SG13G2. That work reports 394 MHz at
N = 4 and a 5.25 µW detector in its own process. Those figures are context
only and are not compared with the ones below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - 180 nm loop
     - topaz-loop
   * - Detector
     - Precharge PFD with delayed-input pull-ups against cycle skips near 2π
     - Same core with keepers for a 20 ns hold at 125 °C. The delayed-input
       path opens only for an edge that finds its side still set, sampled by
       the first two stages of a tspc flop, because a fixed window either
       skipped cycles near 2π or set the lagging side twice at small offsets.
   * - Charge pump
     - Switched sources, with the bootstrapping of the idle drains left open
     - Current steering to a dump node that a unity-gain buffer holds at
       vctrl, so the idle drains stay at vctrl. Eight codes from iref.
   * - Oscillator
     - One band
     - Five-stage starved ring with three binary band legs and a V-to-I on
       vctrl ahead of the band mirror, covering 350 to 550 MHz at every corner
   * - Bias
     - Not part of the loop
     - Beta multiplier driving a V/R reference, iref = k·vdd/R
   * - Calibration
     - None
     - Band search and pump table in the logic, clocked by the reference

Results
-------

Corners are tt (1.2 V, 25 °C), slow (ss, 1.14 V, 125 °C, worst-case passives)
and fast (ff, 1.26 V, -40 °C, best-case passives). Mismatch runs use ten
samples at tt. The table is written by ``make results`` (benches/results.py)
from the values of a whole sign-off run, which it names, and each figure is
the worst over the corners and samples of its rows. The table now here is
from the clean-clone CI run of this release on 8 cores.

.. results start

From ``signoff run signoff/topaz.toml, schematic netlists, corners tt, slow and fast, 10 mismatch samples``. Each result is the worst over the corners and samples of its rows.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 14 10 10

   * - Row
     - Specification
     - Result
     - Worst at
     - Bench
     - From
   * - Lowest frequency of band 0
     - ≤ 350 MHz
     - 309.6 MHz
     - fast
     - vco
     - schematic
   * - Highest frequency of band 7
     - ≥ 550 MHz
     - 633.3 MHz
     - slow
     - vco
     - schematic
   * - Least band overlap
     - ≥ 10 %
     - 27.3 %
     - slow
     - vco
     - schematic
   * - Lock error, transistor loop at tt
     - ≤ 200 ps
     - 38.2 ps
     - tt
     - loop
     - schematic
   * - Lock error, transistor loop at every corner
     - ≤ 200 ps
     - 48.9 ps
     - slow
     - loop
     - schematic
   * - Power at 550 MHz
     - ≤ 20 mW
     - 3.11 mW
     - tt
     - loop
     - schematic
   * - Static phase error
     - ±200 ps
     - 43.2 ps
     - slow
     - spe
     - schematic
   * - Static phase error, mismatch
     - ±200 ps
     - 52.7 ps
     - tt, sample 8
     - spe
     - schematic
   * - Duty cycle error
     - ≤ 5 %
     - 1.52 %
     - slow
     - duty
     - schematic
   * - Duty cycle error, mismatch
     - ≤ 5 %
     - 1.28 %
     - tt, sample 9
     - duty
     - schematic
   * - Reference spur
     - ≤ -32 dBc
     - -81.4 dBc
     - fast
     - spur
     - schematic
   * - Lock time
     - ≤ 15 µs
     - not built
     - 
     - model
     - 
   * - Bandwidth
     - 1.2 to 3 MHz
     - not built
     - 
     - model
     - 
   * - Phase margin
     - ≥ 50°
     - not built
     - 
     - model
     - 
   * - Jitter, 10 kHz to 25 MHz
     - ≤ 12 ps
     - not built
     - 
     - model
     - 
   * - Model against transistor loop
     - ≤ 20 %
     - not built
     - 
     - loop
     - 
   * - Self-checking loop bench
     - ≤ 0
     - not built
     - 
     - model
     - 
   * - Logic bench and reset test
     - ≤ 0
     - 0
     - tt
     - logic
     - RTL
   * - Flow slack
     - ≥ 0 ns
     - not built
     - 
     - flow
     - 
   * - Flow violations
     - ≤ 0
     - not built
     - 
     - flow
     - 
   * - Divider exact at 1.2 times band 7, N = 7 and 11
     - ≥ 1
     - 1
     - tt
     - divider_speed
     - schematic
   * - Divider output high time, N = 7 and 11
     - ≥ 2 cycles
     - 3.03 cycles
     - fast
     - divider_speed
     - schematic
   * - Divider dynamic nodes hold at 200 MHz
     - ≥ 1
     - 1
     - tt
     - divider_speed
     - schematic
   * - Detector and pump slope within ±50 ps over slope beyond 0.5 ns
     - 0.8 to 1.25
     - 1.12
     - slow
     - pfd_gain
     - schematic
   * - Pump code steps against (4 + code)/4 times code 0
     - ≤ 4.5 %
     - 0.955 %
     - slow
     - pump_codes
     - schematic
   * - vctrl 32 cycles after preset, from 1.1 V
     - ±20 mV
     - 6.31 mV
     - fast, 125 °C
     - preset_settle
     - schematic
   * - Preset switch resistance
     - ≤ 2500 Ω
     - 838.9 Ω
     - slow, -40 °C
     - preset_settle
     - schematic
   * - Detector runs with other than one up and one dn pulse
     - ≤ 0
     - 0
     - tt
     - spe
     - schematic
   * - Detector cases of wrong sign, -1.5π to 1.5π
     - ≤ 0
     - 0
     - tt
     - pfd_range
     - schematic
   * - Detector cases of wrong sign near 2π
     - ≤ 0
     - 0
     - tt
     - pfd_wrap
     - schematic
   * - Detector cycles of wrong sign at ±7 % frequency
     - ≤ 0
     - 0
     - tt
     - pfd_range
     - schematic
   * - Detector skipped cycles, -1.5π to 1.5π
     - ≤ 0
     - 0
     - tt
     - pfd_range
     - schematic
   * - Detector skipped cycles near 2π
     - ≤ 0
     - 0
     - tt
     - pfd_wrap
     - schematic
   * - Detector double pulses, -1.5π to 1.5π
     - ≤ 0
     - 0
     - tt
     - pfd_range
     - schematic
   * - Detector double pulses near 2π
     - ≤ 0
     - 0
     - tt
     - pfd_wrap
     - schematic
   * - iref against 5 µA · (vdd/1.2 V) · (R at tt/R)
     - 0.95 to 1.05
     - 0.99
     - slow, -40 °C
     - bias_ref
     - schematic
   * - Bias start-up on a 1 µs ramp
     - ≤ 640 ns
     - 453.8 ns
     - slow, -40 °C
     - bias_ref
     - schematic
   * - Bias start-up after a supply step
     - ≤ 640 ns
     - 597.9 ns
     - slow, -40 °C
     - bias_ref
     - schematic

.. results end

The pump's largest up and down current difference over every code and the
window is met on the schematic in ``signoff/charge_pump.toml`` (bench
pump_match), and the detector's output width at zero offset in
``signoff/pfd.toml`` (bench pfd_width). The latter is 492.9 ps at the slow
corner against its 500 ps limit (signoff sim pfd_width, slow, schematic),
because the common reset of the detector, described below, widened it.

Closed loop
-----------

The loop bench runs N = 11. It measures every band of the oscillator alone,
picks band and pump code as the sequencer will, measures the band in use
again inside the whole loop, starts the transistor loop with vctrl at the
lock voltage that curve predicts and the reference 2 ns late, and runs
2.0 µs at 50 steps a VCO cycle. The run is 2.0 µs rather than the 2.5 µs of
the first loop because the fast corner's closed loop took 31 CPU-minutes for
2.5 µs on a loaded machine (signoff sim loop, fast, schematic), over the
30 minutes a corner for which the whole transistor loop stays in CI.
Reference and divider edges are paired in order, as the detector pairs them,
so a slipped cycle would show as a full period. The table gives the loop bench's choice and result at each
corner in the clean-clone CI run of this release (bench loop, schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 20 20 20

   * - Corner
     - Band
     - Code
     - Kvco at lock
     - Lock error
     - Power
   * - tt
     - 4
     - 2
     - 220 MHz/V
     - 38.2 ps
     - 3.11 mW
   * - slow
     - 6
     - 2
     - 195 MHz/V
     - 48.9 ps
     - 2.68 mW
   * - fast
     - 3
     - 1
     - 253 MHz/V
     - 28.0 ps
     - 3.73 mW

With the detector made linear the loop's gain near lock is no longer several
times the design's, so the 2 ns step undershoots by about 280 ps and is still
settling after 2.5 µs, where the first loop had settled to 5 to 10 ps
(doc/plots/lock_transient_tt.png, same run, tt).

In some runs of the spe and pfd_range decks the operating point converged
only by ngspice's transient fallback, which signoff notes. Both decks set the
detector's dynamic nodes and the filter with .ic and judge the second
reference cycle, so the first cycle absorbs what the operating point left.

Oscillator gain and pump table
------------------------------

Kvco at vdd/2 is 0.38 to 0.44 times the frequency per volt at tt, against the
0.27 that the loop budget assumed, because three binary band legs need a
tuning span of about 29 % of band 0's frequency to keep 30 % overlap (see the
design failures). The pump table must therefore use lower codes than the
budget assumed. The loop bench picks code 2 (30 µA) at tt and slow and code
1 at fast, where the budget expected code 4.

The first detector and pump delivered about 5 times Icp of charge per
second of offset within ±20 ps of zero, which would have set the locked
loop's bandwidth several times above its design. The pump's switches are now
driven by one gate each from the detector outputs, both detector halves are
cleared by one reset formed from both output drives, and the dump node holds
1.2 pF (doc/failures.rst). The slope within ±50 ps over the slope beyond
0.5 ns is 1.107 at tt, 1.118 at slow and 1.108 at fast at code 2 and vdd/2
(signoff sim pfd_gain, each corner, schematic), within the project's 0.8 to
1.25. The pump table holds code 2 at every N and band in this release.

Control logic
-------------

topaz_ctrl runs on the reference clock. After reset, and after every accepted
write of N, it holds preset high, waits 32 cycles, searches the band from its
most significant bit with 32-cycle counts of div_out, compares the band it
found with the next one over 64 cycles each, keeps the nearer, sets the pump
code from its table and releases preset. locked rises once every div_out edge
has fallen within about 2 ns of the reference edge, sampled through ten
sg13g2_dlygate4sd3_1 cells, and the count difference has held within ±1 for
six windows of 32 cycles. cal_fail is set if locked has not risen 512 cycles
after preset fell. In the RTL testbench with a behavioural loop, preset is
high for 276 cycles and locked rises 472 to 488 cycles after calibration
starts (9.4 to 9.8 µs, bench logic).

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Register
     - Address
     - Fields
   * - ratio
     - 0
     - N (4 bits), 11 after reset. A write of 7 to 11 starts calibration.
       Another value is refused, the old one kept and bad_ratio set.
   * - control
     - 1
     - bit 0 band_override, bit 1 pump_override, bit 2 relock_on_loss
   * - band
     - 2
     - band in use (read), override value (write)
   * - pump
     - 3
     - pump code in use (read), override value (write)
   * - status
     - 4
     - bit 0 locked, bit 1 calibrated, bit 2 cal_fail, bit 3 lost (sticky,
       write 1 to clear), bit 4 bad_ratio (sticky, write 1 to clear)

clk_out is not gated, so it is valid only while locked is high. During the
search the ring runs up to a band step above the target. The model reached
614 MHz at N = 11 while calibrating on a hand-made typical parameter file
(``python3 model/run_model.py tests/cases/model_tt.json``, model), and this
figure waits for bench model at every corner. The
synthesised logic takes 12,969 µm² of kit cells with 134 flip-flops
(``make lint``, typical library).

Crossings
---------

Each block's short bench ran once at the crossings of process, supply,
temperature and passives that the specification's ranges allow (``make
crossings``, schematic, outside CI). The bias and VCO figures are after the
bias repair described in doc/failures.rst.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss, 1.14 V, -40 °C, wcs
     - ff, 1.14 V, 125 °C, bcs
     - ss, 1.14 V, 125 °C, bcs
     - ff, 1.26 V, -40 °C, wcs
   * - Band 0 at 0.30 V (≤ 350 MHz)
     - 227.9 MHz
     - 299.1 MHz
     - 286.4 MHz
     - 278.7 MHz
   * - Band 7 at vdd - 0.30 V (≥ 550 MHz)
     - 591.0 MHz
     - 815.6 MHz
     - 702.1 MHz
     - 818.7 MHz
   * - Least band overlap (≥ 10 %)
     - 29.3 %
     - 26.1 %
     - 26.6 %
     - 38.6 %
   * - Duty cycle error (≤ 5 %)
     - 1.58 %
     - 1.33 %
     - 1.45 %
     - 0.25 %
   * - Divider exact at 1.2 times band 7, N = 7 and 11
     - divides
     - divides
     - divides
     - divides
   * - iref ratio (0.95 to 1.05)
     - 0.990 to 0.993
     - 0.993 to 1.001
     - 0.988 to 0.989
     - 0.996 to 1.005

The VCO, duty and divider figures ran on the bias before its repair. The
repair moved the VCO's band edges by up to 3.6 % (band 0 at fast, 321.3 to
309.6 MHz, signoff sim vco, schematic), and the VCO, duty and divider
crossings were not run again. The detector, pump and model were not run at the crossings in this
release.

Area
----

The layout is not drawn yet. The sum of W·L over every device is
28,807 µm², of which cap_cmim is 23,007 µm² and the loop filter alone
13,888 µm² (``make area``, schematic netlists). The drawn area will be larger by the spacing and routing.

Not yet measured
----------------

Lock time, bandwidth, phase margin and the model's self-check wait for bench
model in the sign-off run, and the model's agreement with the transistor loop
for the loop bench's comparison. Jitter waits for the noise budget and will
be an estimate from simulated sensitivities and device noise, because ngspice
devices are silent in a transient. Static phase error and spur after
extraction wait for the drawn detector and pump, and slack for the logic's
flow. signoff/pending lists each of these with its reason.
