Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run that
showed them.

Bias
----

The first reference put the rppd between vdd and the drain of an NMOS
reference device, with 0.75 vdd across it, and drove that device's gate from
an amplifier with a PMOS input pair and an NMOS mirror load. The load drains
sat at 0.19 to 0.32 V, where sg13_lv_nmos has little output resistance, so
the amplifier gain fell to about 4 and the loop gain to 29 dB. The reference
node then sat 11 mV below its target, 1.3 % of iref (operating-point and
loop-gain hand run, fast corner at 125 °C and 1.14 V, schematic). The
reference was turned over: a PMOS device now feeds the rppd to vss with vdd/2
across it, and the amplifier has an NMOS input pair with PMOS loads. Its
first sizing, with 2u/8u loads, left the diode side at 0.37 V at the slow
corner, the input pair left saturation and the error grew to 42 mV (same
hand run, slow). Loads of 10u/4u in weak inversion fixed it, and the loop
gain is now 45 to 53 dB with 58 to 67° of margin at every corner and
crossing.

The first start-up device was a PMOS from pg to n1 with its gate on the
reference node, which is low only while the reference carries no current.
During the supply ramp the amplifier output followed vdd to only about 0.55 of
it through the Miller capacitor, so the reference device conducted before the
beta multiplier ran, and the start-up device turned off early. The core then
started late on its own, 0.59 µs after vdd reached 90 % (bias_ref by hand,
tt, schematic). It was replaced by a latch that senses the core current
itself. Without a capacitor on h, that latch read the core as running while
vdd rose, because h followed vdd through the drain capacitance of xm15. The
amplifier then regulated on leakage alone, with iref 13 % low for 2 µs and a
start-up time of 2.9 µs (bias_ref by hand, tt, schematic). A 150 fF cap_cmim
now holds h low until the core current lifts it.

The sinks do not stay in saturation 0.3 V below the consumer's input at the
slow corner. There the drain is at 0.145 V against a saturation voltage of
0.185 V, and the current is 12 % below its value at the consumer's input, 7
points of it from output conductance (drain sweep of iref_vco by hand, slow,
schematic). Twice the sink width lowered the saturation voltage only to
0.166 V and raised the output conductance, and four times the width still
gave 0.158 V, because in weak inversion at 125 °C it stays near 4.6 kT/q.
This stands unmet. The sink current stays within 3 % of its value at the
consumer's input down to 0.33 V at the slow corner and 0.36 V at slow with
-40 °C.

iref does not follow vdd/R alone. iref_ratio runs from 0.974 at the slow
corner with -40 °C to 1.036 at the fast corner (signoff sim bias_ref, every
corner, schematic). The residue is the output conductance of the sinks, 21
to 32 % per volt, because the consumer's input moves from 0.44 V at slow to
0.60 V at fast while the master device sits at its own gate voltage. Longer
devices help little here (6.5 % against 8 % over 0.3 V for 16 µm against
8 µm), so the copy of the reference current is set 2.5 % low to center the
spread at the typical corner.

That centring left too little margin. At the crossings iref_ratio reached
1.0544 at ff with 1.26 V, wcs passives and -40 °C, and fell to 0.9594 at ss
with 1.14 V, bcs passives and -40 °C (make crossings with bias_ref,
schematic). Operating-point runs of the bias_ref netlist with a current probe
in each branch of the mirror split the ratio into its factors. The reference
device xm10 carried 1.891 times 5 µA within 0.15 % at every corner and
crossing, and xm11 copied it within 0.3 %. The ratio of sink to master
current moved from 0.516 to 0.566, which is the whole spread. The master sat
at its own gate voltage, 0.18 to 0.32 V, while the consumer's input sat at
0.41 to 0.66 V, and a DC sweep of the iref_cp drain in the same netlist gave
21 to 32 % per volt between 0.4 and 0.6 V at every corner and crossing (hand
runs, schematic).

The sinks now have cascodes, and the master has one of its own on the same
gate, ngc. The master current flows from ngc to the mirror gate ng through
six rppd segments, which hold ngc 0.15 to 0.17 V above ng because that
current follows vdd/R. The master's drain and the sinks' drains then sit at
the same voltage, 0.19 to 0.27 V. The mirror devices are 2.5/8 µm, narrow
enough that their gate voltage leaves the master's cascode at least 0.11 V of
drain-source voltage at ff with 125 °C, where it is least. With 5/16 µm the
gate charge lengthened the start-up after a supply step at the slow corner
from 600 to 648 ns (signoff sim bias_ref, slow, schematic). Note that the
mirror's gate area is now a quarter of the first design's, so its flicker
noise is higher. That noise has not been measured, because the noise budget
is not built yet. Since the copy no longer gains from the drain voltage,
xm11 is 5 % wider than xm10. The same sweep now gives 0.9 to 4.7 % per volt
between 0.4 and 0.6 V. The sink current stays within 1 % of its value at
0.5 V down to 0.36 V at the slow corner and 0.23 V at ss with -40 °C, and
within 3 % down to 0.30 and 0.19 V.

.. list-table:: iref_ratio over -40, 25 and 125 °C, schematic
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - 1.0048 to 1.0113
     - 0.9930 to 0.9977
   * - slow
     - 0.9744 to 0.9888
     - 0.9902 to 0.9927
   * - fast
     - 1.0282 to 1.0356
     - 0.9950 to 1.0028
   * - cold_slow
     - 0.9744 to 0.9888
     - 0.9902 to 0.9927
   * - hot_fast_low
     - 1.0090 to 1.0194
     - 0.9933 to 1.0012
   * - slow_bcs
     - 0.9594 to 0.9715
     - 0.9875 to 0.9888
   * - fast_wcs
     - 1.0472 to 1.0544
     - 0.9960 to 1.0051

The corners come from signoff sim bias_ref and the crossings from make
crossings with bias_ref, or from the same signoff sim at each crossing for
the first design. The start-up after a step is at most 599 ns (slow_bcs at
125 °C), against 600 ns for the first design at the slow corner.

Voltage-controlled oscillator
-----------------------------

The first ring was sized with single-finger devices up to 168 µm wide. A
single-finger sg13_lv_pmos wider than about 15 µm carries far less current
than its width implies: at the same bias, 168 µm in one finger gave 27.7 µA
where 16 fingers of 10.5 µm gave 1.90 mA (operating point by hand, tt,
schematic), and the ring crawled at about 50 MHz. Every wide device is now
split with ng, and no finger in the block is wider than 7 µm.

The first tuning stage used 4u/1u and 8u/1u devices on a sum node of 4u/1u
mirror units. The sum node sat at 0.54 V, which left the NMOS 70 mV of
drain-source voltage at vctrl = 0.9 V, and the tuning current stopped rising
there (DC sweep of vctrl by hand, tt, schematic, with a stand-in for the bias
block). Wider mirror units raised the sum node, and narrower tuning devices
(2u/1u and 4u/1u) take more gate-source voltage, so each keeps at least 0.14 V
of drain-source voltage at its end of the window at tt, slow and fast.

The band legs were first switched by NMOS devices with their gates on the band
inputs. Their sources sit on the ring bias diode, 0.63 V at the slow corner,
so with body effect they had little gate drive, the legs left saturation, and
band 7 tuned over 6 % of its frequency instead of about 20 % (hand transient,
slow, schematic, stand-in bias). PMOS switches driven through small inverters
now keep the leg drains within 0.04 V of the diode.

With the ring inverters at twice the minimum length, like the starving
devices, the ring compressed at high current. Band 7 at the slow corner tuned
over 12 % against 20 % for band 0, and the top of band 7 at slow stood only
1.64 times above the bottom of band 0 at fast, against the 1.57 that
350 to 550 MHz needs before any crossing (hand transients with vctrl from 0.3
to 0.9 V, tt, slow and fast, schematic, stand-in bias). The inverters are now
at minimum length, which gave 1.77 in the same runs. The starving devices,
which set the current and carry its flicker noise, stay at twice the minimum
length.

The first band mirror had a base leg of 4 units. Bands 0 and 1 then overlapped
by 19 % at tt and 15 % at slow (hand transients, schematic, stand-in bias),
because the binary step is largest between the lowest bands while the
multiplicative span is the same share of every band. A base of 5 units gave
31 % at tt and 23 % at slow, but ss at -40 °C, where the ring is 7 to 9 %
slower than at 125 °C for the same current, then reached only 561 MHz at the
top of band 7, while band 0 at the fast corner started at 329 MHz (signoff sim
vco, tt, slow with temp=-40 and fast, schematic). The base is now 4.5 units
and the tuning resistors have 20 segments instead of the reference's 24, so
the span grew by about a fifth and the range by about 8 %. The least margins
are now 8.2 % at the fast corner (321.3 MHz) and 7.4 % at ss with -40 °C
(591.0 MHz), and the least overlap is 26.1 % at ff with 125 °C and 1.14 V
(signoff sim vco at every corner and the two temperature crossings, and hand
runs of the same deck with the passives swapped, schematic).

Kvco does not meet the 0.27 times the frequency per volt that the loop budget
of the topaz-loop architecture assumes. The tuning current joins the unit
current ahead of the band mirror, as the architecture intends, so Kvco scales
with frequency, and Kvco/N, which is 50 MHz times Kvco/f, varies by only 15 %
over the eight bands at tt. With three binary legs, however, the overlap of
bands 0 and 1 is 1 - 1/(B·s) for a base of B units and a relative span s.
A 16 % span needs a base of 9 units for 30 % overlap, and the eight bands then
cover only about 2:1 in current, or 1.9:1 in frequency. Covering
350 to 550 MHz at every corner and crossing needs at least 2.3:1 at tt, and
the design has 2.72:1 (281 to 765 MHz). The span is therefore about 29 % of
band 0's lowest frequency, and Kvco at vdd/2 is 0.38 to 0.44 times the
frequency per volt at tt, 143 to 267 MHz/V (hand runs of the vco deck with
vctrl at vdd/2 ± 50 mV, tt, slow and fast, schematic). The pump table must use
lower codes than the loop budget assumed.

