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

This release holds the seven analog blocks as schematics, with the detector
and the charge pump also drawn, the whole loop on transistors, the control
logic topaz_ctrl with its RTL testbench, and a real-number model of the loop
around topaz_ctrl whose parameters come from the blocks at each corner. Lock
time, bandwidth and phase margin are model figures, and jitter is an
estimate of the noise budget in bench model (see Noise). topaz_ctrl is also
placed and routed by the kit's stock OpenROAD flow. Every bench that uses the
detector or the pump simulates their extracted netlists, with the other
blocks from their schematics and estimated wire loads. Each figure below
says whether it is model, schematic, extracted or routed.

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
   * - half
     - in
     - half mode: oscillator in its high range, clk_out and the divider
       clock from the halver (set by the testbench until the logic drives it)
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
       vctrl ahead of the band mirror, covering 350 to 550 MHz at every corner.
       The mirror chain after the unit filter carries 16 times the ring
       bias current, and the ring's bias devices match a stage's, because
       their noise reaches all five stages at once and sets the jitter.
       A high range for half mode runs the same eight bands at 700 to
       1100 MHz from copies of the band legs (see Oscillator ranges).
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
from the values that one whole sign-off run leaves for each configuration
(topaz, pfd and charge_pump). It names the run of each, and the Bench column
gives the configuration of every row in parentheses. Each figure is the worst
over the corners and samples of its rows. The table now here is from the
clean-clone CI run of this release on 8 cores. "extracted" marks a
bench that simulates the drawn detector or pump from its layout. The topaz
benches take the other blocks from their schematics, and pfd_width and
pump_match simulate their drawn block alone.

.. results start

Each result is the worst over the corners and samples of its rows, in the run of the configuration named beside its bench. A stretch row gates nothing, so a result outside it reads "stretch not met" and is no failure.

* topaz: ``signoff run signoff/topaz.toml, charge_pump and pfd extracted and schematic netlists, corners tt, slow and fast, 10 mismatch samples``
* charge_pump: ``signoff run signoff/charge_pump.toml, charge_pump extracted netlist, corners tt, slow and fast``
* pfd: ``signoff run signoff/pfd.toml, pfd extracted netlist, corners tt, slow and fast``

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 14 16 10

   * - Row
     - Specification
     - Result
     - Worst at
     - Bench
     - From
   * - Lowest frequency of band 0
     - ≤ 350 MHz
     - 305.9 MHz
     - fast
     - vco (topaz)
     - schematic
   * - Highest frequency of band 7
     - ≥ 550 MHz
     - 650.4 MHz
     - slow
     - vco (topaz)
     - schematic
   * - Least band overlap
     - ≥ 10 %
     - 28.1 %
     - slow
     - vco (topaz)
     - schematic
   * - Lock error, transistor loop at tt
     - ≤ 200 ps
     - 53.0 ps
     - tt
     - loop (topaz)
     - extracted
   * - Lock error, transistor loop at every corner
     - ≤ 200 ps
     - 81.8 ps
     - slow
     - loop (topaz)
     - extracted
   * - Power at 550 MHz
     - ≤ 20 mW
     - 8.5 mW
     - tt
     - loop (topaz)
     - extracted
   * - Static phase error
     - ±200 ps
     - 49.1 ps
     - tt
     - spe (topaz)
     - extracted
   * - Static phase error, mismatch
     - ±200 ps
     - 80.8 ps
     - tt, sample 1
     - spe (topaz)
     - extracted
   * - Duty cycle error
     - ≤ 5 %
     - 2.06 %
     - tt
     - duty (topaz)
     - schematic
   * - Duty cycle error, mismatch
     - ≤ 5 %
     - 2.56 %
     - tt, sample 7
     - duty (topaz)
     - schematic
   * - Reference spur
     - ≤ -32 dBc
     - -74.4 dBc
     - fast
     - spur (topaz)
     - extracted
   * - Detector up and dn pulse width at zero offset
     - 100 to 500 ps
     - 422.3 ps
     - slow
     - pfd_width (pfd)
     - extracted
   * - Pump up and down current difference
     - ≤ 10 %
     - 7.14 %
     - fast
     - pump_match (charge_pump)
     - extracted
   * - Lock time
     - ≤ 15 µs
     - 10.2 µs
     - slow
     - model (topaz)
     - model
   * - Bandwidth (unity-gain frequency of the open loop)
     - 1.2 to 3 MHz
     - 2.73 MHz
     - fast
     - model (topaz)
     - model
   * - Phase margin
     - ≥ 50°
     - 54.7°
     - fast
     - model (topaz)
     - model
   * - Jitter, 10 kHz to 25 MHz
     - ≤ 12 ps
     - 7.59 ps
     - slow
     - model (topaz)
     - model
   * - Jitter, 10 kHz to 25 MHz (stretch row)
     - ≤ 10 ps
     - 7.59 ps
     - slow
     - model (topaz)
     - model
   * - Model against transistor loop
     - ≤ 20 %
     - 5.13 %
     - slow
     - loop (topaz)
     - extracted, model
   * - Self-checking loop bench
     - ≤ 0
     - 0
     - tt
     - model (topaz)
     - model
   * - Logic bench and reset test
     - ≤ 0
     - 0
     - tt
     - logic (topaz)
     - RTL
   * - Flow setup slack
     - ≥ 0 ns
     - 2.43 ns
     - tt
     - flow (topaz)
     - routed
   * - Flow hold slack
     - ≥ 0 ns
     - 0.067 ns
     - tt
     - flow (topaz)
     - routed
   * - Flow violations
     - ≤ 0
     - 0
     - tt
     - flow (topaz)
     - routed
   * - Half mode: lowest ring frequency of band 0, high range
     - ≤ 700 MHz
     - 619.2 MHz
     - fast
     - vco (topaz)
     - schematic
   * - Half mode: highest ring frequency of band 7, high range
     - ≥ 1100 MHz
     - 1231 MHz
     - slow
     - vco (topaz)
     - schematic
   * - Half mode: least band overlap, high range
     - ≥ 10 %
     - 22.2 %
     - slow
     - vco (topaz)
     - schematic
   * - Half mode: duty cycle error
     - ≤ 1 %
     - 0.318 %
     - fast
     - duty (topaz)
     - schematic
   * - Half mode: duty cycle error, mismatch
     - ≤ 1 %
     - 0.882 %
     - tt, sample 7
     - duty (topaz)
     - schematic
   * - Half mode: duty cycle error (stretch row)
     - ≤ 0.5 %
     - 0.318 %
     - fast
     - duty (topaz)
     - schematic
   * - Half mode: reference spur
     - ≤ -32 dBc
     - -78.2 dBc
     - fast
     - spur (topaz)
     - extracted
   * - Half mode: power at 550 MHz
     - ≤ 20 mW
     - 16.9 mW
     - tt
     - half_loop (topaz)
     - extracted
   * - Half mode: lock error, settling run
     - ≤ 200 ps
     - 103.4 ps
     - slow
     - half_loop (topaz)
     - behavioural oscillator, extracted
   * - Half mode: cycles with a wrong count, ten cycles on transistors
     - ≤ 0
     - 0
     - tt
     - half_loop (topaz)
     - extracted
   * - Half mode: corrections of the wrong sign, ten cycles on transistors
     - ≤ 0
     - 0
     - tt
     - half_loop (topaz)
     - extracted
   * - Half mode: lock time
     - ≤ 15 µs
     - not built
     - 
     - model (topaz)
     - 
   * - Half mode: bandwidth (unity-gain frequency of the open loop)
     - 1.2 to 3 MHz
     - not built
     - 
     - model (topaz)
     - 
   * - Half mode: phase margin
     - ≥ 50°
     - not built
     - 
     - model (topaz)
     - 
   * - Half mode: jitter, 10 kHz to 25 MHz
     - ≤ 12 ps
     - not built
     - 
     - model (topaz)
     - 
   * - Half mode: lock after a change of mode
     - ≤ 15 µs
     - not built
     - 
     - model (topaz)
     - 
   * - Model against transistor loop once the phase error is under 100 ps
     - ≤ 20 %
     - 76.7 %, missed
     - slow
     - loop (topaz)
     - extracted, model
   * - Divider exact at 1.2 times band 7, N = 7 and 11
     - ≥ 1
     - 1
     - tt
     - divider_speed (topaz)
     - schematic
   * - Divider output high time, N = 7 and 11
     - ≥ 2 cycles
     - 3.03 cycles
     - tt
     - divider_speed (topaz)
     - schematic
   * - Divider dynamic nodes hold at 200 MHz
     - ≥ 1
     - 1
     - tt
     - divider_speed (topaz)
     - schematic
   * - Detector and pump slope within ±50 ps over slope beyond 0.5 ns
     - 0.8 to 1.25
     - 1.2
     - fast
     - model (topaz)
     - extracted
   * - Pump code steps against (4 + code)/4 times code 0
     - ≤ 4.5 %
     - 0.947 %
     - slow
     - pump_codes (topaz)
     - extracted
   * - vctrl 32 cycles after preset, from 1.1 V
     - ±20 mV
     - -0.972 mV
     - fast, 125 °C
     - preset_settle (topaz)
     - extracted
   * - Preset switch resistance
     - ≤ 2500 Ω
     - 1166 Ω
     - slow, -40 °C
     - preset_settle (topaz)
     - extracted
   * - Dump node against vctrl through 10 ns one-sided pulses
     - ≤ 20 mV
     - 11.0 mV
     - tt
     - pump_dump (topaz)
     - extracted
   * - Least phase margin at the slow corner
     - ≥ 50°
     - 57.5°
     - slow
     - model (topaz)
     - model
   * - Detector runs with other than one up and one dn pulse
     - ≤ 0
     - 0
     - tt
     - spe (topaz)
     - extracted
   * - Detector cases of wrong sign, -1.5π to 1.5π
     - ≤ 0
     - 0
     - tt
     - pfd_range (topaz)
     - extracted
   * - Detector cases of wrong sign near 2π
     - ≤ 0
     - 0
     - tt
     - pfd_wrap (topaz)
     - extracted
   * - Detector cycles of wrong sign at ±7 % frequency
     - ≤ 0
     - 0
     - tt
     - pfd_range (topaz)
     - extracted
   * - Detector skipped cycles, -1.5π to 1.5π
     - ≤ 0
     - 0
     - tt
     - pfd_range (topaz)
     - extracted
   * - Detector skipped cycles near 2π
     - ≤ 0
     - 0
     - tt
     - pfd_wrap (topaz)
     - extracted
   * - Detector double pulses, -1.5π to 1.5π
     - ≤ 0
     - 0
     - tt
     - pfd_range (topaz)
     - extracted
   * - Detector double pulses near 2π
     - ≤ 0
     - 0
     - tt
     - pfd_wrap (topaz)
     - extracted
   * - iref against 5 µA · (vdd/1.2 V) · (R at tt/R)
     - 0.95 to 1.05
     - 0.989
     - slow, -40 °C
     - bias_ref (topaz)
     - schematic
   * - Bias start-up on a 1 µs ramp
     - ≤ 640 ns
     - 444.2 ns
     - slow, -40 °C
     - bias_ref (topaz)
     - schematic
   * - Bias start-up after a supply step
     - ≤ 640 ns
     - 588.4 ns
     - slow, -40 °C
     - bias_ref (topaz)
     - schematic

