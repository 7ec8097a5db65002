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

This release holds the seven analog blocks as schematics and the whole loop
on transistors. The control logic, the real-number model, the noise budget
and the layout are not built yet, so lock time, bandwidth, phase margin and
jitter have no figure. Every figure below is from the schematic, with
estimated wire loads.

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
     - Band search and pump table in the logic (not built yet)

Results
-------

Corners are tt (1.2 V, 25 °C), slow (ss, 1.14 V, 125 °C, worst-case passives)
and fast (ff, 1.26 V, -40 °C, best-case passives). Mismatch runs use ten fixed
seeds at tt. Each figure comes from ``signoff run
signoff/topaz.toml`` on the schematic, and the bench is named in the table.

.. list-table::
   :header-rows: 1
   :widths: 46 20 16 18

   * - Row (bench)
     - Limit
     - Worst
     - Where
   * - Lowest frequency of band 0 at vctrl = 0.30 V (vco)
     - ≤ 350 MHz
     - 321.3 MHz
     - fast
   * - Highest frequency of band 7 at vdd - 0.30 V (vco)
     - ≥ 550 MHz
     - 632.0 MHz
     - slow
   * - Least overlap of adjacent bands (vco)
     - ≥ 10 %
     - 27.7 %
     - slow
   * - Lock error over the last 20 cycles, transistor loop (loop)
     - ≤ 200 ps
     - 10.0 ps
     - slow
   * - Power at 550 MHz with buffer and 100 fF (loop)
     - ≤ 20 mW
     - 3.11 mW
     - tt
   * - Static phase error over the window (spe)
     - ±200 ps
     - -4.9 ps
     - fast
   * - Static phase error, mismatch (spe)
     - ±200 ps
     - -27.9 ps
     - tt, sample 9
   * - Duty cycle error (duty)
     - ≤ 5 %
     - 1.51 %
     - slow
   * - Duty cycle error, mismatch (duty)
     - ≤ 5 %
     - 1.05 %
     - tt, sample 3
   * - Reference spur (spur)
     - ≤ -32 dBc
     - -84.3 dBc
     - fast
   * - Divider exact at 1.2 times band 7 with vctrl at vdd, N = 7 and 11
       (divider_speed)
     - divides
     - divides
     - every corner
   * - Divider output high time at that frequency (divider_speed)
     - ≥ 2 cycles
     - 3.03 cycles
     - fast, N = 7
   * - Pump code steps against (4 + code)/4 times code 0 (pump_codes)
     - ≤ 4.5 %
     - 0.97 %
     - slow
   * - vctrl 32 cycles after preset, from 1.1 V (preset_settle)
     - ±20 mV of vdd/2
     - 6.1 mV
     - fast, 125 °C
   * - Preset switch resistance (preset_settle)
     - ≤ 2.5 kΩ
     - 840 Ω
     - slow, -40 °C
   * - Detector runs with other than one up and one dn pulse (spe)
     - 0
     - 0
     - every corner, and ten samples at tt
   * - Detector cases of wrong sign, skipped or doubled cycles from -2π
       to 2π and at ±7 % frequency (pfd_range)
     - 0
     - 0
     - every corner
   * - iref against 5 µA · (vdd/1.2 V) · (R at tt/R) (bias_ref)
     - 0.95 to 1.05
     - 1.036
     - fast, -40 °C
   * - Bias start-up after a supply step (bias_ref)
     - ≤ 640 ns
     - 600 ns
     - slow, 125 °C

The pump's up and down currents differ by at most 6.9 % over every code and
the window (pump_codes, fast). The oscillator alone draws 2.70 mW at 550 MHz at tt
(vco).

Closed loop
-----------

The loop bench runs N = 11. It measures the oscillator's bands at vdd/2,
picks band and pump code as the sequencer will, starts the transistor loop
with vctrl at the predicted lock voltage and the reference 2 ns late, and
runs 2.5 µs at 50 steps a VCO cycle. At tt it picks band 4 and code 2, and
the 2 ns step settles within about 0.5 µs (doc/plots/lock_transient_tt.png,
signoff run, tt, bench loop, schematic). The table gives the loop bench's
choice and result at each corner in the same run.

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
     - 222 MHz/V
     - 5.2 ps
     - 3.11 mW
   * - slow
     - 6
     - 2
     - 194 MHz/V
     - 10.0 ps
     - 2.68 mW
   * - fast
     - 3
     - 1
     - 252 MHz/V
     - 8.2 ps
     - 3.74 mW

The loop bench's CPU time is recorded because the design review found the
first plan's loop bench too long for CI. The closed-loop transient at the
slow corner took 841 s of CPU in the first CI run of this release, and
1130, 1111 and 944 s in the three after the detector's guard drive changed
(signoff run, slow, bench loop, figure loop_cpu_s). The whole bench, with
its band and tuning runs, took 1030, 1339, 1281 and 1139 s. The figure moves
with the load on the machine, and the later ones are over the 15 minutes at
which the two-run split of the specification is to be taken, so the split is
due. It needs a behavioural oscillator and divider fitted to their benches
at each corner, which come with the model, and it stands in signoff/pending
until then. Meanwhile the whole loop on transistors stays in CI, within the
specification's 30 minutes a corner. The last two CI runs took 42 and 37
minutes of wall time on 8 cores, over the 30 minutes that CI aims at. The
three loop runs take 19 to 25 minutes each and the two planted faults 11
more, so the split will also bring CI back under its aim.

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

Near zero offset the detector and pump deliver more charge per picosecond
than Icp. Over ±0.1 ns the net charge moves by about 2.5 times Icp times the
offset, and beyond 0.5 ns by Icp (signoff run, tt, bench pfd_range, code 0,
schematic). The model must take this transfer from the bench.

Area
----

The layout is not drawn yet. The sum of W·L over every device is
28,461 µm², of which cap_cmim is 22,449 µm² and the loop filter alone
13,888 µm² (``make area``, schematic netlists). The drawn area will be larger by the spacing and routing.

Not yet measured
----------------

Lock time, bandwidth and phase margin wait for the real-number model, and
jitter for the noise budget. Jitter will be an estimate from simulated
sensitivities and device noise, because ngspice devices are silent in a
transient. Static phase error and spur after extraction wait for the drawn
detector and pump. signoff/pending lists each of these.