The first vco deck took the stop time of each run from the period measured
just before, on the assumption that every band is faster than the one below
it. With the planted fault that inverts the band2 switch, band 4 is slower
than band 3, the run stopped before the ninth edge, and the bench gave no
figure, so range_low could not fail (signoff run, faults, tt, schematic).
Every run now lasts 9.5 periods of 200 MHz. The fault then made band 0 as
fast as band 4, whose run had too coarse a step (47.9 steps a cycle, signoff
sim vco on a patched copy, tt, schematic), so a band faster than its
estimate now runs again with a step from its own period.

The first noise budget gives 28.0 ps of integrated jitter at N = 7 and
20.7 ps at N = 11 at the slow corner, against 12 ps, and 27.8 and 20.5 ps of
it come from the ring's bias (signoff sim model, slow, pump extracted, other
blocks schematic). The ring's own stages reach about -110 dBc/Hz at 1 MHz,
but the unit current's RC filter sits ahead of the band mirror, so the
noise of the mirror legs, their switches and the ring's bias devices xbn,
xbc and xbp reaches bias_n and bias_p unfiltered. Into a held bias_n that
noise is 1.2e-11 A/√Hz at 1 MHz and 1.2e-10 A/√Hz at 10 kHz, and 1 µA into
bias_n moves the ring by 4.5 MHz at N = 7, which gives -87 dBc/Hz at 1 MHz.

A filter after the band mirror cannot serve, because the tuning current
reaches the ring through the same mirror and bias_n. Its pole would sit in
the loop near the bandwidth, and 64 % of the bias jitter lies below 2 MHz
and 91 % below 5 MHz. By device (.noise of the budget's held-bias deck at
N = 7, slow, each device's own output vector), xbn gave 54 % of the noise
into bias_n at 1 MHz, xms 22 %, xlb 12 % and xmu 8 %, and xbp and xbc gave
55 % and 45 % of that into bias_p, mostly flicker up to a few MHz. xbn, xbc
and xbp were 1/16 of a ring device, 0.9 µm² of gate for xbn. The whole chain
after the unit filter (xmu, the tuning pair and its resistors, xms, the legs
and their switches) now runs at 16 times its current from 16 times the
devices, and xbn, xbc and xbp are the size of a ring device, so every
relative current noise falls by 16 at the same ring current. The budget
then gives 8.0 ps at N = 7 and 6.2 ps at N = 11, 7.4 ps of it from the bias
(signoff sim model, slow, detector and pump extracted, other blocks
schematic), and the locked loop takes 8.1 mW at 550 MHz at tt against
3.1 mW before (signoff sim loop, tt).

The first scaled chain drew the tuning pair as one device 16 times as wide
and its resistors as 16 µm segments. Each band's span fell by about 22 %
(band 0 spanned 63.6 MHz at tt against 81.7 MHz before), and bandwidth_low
read 1.14 MHz at slow (signoff sim vco and model). They are now 16 copies
of the old devices and 1 µm segments (m = 16), which gives 78.8 MHz. Bias
devices the size of the ring's own, with 7 µm fingers in place of the old
3.5 µm finger, also put every band about 7 % lower, which moved N = 7 and
N = 8 one band up at slow and left 51.6° of phase margin. xms is now 15/16
of its scaled size, and the bands are back within 2 % of the old ones.

The scaled tuning pair loads vctrl with about 400 fF of gate in place of
25 fF, which raised c2 from 0.91 to 1.26 pF and cut the least phase margin
at fast from 55.6° to 50.7° (signoff sim model, fast). c2's own cell is
now 18 µm square in place of 23.9 µm, so that c2 with the pump, the
oscillator and the wire stays near 1 pF.

The first high range added copies of the band legs at 1.25 times the low
range's, switched at their drains by range and the band bits. Band 7 at
vdd - 0.30 V then ran at 1231 MHz at tt against 738 MHz in the low range, 1.67
times for 2.25 times the current, and at 979 MHz at ss with -40 °C (hand
transients, schematic, 25 fF of wire on each ring node). At that current
bias_n stood at 0.77 V, so the starving devices needed most of the stage's
voltage and left saturation. The starving devices and the bias devices that
match them are now twice as wide, which put every band 10 to 18 % higher at
the same current, and with copies of 1.3 times the base and 1.75 times each
band leg the high range met its rows at every corner (signoff sim vco, tt,
slow and fast, 16bdfe2, schematic).

The drawn ring stage did not pass LVS with 16-finger starving devices beside
8-finger inverters, because the stage's bot strap reached only the
inverter's fingers (make ring_loads). The inverters now have the starving
devices' finger count, 48 and 16, at the same widths, and the stage matches.
Its wiring is 48.7 fF on each ring node, 59.3 fF on out_buf, 60.7 fF on each
top node and 20.1 fF on each bot node, against the 5 and 2 fF estimates, and
it took band 7's top in the high range from 1205 to 1152 MHz at slow (hand
transients, schematic).

With twice the current the ring compresses, so the high range's Kvco/f fell
from 7 % below the low range's at band 0 to 24 % below at band 7 at tt, and
to 30 % below at slow (signoff sim vco, 16bdfe2, schematic). The tuning
current's share of the sum is the only thing that sets each band's relative
span, so the high range now switches 120 µA of the 640 µA unit current off
the sum and takes larger leg copies instead. The departure is then +11 to
-11 % at tt and +9 to -18 % at slow, and band 7 is still the worst.

Run for run, the vco bench repeated every vdd/2 point, because a span of
16 % left 54 steps a cycle against the 55 that triggered a new run, and every
run went on 1 ns and half a period past its ninth edge. With both ranges in
the deck this took 206 CPU-seconds at tt against 82 for the low range alone
(16bdfe2). A run now repeats below 52 steps a cycle, which the post's check of
50 still covers, and stops 9.5 periods after 1 ns, which gives 139
CPU-seconds at tt.

The leg copies of the high range were first drawn like the legs, 4u/1u,
and their gates tripled the load on sum in both ranges. In the low range the
pole of the tuning mirror went from 2.1 to 3.3 ns to 11.1 ns at slow, the
model's tuning staircase read 3 to 4 % low against its local points, and
bench model stopped on band 3, whose local and coarse points no longer rose
together (signoff sim model, slow, 2de83a7). The copies are now 2u/0.5u,
a quarter of the gate area, with 12 % more of them for the shorter devices'
lower current.

Detector, charge pump and filter
--------------------------------