.. results end

Drawn blocks
------------

The detector and the pump are drawn by layout/pfd.py and
layout/charge_pump.py, short klayout.db scripts that place the kit's PCells
and wire them on named channel rows (``make layout`` writes build/gds/). The
two halves of the detector are mirrored about the common reset, which sits
between them so that the reset loop's nets stay short. In the pump the
source and sink units lie in rows with dummies at the ends and are paired
about the centre, each unit above or below its own switch, and vctrl runs
on its own track away from the switch drives. Each drawn block has a
configuration of kind analog with DRC, LVS, extraction and one row on the
block alone, and every bench of ``signoff/topaz.toml`` that uses either block
simulates its extracted netlist (capacitance only), with the other blocks
from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - Block
     - Row
     - tt
     - slow
     - fast
   * - pfd
     - reset_width, 100 to 500 ps
     - 297.7 ps
     - 422.3 ps
     - 212.2 ps
   * - charge_pump
     - current_match, ≤ 10 %
     - 5.12 %
     - 4.00 %
     - 7.14 %

Both configurations pass DRC and LVS. The drawn detector carries
263 fF of wiring capacitance (same run, ``pfd.wiring_fF``) and the pump
1,341 fF (``charge_pump.wiring_fF``). The pump's figures are from signoff run
charge_pump on this release's drawing. On the
schematic without wire loads the detector's width is 226.2, 315.7 and
164.1 ps at tt, slow and fast (signoff sim pfd_width,
schematic), so the drawn reset loop adds about a third at each corner, most
of it on b and set, which cost about 6.5 ps per fF at slow.

The table below compares the benches that the drawing moves most. The
schematic column is one run of each bench on the present schematics without
wire loads (signoff sim spe, spur and loop at each corner, and spe with ten
mismatch samples). The extracted column is from the clean-clone CI run of
the release before the dump buffer was folded, and the folded buffer's
extracted figures are under Dump buffer.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Corner
     - Schematic
     - Extracted
   * - Static phase error, range over codes and vctrl
     - tt
     - -32.8 to 18.8 ps
     - -13.9 to 15.2 ps
   * - 
     - slow
     - -30.5 to 30.9 ps
     - -18.6 to 27.3 ps
   * - 
     - fast
     - -40.5 to 11.1 ps
     - -19.0 to 7.2 ps
   * - Static phase error, mismatch
     - tt, 10 samples
     - -59.9 to 36.9 ps
     - -40.5 to 38.2 ps
   * - Reference spur, worst over codes and vctrl
     - tt
     - -88.3 dBc
     - -79.7 dBc
   * - 
     - slow
     - -89.7 dBc
     - -81.6 dBc
   * - 
     - fast
     - -84.7 dBc
     - -79.0 dBc
   * - Lock error of the transistor loop
     - tt
     - 42.9 ps
     - 24.4 ps
   * - 
     - slow
     - 50.4 ps
     - 40.6 ps
   * - 
     - fast
     - 15.8 ps
     - 24.8 ps