The skip guard of the detector first held a second precharge path of node a
open until the input, delayed through 48 µm of rppd, rose about 400 ps after
its edge. The reset released a about 310 ps after the lagging input's edge
(hand run of the spe deck's netlist, tt, schematic). For the lagging side,
whose own edge starts the reset, that path was still open when the reset
released, so a charged again while the input was high. In the nominal run a
rose to 0.62 V and fell back; in sample 10 of the mismatch run it rose to
0.78 V, b was discharged a second time, and the side set again and held up
high for about 17 ns: 678 fC in the measured cycle where about 2 fC was due
(signoff sim spe, tt, samples 10, schematic). The spe deck's secant between
that charge and the true one read -0.01 to 0.04 ps and passed.

The first fix shortened the rppd to 8 µm, so that the guard window closed
about 60 ps before the reset released a, and a stayed below 0.1 V in the same
sample. The guard then saved no edge that landed early in the reset, and
pfd_range found skipped cycles at ±19.9 and ±19.95 ns at tt and fast and from
±19.8 ns at slow (signoff sim pfd_range, every corner, schematic). No single
window length serves both sides: the side that starts the reset needs the
window closed before the release, and the side whose edge lands in the reset
needs it open after.

The guard now tells the two apart. The first two stages of a tspc flop,
clocked by the input, store whether the side was still set when the edge
came, which is true only for an edge that lands on a set side near 2π, and
the second precharge path opens only then, for the 400 ps window of the
original rppd. Its first version had the third tspc stage as well, whose
output floats while the input is low. The loop bench's operating point then
failed at the fast corner with gmin and source stepping (signoff run, fast,
bench loop, band 4 tuning run, schematic). A static inverter now drives the
guard device, and the same netlist converges. With it, pfd_range finds no
cycle of wrong sign, skipped or doubled from -19.95 to 19.95 ns and at ±7 %
frequency at tt, slow and fast, and the spe runs show one up and one dn
pulse in every measured cycle at every corner and over ten mismatch samples
at tt (signoff run, benches pfd_range and spe, schematic). The spe deck now
counts those pulses, with rows ``spe_pulses`` and ``spe_pulses_mismatch``,
so a double pulse can no longer pass as a small static phase error.

The pfd_range deck first counted a skipped cycle where the leading output
had no rising edge in the cycle. With the present guard at the slow corner
the case of -19.5 ns showed no edge but carried the full charge of the
cycle, -302 fC, because the output set again before it had fallen (signoff
sim pfd_range, slow, schematic). A skipped cycle is now one that carries
less than half the charge that its phase calls for at the slope of the
±10 ns cases. The skips of the 8 µm guard carried 35 to 43 fC where about
340 fC was due, and the planted fault ``pfd_guard_short`` puts that guard
back in a copy of the detector.

The first loop's detector and pump were not linear through zero offset. At
tt and code 0 the net charge per reference cycle was -5.72, -4.52, -2.88,
-0.16, 1.21, 2.89 and 4.25 fC at -100, -50, -20, 0, 20, 50 and 100 ps, so the
slope within ±50 ps was 4.3 times the slope beyond 0.5 ns (hand run of the
transfer deck of benches/transfer.py, tt, code 0, vctrl 0.6 V, time step
under 1 ps around the edges, schematic). A loop locked inside that region has
several times its design bandwidth. Three causes added up.

The pump drove each dump switch through a nand2 and an inverter, and each
vctrl switch through a nor2 and an inverter. The nor2's series pair of 1.3 µm
PMOS devices raised its output in about 150 ps against 90 ps for the nand2
path. On the up side the vctrl switch opened 55 ps after the dump switch
closed, and a lagging up pulse of 177 ps reached xuo as a runt, whose gate fell
only to 0.57 V, so its charge stayed on sp and went to the dump node. On the
dn side both switches were on together for 55 ps and shared the sink current.
Each switch gate is now driven by one gate from the detector: a nand2 from up
(or dn) and a nor2 from upb (or dnb), with preset on the static input at the
rail end of the stack. Since up and upb cross together, the two switches of a
side change over at one instant. That alone brought the ratio to 3.1 (same
hand run).

Each side of the detector cleared node a through two series devices gated by
both resets, in opposite stack positions, so the leading side cleared through
its lower device and ended later. Up minus dn width exceeded the offset by up
to 60 ps on one side and fell short by up to 50 ps on the other, changing over
within about ±100 ps. A common reset formed from the two b nodes still let
the leading side end 14 to 22 ps late, because it reached the lagging side
while its set and set_b nodes were still switching (set reached 1.19 V and
set_b 0.07 V, against 1.27 V and -0.01 V on the leading side), and the ratio
stayed at 1.6. The common reset is now a nor2 of both set_b nodes, so each
output drive has switched before the clear starts, and it clears both sides
through one device each. Up minus dn width now follows the offset within 1
to 6 ps. Through a long one-sided pulse the dump node also fell 10 to 15 mV
on its 340 fF, and it now has 1.2 pF, within the buffer's 1.5 pF.

With the common reset the loop through both output drivers sets the output
width, 350 ps at zero offset at tt instead of 200 ps, and the reset releases
about 680 ps after the lagging input's edge. The skip guard's window was
therefore doubled to about 0.9 ns (96 µm of rppd), and the planted fault
``pfd_guard_short`` was moved to the new line. The charges at tt and code 0 are
now -2.08, -1.13, -0.50, -0.05, 0.37, 0.97 and 1.97 fC at the same offsets,
a ratio of 1.16 (same hand run). Bench ``pfd_gain`` measures the ratio at
code 2 and vdd/2 with rows ``pfd_gain_low`` and ``pfd_gain_high`` (0.8 to
1.25). It gives 1.106 at tt, with 31.2 µA within ±50 ps against 28.2 µA
beyond 0.5 ns (signoff sim pfd_gain, tt, schematic). Before the far offsets
were held for two cycles it gave 1.135 at tt, 1.144 at slow and 1.142 at
fast (same bench, every corner). The slope still falls
slowly with the offset, because the dump node droops through a one-sided
pulse. The measurement fails when a time step near an edge exceeds 1 ps or
when an up or dn edge falls outside the finely stepped spans. Before that
check, early comparisons integrated the end of the reset pulse at the coarse
step, which moved single cycles by up to 0.6 fC, and at the slow corner the
check found the outputs ending 1.0 ns after the lagging edge, so the spans
now reach 1.3 ns past it.

Those 1.3 ns of 1 ps steps in every cycle cost 893 to 1090 s of CPU a run.
The step is now held under 1 ps from 30 ps before each input edge of a
measured cycle to 0.6 ns after it, which covers the start of up and dn
(0.53 ns after the source edge at slow), and near 5 ps from the leading edge
to 1.3 ns past the lagging one, through the common reset. The charges moved
by at most 0.0026 fC at tt and 0.0010 fC at slow, the ratio by 0.0003, and
the CPU fell to 390 s at tt (signoff sim pfd_gain, tt and slow, schematic).
The ratio is 1.107 at tt, 1.118 at slow and 1.108 at fast (same bench, every
corner). At about 6.5 CPU-minutes a run the bench is still too costly for its
mismatch run, which waits in signoff/pending.

A cycle's charge within ±50 ps matches a fresh run of that offset alone
within 0.002 fC (20 and -50 ps, hand runs of the transfer deck, tt, code 2).
After an offset of 0.5 ns or more it does not: the next cycle moved by up to
0.7 fC, because the dump node takes longer than a reference cycle to recover
from a long one-sided pulse. ``pfd_gain`` therefore holds each of those
offsets for two cycles and measures the second.

The guard window of about 0.9 ns was too short at the slow corner, where the
common reset releases about 1 ns after the lagging edge. Two cases near 2π
(±19.95 ns) were skipped there (signoff sim pfd_wrap, slow, schematic),
while tt and fast passed. The guard rppd is now 144 µm, a window of about
1.4 ns, and pfd_wrap finds no wrong, skipped or doubled case at tt, slow and
fast, nor does pfd_range at slow (signoff sim, each corner, schematic). The
planted fault ``pfd_guard_short`` still skips 8 cases at slow.

The wider output pulse carries more of the up and dn current mismatch, so the
static phase error grew. Over codes 0, 1, 2, 3 and 7 at 0.3 V, vdd/2 and
vdd - 0.3 V it spans -54 to 27 ps at tt, -24 to 128 ps at slow and -44 to
21 ps at fast (signoff sim spe, every corner, schematic). The worst is code
0 at vdd - 0.3 V at the slow corner, where the up source has the least
headroom. This is within the ±200 ps of the specification, but a loop
locked there sits about ten times further from zero than the first loop's
10 ps.

That spread came from a deck that measured the early and the late offset in
two consecutive cycles of one transient. In mismatch sample 7 it gave
-1090 ps at code 0 and 0.3 V, with the two charges 0.008 fC apart where the
offsets called for about 0.8 fC, and at other points the late cycle carried
less charge than the early one (signoff sim spe, tt, ten samples,
schematic). A cycle's charge moves by about 1 fC from the cycle before while
the dump node settles, which swamps a 40 ps difference at code 0. The deck
went back to a fresh transient for each offset at code 4, which gives a worst
of 52.7 ps over the ten samples and 43.2 ps over the corners (clean-clone CI
run of the previous release, bench spe, schematic). The deck now runs codes
0, 2 and 7 with a fresh transient for each offset, and holds its step near
5 ps only from the leading edge to 1.3 ns after the lagging one. A window
that ended 1.0 ns after the lagging edge missed the last fall of up or dn at
the slow corner by 13 ps. The 9 cases cost 151 CPU-seconds at tt against
212 s for the 3 cases of the code 4 deck (signoff sim spe, tt, schematic).

Through the 2 ns step of the loop bench the loop with the linear detector
undershoots to -283 ps at the slow corner and is still 49 ps off after
2.5 µs, where the first loop had settled to 10 ps (loop waves of signoff sim
loop, slow, schematic, paired in order), because its gain near lock is no
longer several times the design's.

The common reset left the output width at 493 ps at the slow corner, 354 ps
at tt and 256 ps at fast (signoff sim pfd_width, every corner, schematic),
7 ps inside the 500 ps limit at slow. With the loads of rst, rst_drive,
rst_mid and both set_b nodes raised by 4 fF it was 553 ps at slow, so the
drawn wiring of the reset loop would fail the limit. The width is set by the
loop through both output drivers, and at slow its two slowest stages were the
fall of set through the 0.5 µm NMOS of xi1 (117 ps) and the rise of set_b
through the 2 µm PMOS of xi2 (105 ps) (hand runs of the pfd_width deck, slow,
schematic). The loop was shortened by sizing alone, with no device added or
removed: xi1n 1 µm, xi2p 3 µm, xm4 1.5 µm, the series pair xr1p and xr2p
4 µm, and xsfp and xsfn halved to 1 µm and 0.5 µm to take load off b. The
width is now 358 ps at slow, 253 ps at tt and 183 ps at fast (signoff sim
pfd_width, every corner, schematic). With 3 and 5 fF added to the same nets
it is 396 and 419 ps at slow, and 205 ps at fast with 3 fF (hand runs of the
pfd_width deck, schematic).

A first sizing with xi1n 1.5 µm, xi2p 4 µm and xm4 3 µm gave 321 ps at slow
and 166 ps at fast, but its heavier b and set nodes delayed the rise of up
after the reference edge by 55 ps at tt (hand runs of the pfd_width deck,
schematic). pfd_gain then found an up edge past its fine span at slow and
gave a slope ratio of 1.204 at tt (signoff sim pfd_gain, schematic).

The slope ratio rises as the pulse shortens. With the present sizing
pfd_gain gives 1.174 at tt, 1.207 at slow and 1.172 at fast, against 1.093,
1.124 and 1.090 before (signoff sim pfd_gain, each corner, schematic), inside
the 0.8 to 1.25 of the gain rows with 0.043 left at slow. About a third of
the rise is in the detector, whose up minus dn width now grows by 1.04 ps for
each picosecond of offset within ±100 ps, against 1.02 before (hand runs of
the pfd_width deck with offsets, tt, code 0, schematic). The rest is in the
pump's charge per picosecond at the end of a shorter pulse, which was not
measured apart. pfd_range and pfd_wrap find no wrong, skipped or doubled case
at tt, slow and fast, and static phase error spans -34.4 to 23.3 ps at tt,
against -40.5 to 27.1 ps before (signoff sim pfd_range, pfd_wrap and spe,
schematic).

The dump buffer could not hold the dump node through a one-sided pulse.
While dn is on alone the up current is steered into the dump node, and the
buffer's class-A output sank only its six sink units, 30 µA, against 20 to
58 µA of up current. With dn on alone at code 7 and ss, 1.14 V and -40 °C,
the dump node settled 757 mV above vctrl at 0.30 V (operating point by hand,
schematic). The bench pump_dump holds vctrl and reads the dump node through
10 ns one-sided up and dn pulses at every code. It gave 323.6 mV at tt,
275.2 mV at slow, 365.8 mV at fast and 272.9 mV at ss, 1.14 V, -40 °C with
wcs passives, against its 20 mV (signoff sim pump_dump on a copy of 2a9fbec,
each corner and the crossing cold_slow, extracted pump).

A first repair gave the class-A output 16 sink units, 80 µA, a 32u/0.5u
source and a 4.7 pF dump capacitor. The settled state was then within 7 mV,
but pump_dump still read 54.5 mV at tt and 47.1 mV at cold_slow (signoff sim
pump_dump on that drawing, extracted pump), because the error is dynamic. The dump
node rises at the step over its capacitance for about 2 ns until the buffer
answers, and then by about the step over the output's transconductance. A
PMOS output in strong inversion, which the input pairs need to hold x in
range, gives about 1 mS, and four times the capacitance still left 33 mV
(hand run, tt, code 7, schematic).

The output is now a wide NMOS near weak inversion (xn, 72u/0.25u) against a
fixed source of 200 µA (xps), which gives several mS. Its gate sits one NMOS
vgs up while x must sit one PMOS vsg below vdd, where both input pairs keep
their drains in saturation at the window ends. A source follower between the
two put x at 0.85 V at ss and -40 °C and the offset at 39 mV (hand run,
schematic). A resistor xlr carrying a current that a stack of a PMOS diode,
a matched rppd and an NMOS diode sets, bypassed by 1.9 pF, now drops exactly
vdd less both gate voltages, so x tracks the input pairs over the corners.
The source into xlr is 8 % over its diode, which centres the offset over the
window. The dump capacitor is 11 pF in two halves, because the kit's MIM
stops at 5,625 µm². The settled state at code 7 and cold_slow is within
6.7 mV. The drawn pump now occupies 40,635 µm² against 13,155 µm²
(signoff run charge_pump), of which the dump capacitor is 7,200 µm².

pump_dump now reads 14.4, 17.9 and 16.1 mV at tt, slow and fast (signoff
sim pump_dump, 1f5b559, extracted pump), and 15.9, 18.0 and 16.1 mV at the
crossings cold_slow, slow_bcs and fast_wcs (make crossings, 1f5b559,
extracted pump). It misses at hot_fast_low, ff with 1.14 V and 125 °C, with
72.0 mV, because the buffer sits 53 mV below vctrl at vdd - 0.30 V even at
code 0. There x sits at 0.51 V, too low for the drains of the NMOS input
pair, and with one summing node for both pairs no level of x serves the top
and the foot of the window at that crossing. The folded stage below removed
it.

The same offset set the static phase error at the crossings of ff with
125 °C.
With ff transistors, 125 °C and bcs passives, spe read 319.2 ps at code 0
and 200.4 ps at code 2 with vctrl at 0.96 V and vdd at 1.26 V, and 194.6 and
124.4 ps at 0.84 V with vdd at 1.14 V, while pump_dump read 103.3 and
72.0 mV (signoff sim benches/crossings.toml, crossings hot_fast_high and
hot_fast_low, df14d07, extracted pump). Each cycle the idle drains swing
between the dump level and vctrl, which leaves about 6 fC at every code. The
crossing at 1.26 V was added to ``make crossings``, which now runs spe and
pump_dump at every crossing. The buffer's input pairs now fold into cascoded
branches whose sum node x carries neither pair's drains, so x needs only to
stay inside the branches' range. spe reads -39.5 to 6.8 ps and -40.8 to
5.1 ps at the two crossings, and pump_dump 13.3 mV at both (the same
commands at bcaa8eb, extracted pump).

The first folded stage put the branch mirror on the NMOS side, with the
PMOS sources fixed from iref. At ff, 1.26 V, 125 °C and the top of the
window, where the mirror carries its least current, a 4u/2u mirror left
the NMOS cascode above it 0.15 V of drop, while at the foot of the window
the PMOS pair adds its tail and the mirror carries 30 µA. A 2u/2u mirror
held its gate at 0.80 V at ff, 1.14 V, 125 °C and vctrl 0.30 V, the PMOS
cascode on that side left saturation, and the buffer sat 5.7 mV below vctrl (operating point by hand,
schematic). The mirror is now on the PMOS side, whose vsg leaves both
devices their drop at every corner, and the NMOS sinks are fixed units.

With the previous compensation, 1.9 pF of Miller capacitance behind 7.8 kΩ,
the folded stage's higher gain held the loop gain near 5 dB from 10 to 50
MHz above the resistor's zero. The loop then crossed at 132 MHz at the fast
corner, code 7, dn on alone and vdd/2, with 27.5° of margin (loop-gain hand
run, schematic). A smaller resistor gave 68 to 75° with the crossing at 17
to 28 MHz.

With the Miller capacitor alone the dump node's error through a one-sided
pulse stayed near the step over the output's transconductance, 58 µA over
about 4.5 mS at 125 °C, until the outer loop caught it. The pump_dump deck
by hand read 17.8 to 20.1 mV at ff, 1.26 V, 125 °C for every Miller
capacitor from 0.9 to 1.9 pF and zero resistor from 1.0 to 7.8 kΩ (code 7,
schematic), too close to the 20 mV. A capacitor from the output to the
source of the NMOS cascode xc4 now returns the step into the branch, where
it moves x through x's own small capacitance, and the same deck reads
12.2 mV there.

That capacitor alone, with the Miller capacitor taken out or cut to
0.04 pF, gave the loop negative margin at tt, fast and ff, 1.26 V, 125 °C
(loop-gain hand runs, schematic). The local loop through xc4, x, the level
shift and xn then has nothing to hold its crossing below the poles of the
cascode node and the level shift, which an estimate from its elements puts
near 400 MHz. The Miller capacitor stays at 0.6 pF behind 7.8 kΩ and
sets the outer loop, with 1.9 pF on xc4.

In the folded stage any difference between the level shift's source xls and
its sink xlk must come from x, so it sets the offset. With the 9u/1u sink
and xls 8 % over its diode, the two read 10.37 and 9.86 µA at ff, 1.26 V,
125 °C and vdd - 0.30 V, and the buffer sat 3.5 mV below vctrl (operating
point by hand, schematic). The stack's current moves 2.6 times over the
corners while xn's does not, so xlk's drain at the output gate leaves its
diode's level by up to 0.1 V. The NMOS devices of the stack are now 18u/2u
in two fingers and xls is 6 % over its diode, which leaves -2.1 to 2.4 mV
at code 2 over tt, slow, fast and the five crossings (same hand runs).

With the folded buffer the detector slope ratio read 1.2515 at tt, 1.2593 at
slow and 1.2437 at fast, over the project's 1.25 (clean-clone CI run of
644f48f, bench model, extracted detector and pump), against 1.123 at tt and
1.179 at slow with the previous buffer (the model bench's detector transfer
alone, run by hand at 6d43ad0, extracted). The buffer's tail, its sinks xs1 and xs2 and its
cascode reference xgn took their gate from nd, the pump's sink reference and
the gate of every sink unit. During a pulse of a few ns the buffer's drains
swing, their coupling moved nd, and nd took a few hundred ns to recover, so
the charge of the far points of the detector transfer moved against that of
the near ones. The buffer's tail, sinks and cascode reference now take their
gate from nb, a sink reference of their own, and the tail is one device of
four fingers. The ratio reads 1.1569, 1.1063 and 1.1954 at tt, slow and fast
(signoff sim model, each corner, extracted detector and pump). Every row
that touches the pump holds at tt, slow and fast, and pump_dump and spe at
the five crossings as well (Dump buffer in the datasheet). The static phase
error at 0.30 V rose by about 30 ps, to 49.1 ps at most at tt, and the loop
at tt now locks with 53.0 ps against 31.7 ps. The buffer draws 5 µA more.

Four devices were single fingers wider than the 10 µm a finger over which
the kit's sg13_lv models hold: xpgn 20 µm, xpgp 40 µm and xo 12 µm in the
pump, and xm11 10.5 µm in the bias, the 5 % copy behind every current. The
layout drew the pump's three with 4, 8 and 3 fingers, so only the schematic
figures and the circuit faults on those blocks came from a model outside its
range. The schematics now carry the drawn fingers, xm10 and xm11 have two
each, and a unit test reads every circuit and fails on a MOS finger wider
than 10 µm (tests/test_finger_width.py).

Divider and output buffer
-------------------------

The first divider put the clocked PMOS of each first stage at the supply end
of its pull-up network. A pull-up branch that turned on while ck was high then
shared the charge of the node between the clocked device and the network with
x, which rose from 0 to about 0.5 V. During a long ck high that discharged y,
and stage 2 came out 0 where the count needed 1. The divider counted 6 at
n = 7 and 300 MHz at tt with 125 °C, at slow and at fast, and still 7 at
1.4 GHz, where ck high is too short for the leak to matter (scratch deck of
the divider alone on a PULSE clock through two inverters, schematic). The clocked
PMOS now sits next to x in every first stage, so no network node reaches x
while ck is high. The divider then divides correctly at 100 and 300 MHz at
the fast corner with 125 °C (same scratch deck), and up to 1.67 GHz at the
slow corner (signoff sim divider_speed, slow, schematic).

The first divider_speed deck held the oscillator, the bias block, a whole
divider on the oscillator's divider tap and the two dividers under test in
one netlist. Its operating point did not converge at tt: gmin stepping and
source stepping failed and the bias nodes went to nan (signoff sim
divider_speed, tt, schematic). The tspc nodes that hold their value float in
the operating point, and the divider on the tap is clocked at the mid-rail
balance point of the ring. One Tohm from every node to ground (rshunt) did
not help and made the oscillator's own run fail. The deck now reads one of
two netlists through .if: the oscillator run loads the tap with the divider's
clock buffer, which is all of the divider that the tap sees, and the divider
runs hold only the test clock and the dividers.

The divider runs of that deck then failed their operating point at the slow
corner with -40 °C, with gmin and source stepping both failing (signoff sim
divider_speed, slow at -40 °C, schematic). With the clock low the output node
of every tspc stage is held by nothing, and at -40 °C its leakage no longer
fixes it. The
divider netlist of the deck now carries rshunt of 1 Tohm, and converges by gmin
stepping there and at every corner. Any deck that holds the divider at a cold
corner can meet the same failure.