Static phase error moved toward zero at every corner, by 12 to 22 ps at its
negative end and about 4 ps at its positive end, and its mismatch spread
narrowed from 97 to 79 ps. The reference spur rose by 6 to 9 dB and keeps
more than 45 dB to its -32 dBc. The drawn pump couples its switch drives and
switch nodes onto vctrl (1.2 fF from gdd, 1.8 fF from sp and 1.7 fF from sn,
signoff extract charge_pump), the filter fit finds about 50 fF from vctrl to
the buffered dump node against 22 fF on the schematic, and the drawn
detector's outputs rise later by the wiring of its reset loop. These change
the charge that each cycle leaves at a given offset, and they are the likely
cause of both moves, which no run here has taken apart. The loop's lock
error is the largest ref-to-div_out offset over the last 20 cycles, so it
follows the settled offset. It fell by 18 ps at tt and 10 ps at slow and
rose by 9 ps at fast, and the loop resolves that offset only to about the
36 ps time step of the loop bench of that release, so these moves lay
within that resolution. At this release's 18.2 ps, with the folded dump
buffer, the lock error reads 53.0, 81.8 and 48.3 ps (Closed loop).

The drawn detector occupies 2,602 µm² (``pfd.area_um2``, clean-clone CI run
of this release) and the drawn pump 49,511 µm² (``charge_pump.area_um2``,
signoff run charge_pump of this release's drawing), against a sum of W·L of 310 and
13,015 µm² (``make area``). The pump's area is its bounding box, set by the
dump buffer's five MIM capacitors (two of 60 µm, two of 36 µm and one of
20 µm), which stand in one row beside the matched arrays and leave most of
the box empty.

.. image:: plots/layout_pfd.png
   :width: 100 %

.. image:: plots/layout_charge_pump.png
   :width: 60 %

Dump buffer
-----------

While a side of the pump is idle its current flows into the dump node, which
a unity-gain buffer holds at vctrl so that the idle drains sp and sn stay at
vctrl. With both sides idle the two currents cancel on the dump node, but
during a one-sided pulse the idle side's current, up to 58 µA at code 7,
lands on it as a step.

The buffer's input is rail to rail, an NMOS pair and a PMOS pair of 20 µA
each, and both pairs fold into cascoded branches. The NMOS pair's drains sit
on the sources of the PMOS cascodes xc1 and xc2, the PMOS pair's drains on
the sources of the NMOS cascodes xc3 and xc4, and the branches sum at x,
which carries neither pair's drains. x therefore needs only to stay inside
the branches' range, about 0.3 V from either rail, while each pair keeps its
drains near the far rail over the whole control window. The PMOS mirror xf1
and xf2 takes its gate from the left branch, because a PMOS vsg leaves the
mirror and its cascode their drop at every corner, where an NMOS vgs at ff
and 125 °C does not. The NMOS sinks xs1 and xs2 are four units each. Each
cascode gate is one unit through a diode and an rppd, which puts the branch
sources about 0.26 V below vdd and 0.3 V above vss and moves them with iref.
The NMOS tail, sinks and cascode reference take their gate from nb, a sink
reference of the buffer's own, so the buffer's swings during a long pulse
stay off nd, the gate of every sink unit of the pump.

The output is an NMOS xn (72u/0.25u in eight fingers) near weak inversion
against a fixed 200 µA source xps, which sinks and sources well over code
7's current at every corner. x sits one PMOS vsg below vdd and the output
gate g one NMOS vgs above vss. A resistor xlr between them carries a current
set by a stack of a PMOS diode, a matched rppd and an NMOS diode, so its
drop is vdd less those two gate voltages over the corners, and a 1.9 pF
capacitor carries the signal past it. Any difference between the level
shift's source xls and its sink xlk must come from x, so xls is 6 % over its
diode, which centres the offset over the corners.

A 0.6 pF Miller capacitor behind 7.8 kΩ from the output to x sets the loop's
crossing. A 1.9 pF capacitor from the output to the source of xc4 returns a
step at the dump node into the branch, where it moves x through x's own
small capacitance, so the output impedance stays below 1/gm of xn until the
loop answers. The dump node holds 11 pF in two MIM capacitors. The buffer
draws 283 µA at tt and vdd/2 (operating point by hand, schematic, pump idle
at code 2), and its own sink reference 5.0 µA more (the pump's supply current
with and without it in the hand ac runs, schematic, tt, vdd/2), 288 µA in
all.

The row ``pump_dump`` (bench pump_dump) holds vctrl at 0.30 V, vdd/2 and
vdd - 0.30 V, drives the pump's inputs through inverters with 100 ps source
edges, and reads the dump node against vctrl through a 10 ns up pulse and a
10 ns dn pulse and the 5 ns after each, at every code. Each corner costs 33
to 48 CPU-seconds. With the pump idle at code 2 the dump node sits -2.1 to
2.4 mV from vctrl over the window at tt, slow, fast and the five crossings
(operating points by hand, schematic).

The loop's margin is read from the follower's own response in an ac run,
T = v(dump)/v(vctrl), as 180° plus the phase of L = T/(1 - T) where L falls
through a magnitude of 1. The table gives the least margin over codes 0 and
7, the pump idle, dn on alone and up on alone, and vctrl at 0.30 V, vdd/2
and vdd - 0.30 V (hand runs of this release's circuit, the extracted netlist
from signoff sim pump_dump at tt). The loop crosses at 5.2 to 9.9 MHz at
slow and 13.9 to 29.7 MHz at fast on the extracted pump. At the other four
crossings the extracted pump keeps 86.5° at ff, 1.14 V, 125 °C, 87.2° at
ff, 1.26 V, 125 °C, 84.2° at ss, 1.14 V, 125 °C with bcs passives and
63.5° at ss, 1.14 V, -40 °C, where the least falls at vdd/2 (the same hand
runs).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Schematic
     - Extracted
   * - tt
     - 94.3°
     - 91.2°
   * - slow
     - 90.7°
     - 90.5°
   * - fast
     - 94.5°
     - 89.0°
   * - ff, 1.26 V, -40 °C, wcs
     - 97.9°
     - 95.2°