The first output buffer (PMOS 1.8 µm over NMOS 1 µm, then 8 µm over 4.4 µm)
gave 47.9 % at the output at tt against 50.3 % at the oscillator tap, 48.2 %
at slow and 48.0 % at fast (scratch deck of the oscillator, bias and buffer,
band 3, vctrl = vdd/2, schematic). The second stage pulled the 100 fF up more
slowly than down, and the first-stage threshold sat above vdd/2. With 2 µm
over 1.25 µm and 12 µm over 4 µm the same point gives 50.0, 50.6 and 49.8 %.

The halver's first clock took ckb from the gate of the clock and ck from an
inverter behind it. The slave's pass gate then opened on its PMOS a gate
delay before its NMOS, so the slave node rose early and fell late, by 12 ps
at tt and 19 ps at slow. With the predriver at 3 µm over 1 µm, which fell
slowly into the last stage, the output's rising delay from the clock exceeded
the falling one by 23 ps at tt, 29 ps at slow and 11 ps at fast, and the
half-mode duty cycle was 48.7 % at a 1.1 GHz clock at tt (scratch deck of the
output path alone on a clock through two inverters, 100 fF, schematic). ckb
now comes from the same gate node through an always-on pass gate, which
matches the inverter's delay, the predriver is 2.4 µm over 1.2 µm and the
last NMOS 5 µm. The difference of the two delays is then 3.1, 1.0 and
-3.4 ps at tt, slow and fast, and the duty cycle lies within 49.7 to 50.3 %
from 350 to 750 MHz at the output at every corner (same scratch deck).

The direct select was first left with 3 µm NMOS devices from a sizing sweep.
The direct-mode duty cycle then read 47.6 to 49.5 % at tt, worst at the
highest frequency (signoff sim duty, tt, 123ec1e, schematic), because the
select pulled sel down faster than up. At 2.2 µm the largest departure is
0.86 % (same bench, 1b9ddf7).

The first half-mode runs of the duty bench skipped two output periods like the
direct mode, and band 0 at vdd - 0.3 V left only two whole periods, so the
post failed (signoff sim duty, tt, 123ec1e). The halver wakes from the
operating point in a state whose first output edge may rise or fall, and its
first rise can come a ring period late. The deck now holds the flop's output
low in the operating point, so the first output edge falls and the first rise
comes at the second falling ring edge. One whole output period after it is
measured, and the first ring period is skipped as before.

Both modes at every band and three control points cost 109 CPU-seconds at tt
against 28 for the direct mode alone before the output path grew, because
the path's 42 new devices raise the cost of a time point by 40 % and a
half-mode point runs twice as many ring periods (signoff sim duty, tt,
123ec1e). The deck now runs the two ends of the control window only, stops
at the first band above the window and starts the halver in a defined state,
which takes it to 57 CPU-seconds with the low-range ring and 52 with the
high range of the resized ring (signoff sim duty, tt, 1b9ddf7 and 4be33ed).
That is still 1.9 times the old time and stands unmet.

The half-mode points ran for 4.4 ring periods of the next slower band, which
left exactly one whole output period after the first at a normal path delay.
With the halved select's PMOS and NMOS widths exchanged (the planted fault
output_halved_select_widths), the output path's delay at slow grew to about
0.65 ns, the second rise of clk_out at band 6 with vctrl = vdd - 0.3 V fell
just past the end of the run, and the post stopped with "0 whole periods"
instead of reading a duty error (signoff sim duty, slow, b1fe3ae with the
patch, schematic). signoff counts such an error as no catch, so the fault was
missed in CI although tt read 12.8 %. The half mode now runs 5.4 such
periods. Under the patch the half-mode duty error then reads 5.0 to 12.8,
7.7 to 15.9 and 3.9 to 9.0 % at tt, slow and fast, and without it at most
0.19, 0.05 and 0.32 % (signoff sim duty at each corner, schematic).

Charge pump layout
------------------

The first drawing left icp0b, icp1b and icp2b open at the control inverters'
NMOS devices (signoff run charge_pump, lvs). At w = 0.15 µm the kit's PCell
draws a dog-bone device whose Metal1 strips stop 20 nm short of its Activ, and
the script brought each strip out from the Activ edge. Each strip is now
brought out from its middle, so it overlaps the PCell's own Metal1.

Substrate and well ties at the ends of 90 µm rows left most devices more
than the 20 µm of LU.a and LU.b from a tie (27 places in the same run, drc).
A tie strip now runs along the gate channels of the sink array, between the
sink switches and the logic, and between the source units and their switches,
each strapped to its rail track every 8 µm.

The rppd divider and zero resistor are folded. LVS counts each bend as 2 w
plus the poly space, and with 32.4 µm stripes it read xrm1 at 412.78 µm
against 389 µm (same run, lvs). The stripes are now 30.42 µm for xrm1 and
xrm2 and 13.91 µm for xrz, which LVS reads as 389.02 and 30.00 µm. The kit's
rppd model counts a bend as 2 w/1.85 plus the poly space, so the extracted
xrm1 and xrm2 simulate 2.6 % low and xrz 3.0 % low. The divider ratio is
unchanged, and the buffer's zero moves up by 3 %.

With the drawn pump, spe at tt read -121.0 to -31.3 ps over its codes and
control voltages (-55.5 ps at code 2 and 0.6 V), against -43.6 to +25.0 ps
with the schematic pump (signoff sim spe, tt, extracted and schematic). The
offset was a fixed excess of up charge, 1 to 3 fC a cycle and rising with
vctrl. The trunk router had put the Metal4 trunk of sp at the median of its
stubs, between the trunks of upb and gd, which coupled 2.42 fF from gd and
2.24 fF from upb onto sp, while no drive coupled more than 0.3 fF onto sn. sp
floats between the turn-off of xud and the turn-on of xuo, so the rising edge
of gd charges it and xuo passes that charge to vctrl, while the opposite edge
at the end of the pulse arrives after xuo is off and goes to the dump node.
Removing only those couplings from the extracted netlist moved code 2 at
0.6 V from -55.5 to -18.3 ps, and removing all wiring capacitance gave
-3.5 ps against 4.7 ps for the schematic (hand runs of the spe deck, tt). The
up trunk also ran beside icp2, which loaded up with 8.8 fF against 3.4 fF on
dn. The sp trunk is now placed at the steering switches, away from every
drive, and the up drive trunks are spaced 1 um apart clear of icp2. The
couplings of drives onto sp and sn are now below 0.3 fF, up and upb carry
5.1 and 4.8 fF, and dn and dnb 3.4 and 3.1 fF (signoff extract
charge_pump). spe then read -13.7 to +22.2 ps at tt (-3.6 ps at code 2 and
0.6 V, hand runs of the spe deck, extracted), -18.8 to +36.2 ps at slow and
-27.8 to +14.1 ps at fast (signoff sim spe, extracted), against -42.7 to
+39.9 ps and -51.8 to +18.0 ps for the schematic at slow and fast (signoff
sim spe, schematic). At 0.3 V the extracted pump still sits 10 to 30 ps above
the schematic at tt and fast, with no drive coupling left to explain it.

With the drawn pump and detector the filter fit of benches loop and model
missed the admittance at vctrl by 2.01 % at tt, over their 2 % check, and
both benches stopped there (signoff run topaz, tt, extracted), where the
schematic had read 0.92 %. The difference from the schematic's admittance
was a capacitance that grew from 3 fF at 1 MHz to 14 fF at 16 MHz, with a
negative conductance rising as the square of the frequency. That is the
capacitance from vctrl to the dump node, which the pump's buffer holds at
vctrl with a lag of a few ns: the drawn preset gate's source and drain
fingers and the tracks beside them put 16 fF between the two nets (signoff
extract charge_pump). A vdd track now runs between the dump and vctrl tracks,
which takes it to 14.5 fF, and the rest lies in the fingers of the preset
gate. The fit now takes a capacitance to a node that follows vctrl through a
first-order lag, beside R, C1 and C2. It misses by 0.05, 0.39 and 0.01 % at
tt, slow and fast on the same records, and finds 47 to 53 fF with lags of
6 to 18 ns, against 22 to 24 fF on the schematic records, where it also
misses by 0.23 % or less (refits of the filter records of the same run and of
the previous release's clean-clone CI run). With the coupling taken apart, R
falls by up to 0.9 % and C2 by up to 2.6 %, closer to the drawn 20 kΩ and
1 pF.

The first drawing of the folded buffer stopped in the script: the NMOS
pair's drains a1 and a2 stood under the PMOS pair's drains b1 and b2 in the
logic rows, while the cascodes put b under a, and no one order of the
channel's tracks serves both. The NMOS pair is now drawn with its drain
strip first, so its sources stand under the PMOS pair's drains.

Closed loop
-----------

The operating point of the whole loop failed at some bands and corners
(bench loop, schematic): the held nodes of the tspc divider and of the
precharge detector float there. The loop bench now sets rshunt to 1 Gohm,
which leaks at most 1.2 nA into the filter, under a picosecond of static
phase error. The operating point also left the reference half of the
detector at a mid-rail balance that resolved to set, so the run began with
an up pulse that no reference edge had started; the bench starts both of its
dynamic nodes at vdd, as preset leaves them.

The loop bench stopped on its own time grid at ratios other than 11. Its step
is 100 steps of the target's cycle, so it divides the 20 ns reference period
at every ratio. After each source corner ngspice takes steps of 0.1, 0.2, 0.4
and 0.8 of its step limit and then full steps, so its points lie 1.5 steps
plus whole steps after the corner. At N = 10 and slow (a 20 ps step) the
divider's reset ramp began at 49.95 ns, 2497.5 steps from zero, so the points
after it fell on whole multiples of 20 ps, as did the reference pulse's first
corner at 85 ns. ngspice arrived a rounding error short of that corner, and
the first-edge run ended with "Timestep too small" at 85 ns and a step of
2.5e-23 s (signoff sim loop -D loop_ratio=10, slow, commit 6f46dce, detector
and pump extracted). At N = 9 (22.2 ps) the 100 ps ramps of the reference
pulse are 4.5 steps long, so the points after a ramp's first corner reach its
second exactly, on both edges of every reference cycle. With an 18 ns start
at tt the rounding left 1050 intervals under 1 fs in the record, all at the
ends of the two ramps, the shortest 1e-17 s, and the 10 digits printed by
signoff's ngspice settings wrote 165 rows with the time of the row before.
The bench then stopped on "time does not increase" after a complete
transient of 1383 CPU-seconds (same command with -D loop_ratio=9
-D loop_start_ns=18, tt). N = 11, the CI case, has 5.5-step ramps, the same
hazard, and has not failed so far.

Every corner of the reference pulse and of the reset ramp now lies a whole
number of steps from the reference delay, with both ramps and the pulse's
high time rounded to whole steps (3 to 5 steps, 86 to 111 ps), so ngspice
arrives half a step before each corner. The corners are placed on the step as
the decks print it, the decks print 17 digits (numdgt = 16), and the waves
reader refuses a record whose time repeats or falls, naming the row. The
failing N = 10 first-edge deck, with only its reset ramp moved to 49.94 ns,
then ran to its end with no interval under 1 fs and its points half a step
before every corner (hand run, slow). The reruns of both cases and the loop
at every ratio are in the datasheet (Closed loop, Other ratios).

On the mended grid the N = 9 run with an 18 ns start ran its closed loop to
the end and its waves were read, but the bench then stopped before the model
comparison with "detector table does not reach 18 ns either side". The
parameter file of scope step must hold the detector's charge out to the step,
and the transfer deck's table ends at 16 ns, 0.8 of the reference period,
because its divider pulse is 3 ns wide (signoff sim loop -D loop_ratio=9
-D loop_start_ns=18, tt, commit 60ddcb6, detector and pump extracted). The
bench serves starts up to 16 ns; a larger start needs a table point nearer
2 pi, which is not built.

The first run of ten reference cycles on transistors, started in lock, lost
lock at once: dn was high from the operating point, before any divided edge,
and the pump drew vctrl from 0.640 V to 0.25 V within two cycles, so the
first counts read 10, 10 and 9 (loop bench, mode split, tt, commit dd6df56,
detector and pump extracted). The operating point had left the divider half
of the detector set. That run releases the divider at 10 ns, and the first
divided edge comes 1 ns later, so nothing clears that half before the
detector acts, where the direct loop's 50 ns hold had hidden it. The two-run
decks now start both halves armed, and the same deck then held vctrl within
3 mV over its first cycle (hand run, tt).

The settling run's lock error depended on its step limit, because the
behavioural divider's edge is a B-source of about 100 ps that a step can
pass over: 90.3 ps at 200 ps, 38.1 ps at 100 ps and 45.4 ps at 50 ps, with
the first cycles within 18 ps of each other at 100 and 50 ps (hand runs of
the split settling deck, tt). A softer 1 ns edge through two inverters
agreed between 100 and 50 ps in its lock error (41.6 and 40.6 ps), but the
loop then answered its first cycle 2.4 times as strongly, which was not
explained, so it was not taken. The run uses the sharp edge at 100 ps, which
costs 134 CPU-seconds against 216 at 50 ps.

Reference spur
--------------

The spur bench first started the detector from its operating point. That
point leaves both halves of the precharge detector near mid-rail (node a at
0.73 V and node b at 0.62 V at tt), so the first up and dn pulses came
280 ps late and left 0.45 fC of extra charge on the filter. The filter spreads
that charge with a time constant near one reference cycle, and with two
settling cycles the ripple at vdd/2 read 26.8 µV where ten cycles give
23.5 µV (hand runs of the spur deck, tt, schematic). The deck now sets the
dynamic nodes of both halves to vdd with .ic, and two settling cycles then
come within 1.3 % of the settled value. Any transient that starts the
detector from its operating point meets the same late first pulse.

With the default tolerances and a 20 ps step limit, the 50 MHz component
at a fixed offset of 0 ps read 195 µV where reltol = 1e-5 with a 10 ps limit
gives 237 µV. A 50 ps limit scattered it between 32 and 150 µV from cycle to
cycle, and reltol = 1e-4 with a 20 ps limit by about 3 % (hand runs, tt,
schematic). With a 10 ps limit the default tolerances give 23.8 µV at lock
against 24.0 µV from the tight run, and the deck uses that limit.

With sources added to gate a fine time step around the edges, the spur
deck's plain operating point failed gmin and source stepping at the fast
corner and sat in ngspice's transient fallback for more than 19 minutes (hand
run, fast, schematic). The old deck had converged there only through dynamic
gmin stepping. The supply is now read in the gain runs' netlist, which holds
neither the detector nor the gating sources, and the transient's own
operating point from the deck's initial conditions converges.

The second run of each point was first placed with the nominal code 7
current of 55 µA and a least move of 2 ps. Near lock the net charge per
cycle moves by 74 to 132 µA times the offset over the corners, so the runs
landed up to 21 ps apart. At vdd - 0.30 V the least move pointed away from
the lock and the interpolation failed (signoff sim spur, tt, schematic). The
second run now uses the charge slope of the point before and moves at least
5 ps toward the lock, and the first run starts from the lock offset
extrapolated from the points before.

Model
-----

The first fit of R, C1 and C2 to the admittance Y of the filter node solved
the admittance equation multiplied through by 1 + sRC1, which weighs the high
frequencies by the magnitude of 1 + sRC1. Its relative error peaked at 2.0 % near 1.8 MHz at the fast
corner, over the bench's 2 % check, and bench model stopped there (signoff
sim model, fast, schematic). The linear solution now starts a least-squares
fit of the relative error itself, which gave 1.3 % on the same record. At
the crossing of ss, -40 °C and worst-case passives the refined fit still
missed by 2.5 % at 30 MHz, where the rppd's own capacitance shows (make
crossings, model, schematic). Below 12 MHz it was within 0.6 %, so the sweep
now ends at 16 MHz, twice the c2 pole, where the loop gain is far below one.

In the first detector transfer of the model the -50 ps point followed the
-200 ps one directly. Its charge read about 0.3 fC beyond the line through its
neighbours, and the excess fell to about half in each of the next points
(signoff sim loop, tt, schematic), because a cycle's charge depends on the
state that the cycles before left on the dump node. Two other orders failed
in hand runs of the transfer deck (tt, schematic). With the near points
first, the step from +50 ps to -16 ns put a divider edge inside the window of
the cycle before, which the deck's own edge check refused. With the coarse
points first, the charge was still 0.3 fC off six cycles after the 16 ns
point. The run stays in ascending order, each coarse point is held for two
cycles and the -50 ps point for four.

The far slope still depends on the points before it. In the model's run the
-1 ns point follows the -5 ns one and reads -31.7 fC, where pfd_gain, whose
run starts at -1 ns, reads -28.8 fC. The far slope on the dn side is then
32.2 µA against 27.8 µA, and the slope ratio reads 1.031 at tt in bench model
and 1.093 in pfd_gain (clean-clone CI run of this release, bench model, and
signoff sim pfd_gain, tt, schematic). Both are within 0.8 to 1.25, and the
near slope that sets the bandwidth agrees within 1.2 % (30.8 and 30.5 µA).
Holding each coarse point until the dump node has recovered is not done
yet, so the gain rows of bench model read low by about 6 %.

The loop bench's first comparison took the oscillator curve from the
oscillator alone. At the same vctrl it ran about 0.4 % faster than in the
whole loop, so the transistor loop started about 1.6 MHz below its target
while the model started on it. The 2 ns step then undershot to -563 ps on
transistors and to -312 ps in the model, and step_error_pct read 14.0 %
(signoff sim loop, tt, schematic). With that curve scaled to the loop's own
lock point the same records gave 2.7 % (model rerun on the run's
parameters). The loop bench now measures the band in use again in the whole
loop, and the lock voltage and the model take that curve.

The second comparison of the project's own, the largest difference once the
transistor phase error is under 100 ps, stays far over its 20 % of 100 ps.
It read 131 % at tt with the detector before its repair (previous release),
280 % at tt with the oscillator alone, and 240 % at slow and 78 % at fast
with the band in use measured in the loop (signoff sim loop, schematic, run
for 2.5 µs), and 137, 235 and 76 % at tt, slow and fast in the clean-clone
CI run of this release (2.0 µs runs). Two differences show in the records.
The transistor loop settles 45 to 50 ps off zero and drifts toward zero over
microseconds, where the model settles to within a few picoseconds. The
transfer deck drives both detector inputs through matched inverters, while
in the loop the reference comes from one inverter and div_out from the
divider, which is the likely cause but was not tested. At slow the
transistor loop also answers the first cycles more slowly than the model,
and the lock voltage of the five-point curve is 7 mV off the loop's own. The
next steps are the detector's transfer with the loop's own drive on both
inputs and a finer oscillator curve near the lock point.

Three of those suspects were then measured, and none accounts for the offset.
In the loop waves at tt the reference and div_out rise in 84 and 88 ps (10 to
90 %), so the two inputs are driven alike (signoff sim loop, tt, schematic).
The oscillator alone draws 1.4 pA from vctrl at the lock voltage, and its
frequency at fixed vctrl moves by 1e-5 over 1.8 µs, both far below the 1.2 fC
a cycle that a 40 ps offset needs (hand runs of the tuning deck with vctrl
held, band 4, tt, schematic). The transfer deck at the loop's own 36 ps step
keeps its zero near -8 ps of reference minus divider, with the charge of
single cycles scattered by up to 0.7 fC (hand run, code 2, vctrl 0.659 V, tt,
schematic). A fourth
attempt gave the loop a 5 ps step from 150 ps before every reference edge to
past the reset, and the model the detector transfer at the lock voltage
rather than at vdd/2. The transistor loop still settled 45 ps off zero at tt,
and the row read 190, 264 and 83 % at tt, slow and fast, with step_error_pct
at 11.1, 17.2 and 4.2 % (signoff sim loop, each corner, schematic, 1.5 µs
runs). The closed-loop transient of 1.5 µs took 744 CPU-seconds at tt, more
than the 556 of a 2.0 µs run without the grid, so both changes were
dropped. At slow the transistor error also rests for seven to twenty cycles
at a time (-122 ps, then -83 ps, then -48 ps) and moves between these in a
few cycles, which points at a state of the detector or the pump's dump
buffer that the transfer deck, run at a fixed vctrl, never reaches. That was
not tested, so the row stays unmet with its four attempts.