The benches whose rows touch the pump gave the figures below on the
extracted pump with the other blocks schematic (signoff sim on this
release's circuits, one bench at one corner, without mismatch samples, and
spe once at tt with its ten samples). Every one of these rows is met.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - tt
     - slow
     - fast
   * - Pump code steps (≤ 4.5 %)
     - 0.770 %
     - 0.947 %
     - 0.725 %
   * - Pump current match (≤ 10 %, configuration charge_pump)
     - 5.12 %
     - 4.00 %
     - 7.14 %
   * - vctrl 32 cycles after preset, worst over -40, 25 and 125 °C (±20 mV)
     - 0.61 mV
     - 0.96 mV
     - -0.97 mV
   * - Preset switch resistance, worst over -40, 25 and 125 °C (≤ 2500 Ω)
     - 244 Ω
     - 1166 Ω
     - 139 Ω
   * - Dump node against vctrl, pump_dump (≤ 20 mV)
     - 11.0 mV
     - 10.9 mV
     - 10.1 mV
   * - Static phase error over codes 0, 2 and 7 and the window (±200 ps)
     - -18.5 to 49.1 ps
     - -22.8 to 35.1 ps
     - -20.7 to 45.3 ps
   * - Static phase error, ten mismatch samples (±200 ps)
     - -58.0 to 80.8 ps
     - not run
     - not run
   * - Detector runs with other than one up and one dn pulse
     - 0
     - 0
     - 0
   * - Detector cases of wrong sign, skipped or doubled, -1.5π to 1.5π and at ±7 %
     - 0
     - 0
     - 0
   * - Detector cases of wrong sign, skipped or doubled near 2π
     - 0
     - 0
     - 0
   * - Reference spur (≤ -32 dBc)
     - -75.4 dBc
     - -76.8 dBc
     - -74.4 dBc
   * - Reference spur in half mode (≤ -32 dBc)
     - -79.6 dBc
     - -81.4 dBc
     - -78.2 dBc

Static phase error is most positive at 0.30 V and falls as vctrl rises at
codes 0 and 2. The buffer's offset is within about 2 mV over the window, so
that trend comes from the rest of the pump and the detector.

At the crossings the same benches ran one at a time (signoff sim
benches/crossings.toml on this release's circuits, as ``make crossings``
runs them, extracted pump).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Crossing
     - pump_dump (≤ 20 mV)
     - Static phase error (±200 ps)
   * - ss, 1.14 V, -40 °C, wcs
     - 9.2 mV
     - -0.3 to 48.0 ps
   * - ff, 1.14 V, 125 °C, bcs
     - 13.8 mV
     - -29.2 to 29.0 ps
   * - ff, 1.26 V, 125 °C, bcs
     - 13.9 mV
     - -29.9 to 29.9 ps
   * - ss, 1.14 V, 125 °C, bcs
     - 14.4 mV
     - -23.4 to 28.8 ps
   * - ff, 1.26 V, -40 °C, wcs
     - 8.9 mV
     - -22.5 to 53.7 ps

The loop bench at tt on the extracted detector and pump (signoff sim loop on
this release's circuits, other blocks schematic) gave a lock error of
53.0 ps, 8.50 mW and a model difference of 2.78 % of the step, and its
closed-loop transient took 1,123.3 CPU-seconds. The model's agreement once
the error is under 100 ps read 24.2 % against its 20 %, a row that
signoff/pending holds open. signoff run charge_pump on this release's
drawing ended in SIGNOFF PASS.

Closed loop
-----------

The loop bench runs N = 11 in CI. It picks band and pump code as the sequencer
will, from the bands that the search compares, each measured on the
oscillator alone at vdd/2. It then measures the band in use alone at five
control voltages from 0.30 V to vdd, and five points 25 mV apart around the
lock voltage inside the whole loop, each from its own operating point. The lock voltage and Kvco at lock come from those points,
and the transistor loop starts there with the divider held in reset until
50 ns, so that the ring has settled, and the reference 2 ns after the first
divider edge. It runs 1.5 µs from the release at 100 steps a VCO cycle
(18.2 ps, chosen from the convergence record in the design review), with
every corner of the reference pulse and of the divider's reset a whole number
of steps from the reference delay (design failures, Closed loop). From
1.1 µs the error after the step is within 90 ps of zero at every corner, so
the last 20 reference cycles, from which the lock error is taken, lie on the
slow tail of the settling. Reference and divider edges are paired in order,
as the detector pairs them, so a slipped cycle would show as a full period.
The model then runs from the same start, with the in-loop points near lock
and, elsewhere, the band's curve alone scaled to them, and the two records of
phase error per reference cycle are compared. The bench measures the other
parameters of that run itself, at the band and code in use: the pump's
currents, the detector transfer over the same offsets as bench model, the
filter and the divider's delay.
Its parameter file holds only these, so the model accepts it for the step
response alone. The table is from the
clean-clone CI run of this release (bench loop, extracted detector and pump
with the other blocks schematic, and model for the comparison).

.. list-table::
   :header-rows: 1
   :widths: 10 8 8 14 12 12 16 20

   * - Corner
     - Band
     - Code
     - Kvco at lock
     - Lock error
     - Power
     - Model difference, share of the 2 ns step
     - Model difference once under 100 ps, share of 100 ps
   * - tt
     - 4
     - 2
     - 235 MHz/V
     - 53.0 ps
     - 8.50 mW
     - 2.8 %
     - 24.2 %
   * - slow
     - 6
     - 2
     - 219 MHz/V
     - 81.8 ps
     - 7.52 mW
     - 5.1 %
     - 76.7 %
   * - fast
     - 3
     - 2
     - 265 MHz/V
     - 48.3 ps
     - 9.87 mW
     - 1.2 %
     - 23.9 %

The in-loop points predict the voltage at which the loop settles within
0.2 mV at every corner (0.6471, 0.5690 and 0.5946 V predicted against
0.6472, 0.5692 and 0.5947 V over the last 20 cycles at tt, slow and fast,
same run). The model's ring now follows vctrl partly through the measured
pole of its tuning mirror, which brought the first cycle after the step
within 10 to 24 ps of the transistor loop on the previous pump. With the
folded dump buffer the agreement once under 100 ps is missed at every
corner, most at slow, where the charge of the detector and pump beyond
0.2 ns depends on the pulses before it (design failures, Model). The lock error stays far
within its 200 ps. With the folded dump buffer, which draws 288 µA with its
sink reference, the loop at tt gave 53.0 ps and 8.50 mW (Dump buffer).

The detector's zero inside the loop against the one that the model takes
from the transfer deck shows in the mean difference of the two records over
the last 20 cycles, which both still carry about 7 ps of the step's tail.
The spe deck's figure at code 2 and vdd/2, the nearest of its three points
to the lock voltage, is beside it. The spe deck is not run at the lock
voltage itself.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Corner
     - Transistor loop, last 20 cycles
     - Model, last 20 cycles
     - Difference
     - spe deck, code 2, vdd/2
   * - tt
     - -44.9 ps
     - -47.3 ps
     - 2.4 ps
     - 20.1 ps
   * - slow
     - -68.9 ps
     - -58.5 ps
     - -10.4 ps
     - 21.8 ps
   * - fast
     - -45.5 ps
     - -37.8 ps
     - -7.7 ps
     - 15.0 ps

The difference is within 10 ps at tt and fast and 0.4 ps beyond it at slow
(clean-clone CI run of this release, bench loop, and bench spe for
the last column, whose sign convention is the deck's own). The cause is not
found yet. The oscillator's load on vctrl was tried in the transfer deck and
moved its zero by 1.7 ps the wrong way (design failures, Model), and the
transfer deck measures its near points below vdd/2, after its coarse cycles
have pumped the filter (design failures, Benches that stand alone).

In some runs of the spe and pfd_range decks the operating point converged
only by ngspice's transient fallback, which signoff notes. Both decks set the
detector's dynamic nodes and the filter with .ic and judge the second
reference cycle, so the first cycle absorbs what the operating point left.

Other ratios
~~~~~~~~~~~~

The ratio and the start of the loop bench are the entries ``loop_ratio`` and
``loop_start_ns`` of ``[vars]`` in the topaz configuration, 11 and 2 ns by
default, so another case runs as ``signoff sim signoff/topaz.toml loop
--corner tt --samples 0 -D loop_ratio=9 -D loop_start_ns=18``. The step stays
100 steps of the target's cycle (18.2 to 28.6 ps). ``make loop_ratios`` runs
the bench at N = 7 to 11 at tt outside CI, each run in a folder of its own,
prints a summary and fails once every run has ended if a run failed or a row
not held open in the pending list was missed. The table is from that target on commits dd1ad5a (N = 7) and 60ddcb6
(N = 8 to 11), whose benches and configuration are the same (bench loop, detector and pump extracted, the other blocks
schematic, model for the comparison). N = 7 ran on its own core beside the
clean-clone CI run of that release, and N = 8 to 11 in one invocation with
``LOOP_JOBS=4`` on four cores beside the same run, so CPU times are those of
a loaded machine (the N = 11 transient took 1484 CPU-seconds here and 1537
in that CI run). The settled offset is the mean reference-minus-divider
offset over the last 20 cycles, and loop CPU is that of the whole-loop
transient alone.

.. list-table::
   :header-rows: 1
   :widths: 5 5 5 9 9 11 12 10 12 9

   * - N
     - Band
     - Code
     - Lock error
     - Power
     - Model difference, share of the 2 ns step
     - Model difference once under 100 ps, share of 100 ps
     - Settled offset
     - Transistor less model, last 20 cycles
     - Loop CPU
   * - 7
     - 1
     - 2
     - 52.1 ps
     - 5.64 mW
     - 4.43 %
     - 52.1 %
     - -44.7 ps
     - -27.3 ps
     - 1087 s
   * - 8
     - 1
     - 2
     - 29.1 ps
     - 6.33 mW
     - 3.93 %
     - 47.1 %
     - -21.0 ps
     - -2.4 ps
     - 1145 s
   * - 9
     - 2
     - 2
     - 26.5 ps
     - 6.97 mW
     - 3.89 %
     - 41.3 %
     - -19.6 ps
     - -1.2 ps
     - 1275 s
   * - 10
     - 3
     - 2
     - 26.6 ps
     - 7.62 mW
     - 3.97 %
     - 39.2 %
     - -19.6 ps
     - -1.3 ps
     - 1389 s
   * - 11
     - 4
     - 2
     - 29.6 ps
     - 8.30 mW
     - 4.02 %
     - 40.6 %
     - -21.8 ps
     - -3.4 ps
     - 1484 s

Every ratio locks far within the 200 ps of the lock error rows, and every
row of bench loop is met at every ratio except ``small_step_agreement``,
which is on the pending list. N = 11 gives the CI run's figures exactly.
N = 7 settles 27 ps off the model, where N = 8 to 11 stay within 3.4 ps.

The two failing cases of the design failures were run again on the mended
bench (signoff sim loop with the same -D entries, commit 60ddcb6, each on
its own core beside the CI run). At N = 10 and slow the whole bench ran to its
end: lock error 59.9 ps, 6.72 mW, band 5, code 2, model difference 4.93 %
of the step and 77.1 % once under 100 ps, transistor less model -23.8 ps
over the last 20 cycles, 1335 CPU-seconds of transient. At N = 9, tt and an
18 ns start the closed loop ran to its end and its waves were read, so the
grid holds there too. The bench then failed before its model comparison,
because the loop's parameter file of scope step must hold a detector table
that reaches the step, and the table ends at 16 ns. A start of 16 ns or
less is therefore what the bench's model comparison serves, and the 18 ns
case stands failed (design failures, Closed loop).

Model
-----

The model in model/ runs the synthesisable topaz_ctrl in Icarus around
real-number models of the analog blocks. The oscillator is a table of
frequency against vctrl for each band, which the ring follows partly at once
and partly through the pole of its tuning mirror, the pump holds its up and
down currents for each code, the detector and pump are their measured charge per
reference cycle against offset, the filter is updated exactly between events
from R, C1 and C2, and the divider adds its measured delay. An assertion
fails a case if locked is high while the phase error exceeds 1 ns.

Bench model measures every one of these at its corner on the schematic
netlists. Every band is measured at five control voltages from 0.30 V to vdd.
Each band that an N will use is measured again at three points 25 mV apart
around its lock voltage, each from its own operating point, and these points
replace the band's coarse points within 50 mV in the model's table. Kvco at
lock is the slope at the lock voltage of the quadratic through them. The
pump's currents are measured for every code at 0.30 V, vdd/2 and
vdd - 0.30 V. The
detector transfer is taken at vdd/2 every 5 ps within ±50 ps with a time step
under 1 ps there, and at ±0.2, 0.5, 1, 5 and 16 ns. R, C1 and C2 come from
the filter node's admittance up to 16 MHz, and the bench also measures the
divider's delay and the voltage that preset holds. The share and pole of the
ring's answer to vctrl come from the oscillator on the pump and the filter
under a 2 ns dn pulse and a 2 ns up pulse, band 4 at vdd/2. The bench then runs the
140 self-checking cases and takes bandwidth and phase margin for each N
(bandwidth is the unity-gain frequency of the open loop) at the band and
code that the logic picks, from the detector's slope within
±50 ps, Kvco at the lock point and the half-period sampling delay. Lock time
is the later of the rise of locked and the time after which the phase error
stays within 200 ps, counted from reset with the band search. The table is
from the clean-clone CI run of this release (bench model, model, with block
figures from the extracted detector and pump and the other schematics).

.. list-table::
   :header-rows: 1
   :widths: 12 18 14 12 10 14 20

   * - Corner
     - Bandwidth over N
     - Least phase margin
     - Lock time
     - Failed cases
     - Detector slope ratio
     - Highest clk_out while calibrating
   * - tt
     - 2.04 to 2.47 MHz
     - 55.7°
     - 10.09 µs
     - 0
     - 1.157
     - 640 MHz
   * - slow
     - 1.81 to 2.07 MHz
     - 57.5°
     - 10.21 µs
     - 0
     - 1.106
     - 587 MHz
   * - fast
     - 2.40 to 2.73 MHz
     - 54.7°
     - 9.93 µs
     - 0
     - 1.195
     - 625 MHz

The bandwidth and margin of each N, with the band that the logic keeps and
Kvco at its lock point, are below (same run).

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18

   * - N
     - tt
     - slow
     - fast
   * - 7
     - band 1, 174 MHz/V, 2.47 MHz, 55.7°
     - band 1, 134 MHz/V, 1.90 MHz, 58.6°
     - band 0, 172 MHz/V, 2.67 MHz, 55.1°
   * - 8
     - band 1, 159 MHz/V, 2.04 MHz, 58.1°
     - band 2, 150 MHz/V, 1.87 MHz, 58.8°
     - band 1, 204 MHz/V, 2.73 MHz, 54.7°
   * - 9
     - band 2, 190 MHz/V, 2.16 MHz, 57.5°
     - band 3, 163 MHz/V, 1.81 MHz, 59.1°
     - band 1, 197 MHz/V, 2.40 MHz, 56.3°
   * - 10
     - band 3, 214 MHz/V, 2.19 MHz, 57.4°
     - band 5, 210 MHz/V, 2.07 MHz, 57.5°
     - band 2, 233 MHz/V, 2.55 MHz, 55.6°
   * - 11
     - band 4, 236 MHz/V, 2.19 MHz, 57.3°
     - band 6, 220 MHz/V, 1.98 MHz, 58.1°
     - band 3, 264 MHz/V, 2.60 MHz, 55.4°

With Kvco taken at the lock point the least bandwidth is 1.81 MHz, at N = 9
at slow, and the most 2.73 MHz, at N = 8 at fast. The five-point segment
slope had put N = 7 at the slow corner at 1.32 MHz in an earlier release. The lock time is set mostly by the logic's sequence of preset,
search, b and b + 1 comparison and six qualifying windows of 32 cycles, which
the RTL testbench alone puts at 9.4 to 9.8 µs. The planted fault
filter_c2_c1_cell draws c2 with the c1 cell, about 5 pF, and the model then
gives a least phase margin of 29.28° (29.28 to 31.21° over N = 7 to 11),
11.97 ps of jitter and a detector slope ratio of 1.44 at the slow corner,
against 57.52°, 7.60 ps and 1.106 unpatched (fault phase and spec phase of
the clean-clone CI run of this release, extracted detector and pump,
model). The fault is aimed at the least phase margin, the row that it moves
most, through phase_margin_slow, a row of the project's own with the locked
limit of phase_margin at the slow corner alone, so the fault reruns bench
model once instead of three times. It fails that row by 21°.

Oscillator gain and pump table
------------------------------

Kvco at vdd/2 is 0.38 to 0.44 times the frequency per volt at tt, against the
0.27 that the loop budget assumed, because three binary band legs need a
tuning span of about 29 % of band 0's frequency to keep 30 % overlap (see the
design failures). The pump table must therefore use lower codes than the
budget assumed. It holds code 2 (30 µA) at every N and band, where the budget
expected code 4, and with it the model gives 1.81 to 2.73 MHz and at least
54.7° over every N and corner (see Model), so the architecture's aim of
1.5 MHz at the slow corner is met at every N with Kvco at lock.

The first detector and pump delivered about 5 times Icp of charge per
second of offset within ±20 ps of zero, which would have set the locked
loop's bandwidth several times above its design. The pump's switches are now
driven by one gate each from the detector outputs, both detector halves are
cleared by one reset formed from both output drives, and the dump node then
held 1.2 pF (design failures). It now holds 11 pF behind a stronger buffer
(Dump buffer). The slope within ±50 ps over the slope beyond
0.5 ns is 1.157 at tt, 1.106 at slow and 1.195 at fast at code 2 and vdd/2
(clean-clone CI run of this release, bench model, extracted detector and
pump), within the project's 0.8 to 1.25. It was 1.031, 1.005 and 1.029
before the reset loop was shortened. The run of pfd_gain,
which holds fewer coarse points before its far ones, gives 1.121 at tt,
1.147 at slow and 1.122 at fast on the drawn detector (signoff sim pfd_gain,
each corner, extracted), and the design failures explain the difference.
Over ten mismatch samples at tt, before the reset loop was shortened,
pfd_gain gave 1.090 to 1.098 (``make pfd_gain_mismatch``, code 2, schematic,
outside CI for its 50 CPU-minutes), and that run was not repeated.

Noise
-----

ngspice devices are silent in a transient, so jitter is an estimate from
simulated sensitivities and device noise, never the jitter of a noiseless
run. Bench model builds it at the slow corner for N = 7 and N = 11, at the
band, pump code and lock voltage of each N's lock case, and reports the worse
N. Each source is carried to the output through its exact closed-loop
transfer, with the detector's measured slope at the locked offset and Kvco at
lock, and integrated from 10 kHz to 25 MHz.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Source
     - Noise at its input
     - Transfer to the output phase
   * - Ring
     - Impulse sensitivity function of ring1 from 24 kicks of 10 fC spread over
       one cycle, each read from the buffer's edges against a run without
       kicks. Each device of the stage by .noise at 24 bias points of the
       cycle, fitted as white plus flicker. White noise is weighted by the
       square of the ISF, flicker by the square of its mean (Gamma_rms and
       Gamma_dc), and five stages are added
     - 1/(1 + G)
   * - Ring bias
     - .noise of the current into bias_n and bias_p with both held, times the
       oscillator's gain from a 16 µA step into each node in the same transient
     - 1/(1 + G)
   * - Pump
     - .noise of the pump's current into a held vctrl with up and dn on, for
       the share of the cycle that both are on at lock (their least width in
       the detector transfer run), and idle for the rest
     - N/Kpd · G/(1 + G)
   * - Loop resistor
     - 4kTR in series with R
     - through C2 against R and C1 to vctrl, then 2π·Kvco/s · 1/(1 + G)
   * - Reference
     - crystal oscillator with a flat -150 dBc/Hz floor (an assumption)
     - N · G/(1 + G)
   * - Divider
     - flat -150 dBc/Hz at div_out, about 0.7 ps rms a cycle, several times
       the kT/C jitter of its few gates
     - N · G/(1 + G)

The figures below are from the clean-clone CI run of this release (bench
model, slow, extracted detector and pump, other blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 12 18

   * - N
     - Ring
     - Ring bias
     - Pump
     - Resistor
     - Reference
     - Divider
     - Total
     - Free-running VCO at 1 MHz
   * - 7
     - 2.78 ps
     - 6.89 ps
     - 0.79 ps
     - 1.28 ps
     - 0.29 ps
     - 0.29 ps
     - 7.60 ps
     - -98.7 dBc/Hz
   * - 11
     - 2.05 ps
     - 5.56 ps
     - 0.81 ps
     - 1.32 ps
     - 0.30 ps
     - 0.30 ps
     - 6.13 ps
     - -96.7 dBc/Hz

The loop meets the specification's 12 ps at the slow corner with 7.6 ps, and
the stretch row's 10 ps too. The ring's bias still sets most of it. Its
noise reaches all five stages at once, so the mirror chain after the unit
filter carries 16 times the ring bias current and the bias devices match a
ring stage's, which cut that share from 29.1 to 7.4 ps at N = 7 (see the
design failures). A filter there cannot serve, because the tuning current
takes the same path and its pole would sit near the loop bandwidth. The pump
is on for 2.0 % of each cycle. doc/plots/phase_noise_slow.png shows each
source at the output for the worse N, drawn from the run's noise_budget.json
by ``python3 benches/plot_noise.py`` (a path to another noise_budget.json may
be given).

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

The band is not tracked after calibration. A change of temperature after
calibration moves the lock point, and a change across the temperature range
can take it outside 0.30 V to vdd - 0.30 V, where lock is not assured. After
such a change the loop must be calibrated again, by a write of N or with
relock_on_loss set, and clk_out is not valid until locked rises again.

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
587 to 640 MHz over the corners while calibrating (clean-clone CI run of this
release, bench model, model) and 543 to 648 MHz at the crossings. The
synthesised logic takes 12,969 µm² of kit cells with 134 flip-flops
(``make lint``, typical library).

The flow script (flow/run_flow.py, bench flow) takes the RTL through the
kit's stock OpenROAD flow for ihp-sg13g2 on one core, from Yosys with
read_slang to detailed routing, fill and extraction. It optimises and repairs
at the slow and fast libraries together, and then times the routed block with
its extracted parasitics in one OpenROAD session for each library. The
constraints are in flow/topaz_ctrl.sdc.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Constraint
     - Value
   * - ref
     - 50 MHz, uncertainty 0.2 ns for setup and 0.05 ns for hold
   * - div (div_out)
     - 167 MHz, above 1.2 times band 7 at vctrl = vdd over N = 7 (162 MHz
       at the fast corner, bench divider_speed, schematic)
   * - Register port, rst_n and outputs
     - input and output delay 0 ns (min) to 6 ns (max) on ref, buf_4 drive,
       10 fF load
   * - div to ref (Gray count, window samples)
     - data path within one div period, no hold check
   * - ref to div (rst_n at the Gray counter)
     - data path within one ref period, no hold check
   * - Derate
     - 5 % early and late on cells and nets

The two delay lines of the phase window are kept through synthesis, sizing
and repair. The clock tree feeds each line like any other sink and does not
balance the registers against it, so the late flip-flop of the window is
clocked 2.9 ns after the early one at the slow library and 1.3 ns after it at
the fast one (late derate, routed, run below).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Routed topaz_ctrl
     - Result
     - Worst at
   * - Setup slack
     - 2.428 ns
     - slow
   * - Hold slack
     - 0.067 ns
     - fast
   * - DRC, antenna and unrouted nets
     - 0
     -
   * - Die
     - 235.9 × 235.9 µm (55,660 µm²)
     -
   * - Core
     - 200.6 × 196.6 µm (39,438 µm²)
     -
   * - Cells without fill
     - 1,214 (18,090 µm², 46 % of the core)
     -
   * - Flow time on one core
     - 200 s wall, 204 s CPU
     -

These are from ``signoff sim signoff/topaz.toml flow --corner tt --samples
0`` on one core of this machine (routed, extracted by the flow). The worst
setup path is div_out through its delay line to the early flip-flop, against
the 6 ns bound of the crossing. The worst hold path is the release of rst_n
at the window's late flip-flop, whose clock comes through its delay line, at
the fast library. Of the cells, 134 are flip-flops, 59 are clock buffers and
inverters, and 126 come from repair: 31 port buffers, 55 buffers for fanout
and wire length and 40 hold delay cells. The same flow took 263 s of wall
time in an earlier run with an 8 ns div period.

Oscillator ranges
-----------------

The range input selects the ring's current. With range high, copies of the
base and band legs are switched on at their drains, each only when its band
bit is also high, and 120 µA of the 640 µA unit current leaves the sum node,
so the tuning current's share of each band rises. The copies carry 1.8 times
the base leg's current and 2.9 times each band leg's, because the ring
compresses near the top of the high range. The starving devices are twice
the inverters' width so that they stay saturated at that current. The ring
carries the wiring of the drawn ring stage: 48.7 fF on each ring node,
59.3 fF on out_buf, 60.7 fF on each top node and 20.1 fF on each bot node.

The figures below are from bench vco at e505f6a, schematic, with the drawn
stage's wiring. Band 0 is taken at vctrl = 0.30 V and band 7 at
vdd - 0.30 V. The starved ratio is band 7's frequency per supply power over
band 0's at vdd - 0.30 V. It reads slightly above 1 for a fully starved ring,
because the sum and the tuning current are a larger share of band 0's power.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Low range, band 0 bottom (aim ≤ 315 MHz)
     - 275.5 MHz
     - 250.8 MHz
     - 305.9 MHz
   * - Low range, band 7 top (aim ≥ 605 MHz)
     - 771.9 MHz
     - 650.4 MHz
     - 921.4 MHz
   * - Low range, least overlap
     - 36.6 %
     - 28.1 %
     - 42.6 %
   * - High range, band 0 bottom (aim ≤ 636 MHz)
     - 548.6 MHz
     - 492.3 MHz
     - 619.2 MHz
   * - High range, band 7 top (aim ≥ 1210 MHz)
     - 1560.9 MHz
     - 1231.1 MHz
     - 1950.5 MHz
   * - High range, least overlap
     - 31.9 %
     - 22.2 %
     - 38.5 %
   * - High range, band 7 at vctrl = vdd
     - 1615.3 MHz
     - 1267.9 MHz
     - 2026.8 MHz
   * - High range Kvco/f against the low range's, worst band
     - +14.0 % (band 0)
     - -20.1 % (band 7)
     - +16.3 % (band 0)
   * - Starved ratio, low and high range
     - 1.061, 0.844
     - 1.034, 0.798
     - 1.094, 0.887
   * - Oscillator power near 550 MHz, low range, and near 1100 MHz, high range
     - 7.83 mW, 15.88 mW
     - 7.00 mW, 15.92 mW
     - 8.77 mW, 17.35 mW

At the crossings (bench vco of benches/crossings.toml at e505f6a, one run
at a time, schematic) the oscillator gave the figures below. Band 7's top in
the low range at ss with -40 °C is 2 MHz short of the 578 MHz aimed at, and
every row is met.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss, 1.14 V, -40 °C, wcs
     - ff, 1.14 V, 125 °C, bcs
     - ss, 1.14 V, 125 °C, bcs
     - ff, 1.26 V, -40 °C, wcs
   * - Low range, band 0 bottom (aim ≤ 332 MHz)
     - 213.7 MHz
     - 303.3 MHz
     - 290.9 MHz
     - 261.0 MHz
   * - Low range, band 7 top (aim ≥ 578 MHz)
     - 576.0 MHz
     - 851.4 MHz
     - 733.0 MHz
     - 798.1 MHz
   * - Low range, least overlap
     - 28.9 %
     - 28.8 %
     - 26.1 %
     - 43.2 %
   * - High range, band 0 bottom (aim ≤ 665 MHz)
     - 409.6 MHz
     - 635.3 MHz
     - 564.9 MHz
     - 528.4 MHz
   * - High range, band 7 top (aim ≥ 1155 MHz)
     - 1178.1 MHz
     - 1690.1 MHz
     - 1318.6 MHz
     - 1755.5 MHz
   * - High range, least overlap
     - 24.8 %
     - 21.4 %
     - 20.0 %
     - 39.2 %
   * - High range, band 7 at vctrl = vdd
     - 1230.7 MHz
     - 1748.3 MHz
     - 1351.2 MHz
     - 1833.6 MHz

The high range's Kvco/f falls from band 0 to band 7 by about a quarter of
the low range's, because the ring compresses with current, so the pump
table serves both modes at the middle bands only. The oscillator's power at
1100 MHz in the high range is 15.9 mW at tt, about twice the low range's at
550 MHz.

Crossings
---------

Each block's short bench ran once at the crossings of process, supply,
temperature and passives that the specification's ranges allow
(``make crossings`` at 1f5b559 with the benches vco, duty, divider_speed and
bias_ref, outside CI, one run at a time on 2 cores). The oscillator, duty,
divider and bias figures are from the schematics. pump_dump and spe, which
the target also runs, are from signoff sim benches/crossings.toml on this
release's circuits with the extracted pump, at these crossings and at ff, 1.26 V and
125 °C with bcs passives (Dump buffer). bias_ref runs its own -40, 25 and
125 °C at each crossing, and the table gives its range. Every row held at
every crossing. The make target also lists vco and duty as failed at every
crossing, because the half-mode rows that they carry have no circuit yet
(signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss, 1.14 V, -40 °C, wcs
     - ff, 1.14 V, 125 °C, bcs
     - ss, 1.14 V, 125 °C, bcs
     - ff, 1.26 V, -40 °C, wcs
   * - Band 0 at 0.30 V (≤ 350 MHz)
     - 222.7 MHz
     - 294.1 MHz
     - 289.4 MHz
     - 258.8 MHz
   * - Band 7 at vdd - 0.30 V (≥ 550 MHz)
     - 597.2 MHz
     - 820.1 MHz
     - 717.8 MHz
     - 795.1 MHz
   * - Least band overlap (≥ 10 %)
     - 28.4 %
     - 28.7 %
     - 25.6 %
     - 43.1 %
   * - Duty cycle error (≤ 5 %)
     - 1.14 %
     - 2.07 %
     - 2.38 %
     - 1.15 %
   * - Divider exact at 1.2 times band 7, N = 7 and 11
     - divides
     - divides
     - divides
     - divides
   * - Divider output high time, N = 7 (≥ 2 cycles)
     - 3.03 cycles
     - 3.04 cycles
     - 3.04 cycles
     - 3.03 cycles
   * - iref ratio (0.95 to 1.05)
     - 0.989 to 0.992
     - 0.992 to 1.000
     - 0.987 to 0.988
     - 0.995 to 1.004
   * - Bias start-up on a 1 µs ramp (≤ 640 ns)
     - 444.2 ns
     - 313.6 ns
     - 435.0 ns
     - 356.1 ns
   * - Bias start-up after a supply step (≤ 640 ns)
     - 588.4 ns
     - 425.6 ns
     - 591.6 ns
     - 466.5 ns
   * - Dump node against vctrl, pump_dump (≤ 20 mV)
     - 14.6 mV
     - 13.3 mV
     - 13.6 mV
     - 8.8 mV
   * - Static phase error (±200 ps)
     - -20.6 to 25.8 ps
     - -40.8 to 5.1 ps
     - -42.6 to 22.6 ps
     - -28.8 to 20.3 ps

Band 7 reaches 597.2 MHz at ss with -40 °C, 8.6 % above 550 MHz, against
596.5 MHz two releases ago. The ring still carries estimated wire loads, so
this margin holds only until a drawn ring stage gives the real ones.

The rows below are from two releases ago (``make crossings`` with pump_codes,
preset_settle, pfd_wrap and model as well, schematic), before the detector's
reset loop was shortened, before the detector and pump were drawn, before
the oscillator's bias chain was scaled up for jitter and before the dump
buffer of this release. They were not repeated. preset_settle gave its worst
over -40, 25 and 125 °C.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss, 1.14 V, -40 °C, wcs
     - ff, 1.14 V, 125 °C, bcs
     - ss, 1.14 V, 125 °C, bcs
     - ff, 1.26 V, -40 °C, wcs
   * - Pump code steps (≤ 4.5 %)
     - 0.89 %
     - 1.11 %
     - 1.25 %
     - 0.69 %
   * - vctrl 32 cycles after preset (±20 mV)
     - 2.9 mV
     - 5.0 mV
     - 1.5 mV
     - 7.7 mV
   * - Detector near 2π: wrong sign, skipped or doubled
     - 0
     - 0
     - 0
     - 0
   * - Detector slope within ±50 ps over beyond 0.5 ns (0.8 to 1.25)
     - 0.959
     - 1.074
     - 1.057
     - 1.012
   * - Lock time, model (≤ 15 µs)
     - 10.23 µs
     - 10.03 µs
     - 10.15 µs
     - 10.13 µs
   * - Bandwidth, model (1.2 to 3 MHz)
     - 1.70 to 1.82 MHz
     - 1.77 to 2.19 MHz
     - 1.35 to 1.73 MHz
     - 1.70 to 2.18 MHz
   * - Phase margin, model (≥ 50°)
     - 58.5°
     - 57.2°
     - 57.7°
     - 56.3°
   * - Failed model cases (0)
     - 0
     - 0
     - 0
     - 0
   * - Highest clk_out while calibrating, model
     - 543 MHz
     - 572 MHz
     - 611 MHz
     - 648 MHz

Area
----

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Part
     - Area
     - From
   * - pfd, drawn
     - 2,602 µm²
     - ``pfd.area_um2``, clean-clone CI run of this release
   * - charge_pump, drawn
     - 49,511 µm²
     - ``charge_pump.area_um2``, signoff run charge_pump of this release
   * - loop_filter, vco, bias, divider and output_buffer
     - 34,579 µm²
     - sum of W·L (``make area``, schematic netlists), of which the filter's
       cap_cmim is 13,641 µm² and the oscillator is 17,243 µm²
   * - topaz_ctrl, routed
     - 55,661 µm² die, 39,438 µm² core
     - stock OpenROAD flow (bench flow), 1,214 cells without fill

The blocks that are not drawn yet will be larger than their W·L by the
spacing and routing, by 3.4 to 8.4 times if they fare like the pump and the
detector.

Open rows
---------

The model's agreement with the transistor loop once the phase error is
under 100 ps misses its 20 % (24.2, 76.7 and 23.9 % at tt, slow and fast in
the clean-clone CI run of this release, bench loop, extracted detector and
pump) after six recorded attempts (see the design failures).
signoff/pending lists it with its reason, beside half mode's rows of the
model and noise budget, which are not built, the drawing of the oscillator
and of the output path, and three open faults of the design review. Three
parts of the plan's repairs are open beside it: the model's settled offset
is 2.4 to 10.4 ps from the loop's (Closed loop), the loop bench's lock
voltage converges to 1.5 to 2.1 mV at its step rather than 1 mV, and the
pump table keeps code 2 at fast, where the bandwidth is 2.55 to 2.73 MHz at
N = 7, 8, 10 and 11 against the plan's 2.5 (design review).