The detector was then measured inside the whole loop. With vctrl held at
0.6511 V, about 2 mV under the lock voltage, the oscillator runs slow and the
offset sweeps about 15 ps a reference cycle, so one 600 ns run at tt gives the
net charge per cycle from +110 to -308 ps of reference minus divider (hand
run of the loop deck with vctrl forced, schematic). It crosses zero near
-30 ps, where the transfer deck puts it at -8.5 ps, and single cycles scatter
by about 0.5 fC. The loop's own conditions thus account for about 20 of the
45 ps. They do not account for the undershoot, which is -221 ps on
transistors and -317 ps in the model at tt, so the model with this transfer
near zero would still miss the row by far.

A fifth attempt gave the model the loop's own start. The loop bench took its
lock voltage from five stairs of a staircase in the whole loop. A staircase
reads low after each rising step, and the curve bends between points 0.225 V
apart, so the transistor loop started 5.9 mV above the voltage at which it
settled at tt (0.6506 against 0.6446 V, 36 ps step), about 1.3 MHz off its
target, while the model started on it (hand run of the loop bench's decks,
tt, schematic, on this release's oscillator). The loop bench now measures five
points 25 mV apart around the lock voltage in the whole loop, each from its
own operating point, and takes the lock voltage and Kvco at lock from them.
They predict the voltage at which the loop settles within 0.1 mV (0.6381
against 0.6382 V at tt, signoff sim loop, tt, 18.2 ps step), and Kvco at lock
reads 233 MHz/V where the five-point segment gave 212. The model takes those
points, and elsewhere the band's curve alone scaled to them at lock, which
also removes the in-loop staircase. The ring, started from its operating
point, also ran up to 1.3 MHz above its own curve during the first divider
cycle, so the closed-loop runs now hold the divider in reset until 50 ns.

With both, step_error_pct fell from 8.3 to 2.9 % and small_step_error_pct
from 138 to 33.6 % at tt (signoff sim loop, tt, 18.2 ps step; 32.7 % at a
12.1 ps step), still over its 20 %. The records now part in the first cycle
after the step: the model moves 309 ps and the transistor loop 255 ps. During
the 2 ns dn pulse vctrl falls 58 mV, and over the next divider cycles the
ring runs 1.46, 0.47 and 0.12 MHz above its own curve at each cycle's mean
vctrl, and within 0.1 MHz from the fourth cycle on, while vctrl still ramps
by about 6 mV a cycle (same run, edges of div_out against the in-loop
points). The oscillator thus lags a fast, large fall of vctrl but follows the
slow ramp; a small-signal lag of the tuning path would show in the ramp as
well. The likely cause is the slew of the tuning node sum, which carries the
gates of xms and every leg, but that was not tested. The 54 ps of the first
cycle at tt, carried through the undershoot, are most of the 34 ps that set
the row there (28 and 44 ps at slow and fast in the clean-clone CI run of
this release).
The oscillator was then run alone on the pump and the loop filter: the bias,
the top level's loads and the divider's clock buffer, code 2, vctrl started at
the loop's lock voltage, a 2 ns dn pulse and 140 ns later a 2 ns up pulse
(hand runs, band 4 at 0.638 V at tt, band 6 at 0.581 V at slow and band 3 at
0.586 V at fast, schematic, 18.2 ps step). vctrl falls 53 mV at tt. The V-to-I
follows it at once: the sources of xtn and xtp (tune_n and tune_p) move 0.69
and 0.54 times vctrl with a fitted pole of 0.1 ns or less. The node sum, the
gate of xms and of every band leg, moves -0.057 times vctrl through a pole of
2.5 ns at tt, 3.0 ns at slow and 2.0 ns at fast, because it carries about
1,900 µm² of PMOS gate (xms and the 368 leg devices). The starving gates
bias_n and bias_p follow sum within their ripple. The ring's frequency fits
f0 + K (v + s (lag - v)), where lag is vctrl through one pole, within 0.4 % of
its swing, with s = 1.21, 1.24 and 1.20 and a pole of 2.62, 3.27 and 2.23 ns
at tt, slow and fast. A share above one stands for a further delay behind the
pole of sum, since bias_n and bias_p fit 3.0 ns where sum fits 2.5 ns at tt.
Over the 20 ns from the dn pulse
the ring runs 36, 37 and 38 ps ahead of its static curve, and it gives back
24, 21 and 26 ps over the next 20 ns. The pole is not a fault. At the loop's
1.8 MHz it costs about 2° of phase margin, which the model's loop gain does
not include.

A sixth attempt gave the model's oscillator that response. The response deck
runs the same circuit for 155 ns with the pulses at 15 and 85 ns, at the
bench's own corner, band, code and control voltage (bench loop: the band and
code in use at the predicted lock voltage; bench model: band 4 at vdd/2 with
the code of N = 11), and fits the share and the pole to the ring's period by
period frequency. It costs 58 and 56 CPU-seconds at tt and slow in bench loop
on a loaded machine (40 s alone). The model's ring then runs on its table at
vctrl + share (lag - vctrl). With it, small_step_error_pct read 15.3, 42.6 and
30.2 % at tt, slow and fast, where it was 33.6, 28.2 and 44.4 %,
step_error_pct 0.9, 4.1 and 1.5 %, and settled_difference_ps -9.0, -15.8 and
-12.6 ps (signoff sim loop, each corner, detector and pump extracted, the rest
schematic, model for the comparison). The fitted share and pole read 1.23 and
2.59 ns, 1.23 and 3.27 ns, and 1.19 and 2.24 ns.

In the first cycle after the step the model now moves 273 ps at tt against
255 ps on transistors (18 ps more, where it was 54), 205 against 181 ps at
slow and 358 against 348 ps at fast. Over the next four cycles at slow the model gains another 57 ps. It
leads the transistor record by up to 81 ps at cycle 5 and still by 43 ps at
cycle 8, where the transistor error first falls under 100 ps, and that sets the
42.6 %. What remains lies in the detector and pump beyond 0.2 ns, not in the
oscillator. The table's coarse points are measured in ascending order, so the
-1 ns point follows the -5 ns one and the -5 ns point the -16 ns one. At slow
it holds 29.2 fC at -1 ns and, by interpolation, 51.4 fC at -2 ns, where the
pump's dn current is 25.5 µA. The transistor loop's first pulse moves vctrl by
43 mV at slow and 50 mV at tt (1 ns samples), about 44 and 49 fC on C2, where
the table's charge would give 50 and 59 mV. The transfer deck run with each
coarse point after three cycles at -30 ps gives 44.9 fC at -2 ns, 22.8 fC at
-1 ns and 11.7 fC at -0.5 ns (hand run, code 2, vctrl 0.581 V, slow, extracted
detector and pump of the loop run). With those coarse points in the slow run's
parameters, the model's first cycle matches the transistor loop's within 1 ps,
but the model then falls behind by up to 122 ps and the row reads 120 % (model
rerun on that run's parameters and transistor record). At tt the same gives
53.4 fC at -2 ns, a first cycle within 1 ps and 97 %. So a pulse after a
settled cycle gives less charge than the table, and the pulses that follow it
give more than a settled one. A cycle's charge depends on the pulses before
it, through the dump node, which the pump's buffer holds at vctrl with a lag
of 9 ns at tt and 18 ns at slow (filter fit of the same runs), and no static
table of charge against offset holds that. The row stays unmet after six
attempts. The next step is a state for the dump node in the model's pump,
measured by a block deck of the pump and filter under the loop's sequence of
pulses.

The runs above were made on the previous pump. On the redrawn pump, whose
dump buffer now holds the dump node through one-sided pulses (Charge pump),
the same bench reads 40.6, 61.8 and 15.0 % at tt, slow and fast, with
step_error_pct 4.0, 4.5 and 2.8 % and transistor less model -3.4, -12.2 and
-11.7 ps over the last 20 cycles (clean-clone CI run of ee5e9dd, held to
2 cores, bench loop, detector and pump extracted). The row is met at fast and
worse at tt and slow than before the redraw, so the sixth attempt stands
unmet. The dump node's state in the model's pump is still the next step, now
with the new buffer's own lag to be measured. With the folded dump buffer on
its own sink reference the same bench reads 24.2, 76.7 and 23.9 % at tt, slow
and fast, with step_error_pct 2.8, 5.1 and 1.2 % (clean-clone CI run of this
release, 8 cores, bench loop, detector and pump extracted).

The response deck first refused a record in which vctrl moved by less than
20 mV. Under the filter fault, whose c2 takes c1's cell, the same 2 ns pulse
moved vctrl by only 8.4 mV at slow, so bench model stopped there and the
fault was not caught (clean-clone CI run of this release, fault phase). The
fit on that record gives a share of 1.254 and a pole of 3.28 ns against 1.243
and 3.34 ns on the unpatched run, so the reader now refuses a record only
below 5 mV, with a unit test on a synthetic 9 mV and 3 mV record.

The transfer deck leaves the oscillator off vctrl, whose 0.4 pF of input is
part of C2 in the loop, so the ripple on vctrl is larger in the deck. With the
oscillator on vctrl, running in band 6 with its loads, the deck's zero moved
from -13.5 to -11.8 ps of divider minus reference (hand runs of the transfer
deck at -40 to 0 ps, code 2, vctrl 0.581 V, slow, extracted detector and pump
of the loop run). That is small and of the wrong sign against the 15.8 ps by
which the transistor loop settles further from zero than the model at slow, so
the oscillator's load is not what the deck lacks against the loop (design
review, The detector's zero differs inside the loop). The divider's own output
edge and the dump node's state over a cycle were not tested.

Detector layout
---------------

The first drawing of the detector placed each half as a run of PMOS and a run
of NMOS and gave every net a Metal2 row of its own, 29 rows in all. The
reset loop's nets then ran up to 62 µm (set, from xi1 to xs1) beside their
own next stages, and the block carried 373 fF of wiring, with a reset width
of 994 ps at slow (signoff run signoff/pfd.toml, extracted). Each half is now
placed as a chain from the common reset (xm10 and the keeper of a, then b,
set and the drivers of set_b), one NWell band over the row lets PMOS and NMOS
alternate, nets share ten rows, and quiet rows separate set_b, b and set,
which switch in opposite directions. The same run gives 264 fF and 437, 619
and 310 ps at tt, slow and fast, so the slow corner still waits for the
shorter reset loop of the schematic.

Per-net sums of the extracted wiring showed the loop's nets at 71.5 fF in
all (set_b_ref and set_b_div 10.1 and 10.2 fF, set 7.4, b 7.1 and a 6.5 fF
in each half, rst, rst_drive and rst_mid 4.5, 4.7 and 3.1 fF), and removing
the wiring of one group at a time from that netlist showed b and set to cost
about 6.5 ps a femtofarad at slow against 3 to 3.5 for set_b and a (hand runs
of the pfd_width deck on the extracted netlist, slow). The long net pre ran in
the row between set_b and b and gave them 2.7 and 1.9 fF. pre now keeps a low
row, the signal rows are 0.2 µm wide, and the common reset has lost its ptap,
which brought the loop to 63.4 fF and the width to 421, 596 and 299 ps at tt,
slow and fast (signoff run signoff/pfd.toml, extracted). A chain that started
with xm10 and the drivers of set_b, to shorten set_b, stretched a over 30 µm
and gave 613 ps at slow (signoff sim pfd_width, slow, extracted), and was
dropped. Without its ntap the common reset failed LU.a, because the PMOS next to it
were then more than 20 µm from a well tie, so that tap stays.

With the shorter reset loop of the schematic the drawn detector gives 297.6,
422.2 and 212.2 ps at tt, slow and fast (signoff run signoff/pfd.toml,
extracted), against 226.2, 315.7 and 164.1 ps on the schematic without wire
loads (signoff sim pfd_width --schematic, each corner) and 253, 358 and
183 ps with the former estimated loads. The drawing thus still adds 18 % at
slow over the estimate, more than the 10 % aimed at, but leaves 78 ps to the
limit at slow and 112 ps above the lower one at fast.

On the drawn detector pfd_gain stopped at slow, because dn rose 642 ps after
the divider's source edge, past the fine span of 0.6 ns and its 50 ps margin
(signoff sim pfd_gain, slow, extracted). The span now reaches 0.75 ns past
each input edge. The slope ratio is then 1.121 at tt, 1.147 at slow and
1.122 at fast, and a run takes 141 to 147 CPU-seconds against 115 to 121
with the shorter span (signoff sim pfd_gain, each corner, extracted). On the
same netlist pfd_range and pfd_wrap find no wrong, skipped or doubled case at
tt, slow and fast, and static phase error spans -39.9 to 26.1 ps at tt
(signoff sim pfd_range, pfd_wrap and spe, extracted).

The schematic's minimum cmim for xcr, 1.14 µm square, is 1.2996 µm² and fails
MIM.f, which asks for 1.3 µm². It is drawn 1.145 µm square, 0.4 % over the
schematic and inside the 1 % that LVS allows.

The guard rppd xrd, folded in four stripes of 36 µm, was extracted at
150.54 µm against the schematic's 144 µm, because extraction counts 2.18 µm
(two widths and the poly space) for each of the three bends, and LVS failed.
The stripes are now 34.365 µm, so that the extracted length is 144 µm.

The first layout fault drew the guard rppd of the ref half 8 µm long. LVS
compares the resistor's length and failed on it, so LVS alone would have
caught that slip, and it was not a test of the detector's benches. The
layout fault now places the common reset past the outer end of the ref half,
which puts 25.0 fF of wiring on rst and 24.5 and 25.7 fF on set_b_ref and
set_b_div. DRC and LVS pass, and reset_width reads 411.2, 581.0 and 293.3 ps
at tt, slow and fast, so the row fails at slow (signoff run signoff/pfd.toml,
extracted, on a copy with the patch applied). Its first form left no well tie
near the PMOS in the middle and no ptap near the moved NMOS, and failed LU.a
and LU.b, so an ntap is left in the middle and a ptap goes with the moved
reset.
With the drawn pump the detector's zero at the slow corner moved to about
-55 ps at code 2, just outside the ±50 ps fine table, so bench model stopped
with fewer than three samples within 10 ps of the locked offset (signoff sim
model, slow, pump extracted). The slope at the locked offset now takes the
three nearest samples when fewer than three lie within 10 ps, provided they
lie within 20 ps. At slow these are the -50, -45 and -40 ps points, which give
33.0 µA against 29.1 µA over the whole fine table, because the -50 ps point
still carries the excess charge of the cycle before it. A fine table that
reaches the in-loop zero would remove that error and has not been built.

The first local points around each lock voltage were three stairs of the
tuning deck 25 mV apart. They read band 1 at 353.7 MHz at 0.726 V, where the
tuning run read 349.4 MHz at 0.720 V, so the lock of N = 7 fell to 0.690 V,
outside the local points, and the table's segment through them gave a Kvco of
165 MHz/V (signoff sim model, slow). The cause is the staircase: after a
rising step of 0.21 V the ring is still about 1 % slow at the end of its
stair, and a flat run at 0.72 V from its own operating point gives 353.0 MHz
(hand run of the tuning deck, slow, band 1). Each local point now starts from
its own operating point, the three are measured again around the voltage that
they give when the lock falls outside them, and the coarse points of that
band within 50 mV of them are dropped from the model's table.

Extracted netlists
------------------

The benches that write their own decks (loop, model and pfd_gain) started the
detector with initial conditions on the hierarchical names of its inner nodes,
such as xpfd.xref.a. An extracted detector is flat, where that net is named
xref_a, and signoff renames inner nodes only in plain decks. On a detector
flattened by hand from the schematic, with the same net names as an
extraction, ngspice reported an initial condition on a non-existent node and
stopped with an .ic syntax error (pfd_gain's code 2 deck by hand, tt,
flattened schematic). The benches now take each name from the body of
.subckt pfd in the bench's netlist: xref.a where the body instantiates
pfd_half, and xref_a where the net appears in the body itself. A netlist with
neither form, with both, or with no pfd fails the bench. The hand run of
pfd_gain on the flattened detector then gave the figures of the schematic
exactly, a near slope of 30.482 µA, a far slope of 27.899 µA and a ratio of
1.0926 (pfd_gain by hand, tt, flattened schematic, against signoff sim
pfd_gain, tt, schematic).

Deck memo
---------

The first deck memo found the cells that a deck reaches with a reader of its
own, which took the last word of an x line as the cell. A call with a
trailing $ or ; comment then named a word of the comment, so a cell reached
only through such a call stayed out of the key, and a fault in it could have
left a deck shared with the spec phase. No call of the present netlists
reaches a top-level cell that way. With the new reader, bench model's and
bench loop's tt decks of the CI run still share every key but the divider's,
and the filter fault's decks share theirs wherever the deck holds no filter
(keys computed by hand on that run's decks). The memo was then changed to
read statements with the benches' own netlist reader, which drops comments,
joins continuations and lower-cases.

In the clean-clone CI run of that release the filter fault's runs shared no
deck with the spec phase, although their deck text, corner header and
reached cells matched, and the cause was not found. A key that misses one
dependency can hide a fault, so the memo was removed. Every bench now runs
its own decks, and the CI time is held by measuring less.

Benches that stand alone
------------------------

Once the deck memo was removed, the loop bench first measured its detector
transfer only out to ±5 ns, the first coarse point beyond its 2 ns step. Its
model then settled 6.3 ps nearer zero at slow than with the whole table
(-14.9 against -21.2 ps over the last 20 cycles), and small_step_error_pct
rose from 28.2 to 40.9 %, with the transistor loop's own figures unchanged
(signoff sim loop, slow, against the clean-clone CI run of this release,
extracted detector and pump). The filter and the divider's delay measured at
band 6 or at band 4, and band 6's curve at either time step, gave the same
figures (hand runs of the model on that run's records). The cause is the
transfer deck's filter: its coarse cycles run in ascending order before the
near ones and pump about -1.44 pC into C1 and C2 with the whole table, so the
points within ±50 ps are measured about 68 mV below vdd/2 at tt, and about
25 mV below it without the ±16 ns points (charges of bench model's tt table).
The loop bench now takes the whole table, as bench model does. The control
voltage at which the near points are measured is not the lock voltage
either, which bears on the detector's zero inside the loop (design review).

Logic flow
----------

The first run of the stock flow stopped at the link of the synthesised
netlist with the bare message "stoi" (flow script, synthesis to floorplan).
Yosys carries the RTL's dont_touch = "true" on the ten delay cells into the
netlist, and OpenROAD reads that attribute as an integer. A Yosys step at
canonicalisation now rewrites the value to "1", so the cells arrive at the
floorplan already marked dont_touch.

With the delay cells dont_touch, the clock tree builder stopped with
ODB-0370 when it tried to connect the first cell of each line to a leaf
buffer (flow script, clock tree stage). The mark is now lifted on the cells
alone for the tree, and put back before timing repair, which runs after the
tree with the lines kept. The nets inside the lines stay dont_touch
throughout.

The tree builder then took the lines' latency as insertion delay of their
first cells and put 26 buf_8 cells, 2.4 ns at the slow corner, ahead of every
register of ref to match it. That moved the whole phase window by the delay
of a line and left a ref latency of 2.9 ns, so hold repair padded every input
by 3 to 4 ns (flow script, routed, slow library). The tree is now built with
-no_insertion_delay, which gives a ref latency of about 0.5 ns at slow, with
the delay line seen only by the flip-flop that it clocks.
