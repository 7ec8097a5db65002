Design review
=============

The plan was reviewed twice. The first review read the plan before any
circuit existed. The second read the first transistor loop on its netlists,
benches and CI records. Each failing case below held for the design it was
found in, the design was changed for each, and no limit was eased.

Rows named in the last column are rows of ``signoff/topaz.toml`` and run in
every ``signoff run``. Model cases are the cases of ``model/tb.sv``, run by
bench ``model`` at every corner. RTL cases are the cases of
``tests/logic/tb.sv``, run by bench ``logic``. A row or part that is not built
yet stands in ``signoff/pending`` under the key given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The band search keeps the highest band whose frequency at vdd/2 is at or
       below the target, which can top out below it (typical corner, N = 9:
       band 3 kept, 450 MHz out of reach, cal_fail set although band 4 covers it).
     - critical
     - After the search, b and b + 1 are each counted for 64 cycles and the
       nearer is kept. cal_fail comes from a 512-cycle lock timeout. Overlap is
       designed at 30 % typical and 20 % at every corner.
     - Rows ``band_overlap``, ``range_low`` and ``range_high`` (bench vco),
       and the planted fault ``vco_band2_switch_inverted``, which must fail
       ``range_low``. Model cases ``sweep`` (the target swept across one band
       step in 1 MHz steps at N = 7 and 11) and ``no_band``, row
       ``self_check``.
   * - Bias noise reaches the ring unfiltered. A 5 µA reference mirrored 100 to
       500 times gives -73 to -86 dBc/Hz at 1 MHz.
     - critical
     - The ring's unit current passes an RC filter with a corner of 30 kHz or
       lower, bypassed while preset is high. Band legs switch at their drains.
     - Filter corner in the VCO netlist. The noise budget carries the ring's
       bias as its own source. Row ``jitter`` (bench model, slow) read
       29.3 ps, 29.1 ps of it from the mirror chain after the filter, so that
       chain now runs at 16 times its current with bias devices the size of
       a ring stage's (design failures), and the row is met at 8.0 ps
       (clean-clone CI run of this release).
   * - Bias currents follow mobility, so Icp·R moves by 3:1 over corners and
       the bands open gaps at the slow corner.
     - critical
     - A V/R reference forces a fraction of vdd across an rppd matched to the
       loop resistor. Pump, ring and V-to-I take their current from it.
     - Rows ``pump_code_steps`` (bench pump_codes), ``bias_tracking``,
       ``bias_startup_ramp`` and ``bias_startup_step`` (bench bias_ref), and
       ``band_overlap``, at every corner and at -40, 25 and 125 °C where the
       row says so. Rows ``bandwidth_low``, ``bandwidth_high`` and
       ``phase_margin`` (bench model) at every N and corner.
   * - The jitter budget was integrated as a brick wall. Through the exact
       closed-loop transfer the VCO alone gives 10.3 to 12.2 ps.
     - major
     - VCO noise target tightened to -97 dBc/Hz at 1 MHz from 550 MHz. Every
       share is integrated through the exact transfer.
     - tests/test_noise_budget.py holds the integration to π·a/(2·fc), one-sided,
       and row ``jitter`` (bench model, slow, N = 7 and 11).
   * - The divider was rated at the fast corner and fails at the slow corner
       once an overshoot takes vctrl to vdd.
     - major
     - The divider divides correctly at every corner up to 1.2 times band 7's
       frequency with vctrl at vdd there.
     - Rows ``divider_speed_n7`` and ``divider_speed_n11`` (bench
       divider_speed) at every corner. Model case ``vctrl_vdd``, in which the
       loop recovers from vctrl forced to vdd.
   * - Lock detection by frequency alone declares lock on a loop railed 2 %
       short of the target.
     - major
     - Lock is judged on the running difference of div_out and reference cycle
       counts and on a phase window.
     - Model cases ``short`` (bands that top out 2 %, 0.5 % and 0.3 % below
       the target) and RTL case ``band_short``, rows ``self_check`` and
       ``logic_bench``.
   * - Counts across the div_out crossing tear, freeze or wrap.
     - major
     - Free-running 8-bit Gray counter sampled through two flip-flops,
       saturating at 255.
     - RTL cases ``div_stopped``, ``slow_div_out`` (div_out at 20 MHz) and
       ``saturation``, with an assertion that every window count matches the
       true count within ±1, row ``logic_bench``. Model case ``div_stop``.
       The planted fault ``gray_count_bit_order`` must fail ``logic_bench``.
   * - The search starts before vctrl settles after reset (first count 2.7 to
       3.9 counts off).
     - major
     - preset resets high and stays high through reset and search. Its gate is
       2.5 kΩ or less. The first count starts 32 cycles after preset rises.
     - Rows ``preset_settle`` and ``preset_switch`` (bench preset_settle) at
       every corner, each at -40, 25 and 125 °C. Model cases
       ``reset_lock`` and ``write_top``, whose first count must
       equal the settled count.
   * - The transistor loop bench was too long for CI.
     - major
     - The loop runs 1.5 µs, cut from the first loop's 2.5 µs, because the
       error after the step is within 90 ps of zero by 1.1 µs at every
       corner. The two-run split of the specification is taken only past
       30 minutes a corner.
     - Bench loop prints ``loop_cpu_s`` and ``cpu_s`` at every corner. The CI
       row below records the last clean-clone run.
   * - Static phase error was not measured at the window ends.
     - minor
     - spe is measured at 0.30 V, vdd/2 and vdd - 0.30 V with each corner's
       vdd.
     - Rows ``static_phase_error`` and ``static_phase_error_mismatch`` (bench
       spe), and ``spe_pulses`` and ``spe_pulses_mismatch``, which fail a run
       with other than one up and one dn pulse in the measured cycle.
   * - locked rises, and keeps returning, while the loop slips a cycle every
       333 reference cycles 0.3 % short of its target.
     - major
     - locked may rise and stay high only while every div_out edge falls
       within about 2 ns of the reference edge, sampled through kit delay
       cells. After lost, locked stays low until a new calibration.
     - RTL cases ``band_short`` and ``phase_window`` (edges just inside and
       just outside the window), model case ``short`` at 0.3 %, rows
       ``logic_bench`` and ``self_check``.
   * - The transistor detector is never tested at the large phase errors of
       every start-up, so a wrong delay in the pull-up path near 2π goes
       unseen.
     - major
     - A detector deck sweeps phase from -2π to 2π and frequency by ±7 % with
       the narrowest div_out pulse, at every corner.
     - Rows ``pfd_wrong_sign``, ``pfd_wrong_sign_frequency``,
       ``pfd_skipped_cycles`` and ``pfd_double_pulses`` (bench pfd_range,
       -1.5π to 1.5π and ±7 %) and their ``_wrap`` rows (bench pfd_wrap,
       within 1 ns of ±2π) at every corner, on the drawn detector. LVS of
       the drawn detector compares the guard rppd's length, so a guard drawn
       short fails ``signoff/pfd.toml`` at once.
   * - No sign-off configuration checks the drawn detector and pump, so a
       swapped steering gate or a coupling that moves the static phase error
       ships unseen.
     - major
     - Configurations of kind analog hold the drawn pfd and charge_pump with
       DRC, LVS and a layout fault, and spe, spur and the loop run on their
       extracted netlists.
     - ``signoff/pfd.toml`` (row ``reset_width``, bench pfd_width) and
       ``signoff/charge_pump.toml`` (row ``current_match``, bench pump_match)
       with DRC, LVS and extraction, and every row of ``signoff/topaz.toml``
       on the extracted detector and pump. The planted layout fault
       ``pfd_reset_detour`` must fail ``reset_width``.

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - At tt and code 0 the detector and pump's net charge per cycle moved
       5.5 times faster than Icp within ±20 ps of zero offset, so the locked
       loop had several times its design bandwidth.
     - critical
     - Each pump switch is driven by one gate from the detector's outputs, the
       two halves share one reset formed from both output drives, and the dump
       node holds 1.2 pF.
     - Rows ``pfd_gain_low`` and ``pfd_gain_high`` (bench model, slope
       within ±50 ps over slope beyond 0.5 ns, 0.8 to 1.25) at every corner
       for every code of the pump table, and ``make pfd_gain_mismatch`` for
       the mismatch run outside CI. Rows ``bandwidth_high`` and
       ``phase_margin`` from the measured slope at the locked offset. The
       planted fault ``filter_c2_c1_cell`` (c2 drawn with the c1 cell) moves
       ``phase_margin`` to 27.8° at slow and must fail ``phase_margin_slow``,
       a row of the project's own that is judged at slow alone, so that it
       reruns bench model once.
   * - CI ran over its time, and spur and pfd_range runs reached signoff's
       30-minute time-out on a loaded machine.
     - major
     - The locked rows list the longest benches first. Decks were shortened,
       the cases near 2π were split into their own deck, and the guard fault
       was aimed at it.
     - The CI row below.
   * - The loop bench paired each reference edge with the nearest divider
       edge, so a slipped cycle was invisible.
     - major
     - Edges are paired in order, as the detector pairs them, in
       ``lock_error_ps`` and in the model comparison.
     - Unit test of ``paired_in_order`` on a record with one slip.
   * - Bench windows were sized for 550 MHz, and the loop bench stopped at
       N = 7 for a 290 MHz band at the slow corner.
     - major
     - Every measurement window is sized for the slowest band at the slowest
       corner.
     - Bench model measures every band at five control voltages at every
       corner.
   * - The 2 ns step comparison is blind to the small-signal gain, so a model
       that misses the slope near zero passes it.
     - major
     - The detector transfer is sampled every 5 ps within ±50 ps with a time
       step of 1 ps or less, and the loop bench also compares the records once
       the phase error is under 100 ps.
     - Row ``small_step_agreement`` (20 % of 100 ps) at every corner, and a
       unit test of the slope fit on a curve with a known kink.
   * - clk_out runs above 550 MHz during calibration.
     - major
     - clk_out is valid only while locked is high, and the datasheet gives the
       highest frequency it reaches while calibrating.
     - Model figure ``clk_out_max_mhz`` at every corner.
   * - Static phase error was measured at a pump code that the loop never uses.
     - minor
     - spe runs codes 0 and 7 and code 2, the only code of the pump table,
       each at 0.30 V, vdd/2 and vdd - 0.30 V.
     - Rows ``static_phase_error`` and ``static_phase_error_mismatch``.
   * - Every accepted ratio write set the sticky lost.
     - minor
     - Every calibration start clears locked and disarms the window without
       setting lost.
     - RTL case ``ratio_write_in_lock`` and model case ``ratio_write``, which
       require lost low and exactly one calibration.

Review of the logic, the model and the remaining plan
-----------------------------------------------------

The third review read the landed logic, model and corners with reruns of its
own, and then the plan for the layout, the flow and the repairs. The rows
below are those that this release answers, each with what is still open.
The detector's in-loop zero is measured but not yet reproduced by the decks.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The detector's output pulse was 493 ps at slow on the schematic, 7 ps
       inside the 500 ps of reset_width, and drawing adds capacitance to the
       reset loop that sets it.
     - major
     - The reset loop was shortened on the schematic before drawing (wider
       series pair, faster restore of b, stronger edges of set and set_b),
       and the drawing keeps the loop's nets on the shortest rows between the
       two halves.
     - Row ``reset_width`` (``signoff/pfd.toml``) on the extracted detector
       at every corner. Rows of pfd_range, pfd_wrap and the detector gain
       rows of bench model on the extracted detector.
   * - The loop, model and pfd_gain benches started the detector with
       ``.ic`` on its inner nodes by their schematic names, which a flat
       extracted netlist does not have, so every row of benches loop and
       model would fail once the detector is drawn.
     - critical
     - The benches take the detector's inner node names from the netlist
       that signoff hands them, in either form, and fail on any other.
     - Unit tests on a schematic, a flat and a garbled netlist
       (``tests/test_inner_nodes.py``). Benches loop and model on the
       extracted detector in every ``signoff run``.
   * - Kvco at the lock point came from the segment of a five-point table,
       20 % low for N = 7 at the slow corner and 7 % high for N = 8 at tt, in
       the bandwidth and margin rows and in the model's table.
     - major
     - Bench model measures both bands of the search's last comparison at
       every N at three points 25 mV apart around the lock voltage, and Kvco
       at lock is the slope there, in the rows and in the model's table.
     - Unit test of the gain code on a curved table with a known local slope
       (``tests/test_loop_gain.py``). Rows ``bandwidth_low``,
       ``bandwidth_high`` and ``phase_margin`` at every N and corner.
   * - The same five-point curve started the loop bench's transistor loop
       5.9 mV above the voltage at which it settled at tt, 1.3 MHz off its
       target, while the model started on it.
     - major
     - The loop bench measures five points 25 mV apart around the lock
       voltage in the whole loop, each from its own operating point; the
       lock voltage, Kvco at lock and the model's start come from them, and
       the closed-loop runs hold the divider in reset until the ring has
       settled (design failures, Model, fifth attempt).
     - Unit tests of the search for points that hold the target and of the
       decks' divider release (``tests/test_loop.py``). ``vctrl_predicted_v``
       against ``vctrl_final_v`` of bench loop at every corner, and rows
       ``model_agreement`` and ``small_step_agreement``.
   * - The detector's zero differs inside the loop: the transfer deck crosses
       zero near -8 ps at tt and the detector inside the loop near -30 ps.
     - major
     - Not yet repaired. With the loop's own start the transistor loop and
       the model, which takes its detector from the transfer deck, settle
       8.8 ps apart at tt, judged on the mean difference of their records
       over the last 20 cycles (bench loop's ``settled_difference_ps``). The
       cause of the difference is not found, and the decks are unchanged.
     - ``settled_difference_ps`` of bench loop at every corner, in the
       datasheet beside the spe figure; row ``small_step_agreement``.
   * - The CI time does not close with the repairs as written: a pump table
       that centres every N on 2 MHz adds detector transfers at every corner.
     - major
     - The pump table stays at code 2 everywhere. With the local Kvco it
       keeps every N and corner within 1.5 to 2.5 MHz and 55° except N = 7
       and 8 at fast (2.57 and 2.64 MHz, 55.7° and 55.3°), which stay within
       the 3 MHz of ``bandwidth_high``. A code-1 entry for them would add a
       detector transfer of about 240 CPU-seconds at every corner and in the
       fault run, which the CI time below has no room for, so that part is
       open. The filter fault is aimed at ``phase_margin_slow``, judged at
       slow alone, and reruns bench model once instead of three times.
     - The CI time row below; the datasheet's table of bandwidth and margin
       at every N and corner.
   * - The settled offset still holds the tail of the step, up to 7 ps at
       1.5 µs.
     - minor
     - The detector's zero is compared through the difference of the
       transistor and model records over the last 20 cycles, never through
       one record's last cycle.
     - ``settled_difference_ps`` of bench loop at every corner.
   * - The loop's figures near lock depend on the time step: 96 % of the
       loop bench's steps were its fixed 36.4 ps.
     - major
     - The step was chosen from a convergence record (Loop bench time step,
       below). The loop bench now runs at 18.2 ps, where the settled offset
       is within 1.1 ps of its value at 6.1 ps at every corner; the lock
       voltage is still 1.5 to 2.1 mV from it, over the 1 mV asked, which
       12.1 ps would meet at 2.7 times the CPU of 36.4 ps, beyond the CI
       time.
     - The convergence record below; rows ``lock_typical``,
       ``lock_corners`` and ``small_step_agreement`` from the 18.2 ps
       bench.
   * - The guard fault patched the detector's schematic, which is no longer
       simulated once the detector is drawn, so it would go blind.
     - major
     - The guard fault was moved into the layout script as the guard rppd
       drawn 8 µm long. LVS compares the rppd's length and failed on it, so
       that slip is already guarded and is not the layout fault. The layout
       fault is the common reset drawn past the end of one half, which DRC
       and LVS pass and which adds about 20 fF to the reset loop.
     - Planted fault ``pfd_reset_detour`` (``signoff/pfd.toml``, build
       ``make layout``), which must fail ``reset_width``.
   * - The reset margin was to be found after drawing, with the widths of an
       older detector in the plan.
     - major
     - The reset loop was shortened and rerun at the three corners on the
       schematic before the detector was drawn, then drawn and run again on
       the extracted netlist.
     - Row ``reset_width`` on the extracted detector, and the design failures
       of the detector's layout.
   * - Benches loop and model simulated the same detector transfer, tuning,
       pump, preset and filter decks at every corner, and the CI run held to
       2 cores took 97 minutes against its 80.
     - major
     - A deck memo ran each such deck once in a signoff run, keyed on the
       deck's text, its included files and the netlist cells that it
       reaches. That broke the rule that benches share no results, and the
       memo was removed in the next release (fourth review below), where
       each bench measures less instead.
     - The CI time row below.

Review of the drawn blocks, the flow and the noise budget
---------------------------------------------------------

The fourth review read the drawn detector and pump, the routed logic and the
noise budget with short runs of its own. The rows below are those that this
release answers or leaves open. The faults of the logic and its flow wait for
the logic's next change, which adds the half mode's register bit.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The dump buffer's class-A output sank 30 µA against up to 58 µA of
       up current, so with dn on alone at code 2, ss, 1.14 V and -40 °C the
       dump node sat at 0.80 V against vctrl at 0.57 V.
     - major
     - An NMOS output near weak inversion against a 200 µA source, behind a
       level shift that tracks the input pairs, and an 11 pF dump capacitor
       (design failures, Detector, charge pump and filter).
     - Row ``pump_dump`` (bench pump_dump): the largest difference of the
       dump node from vctrl through 10 ns one-sided pulses, every code, at
       0.30 V, vdd/2 and vdd - 0.30 V, 20 mV or less at every corner and at
       the crossings (``make crossings``).
   * - At ff, 1.26 V and 125 °C dump sat 83 mV below vctrl and static
       phase error read 319 ps.
     - critical
     - Folded input stage whose sum node carries neither pair's drains.
     - ``static_phase_error`` and ``pump_dump`` at every crossing
       (``make crossings``).
   * - The folded buffer's sinks shared nd with the pump's, so the
       detector slope ratio read 1.244 to 1.259, over its 1.25.
     - major
     - A sink reference nb of the buffer's own.
     - ``pfd_gain_high`` (bench model) at every corner.
   * - The ring's range margin rested on estimated wire loads, and the
       crossings had not been rerun since the bias chain and the drawn
       blocks changed.
     - major
     - ``make crossings`` rerun on this release's netlists, with the dump
       bench added to its list.
     - The datasheet's Crossings section. The ring's redesign from a drawn
       stage belongs to the oscillator's layout.
   * - Pump and bias devices were single fingers wider than the kit model's
       10 µm a finger.
     - minor
     - The schematics carry the fingers that the layout draws, and xm10 and
       xm11 have two each.
     - ``tests/test_finger_width.py`` reads every circuit and fails on a MOS
       finger wider than 10 µm.
   * - The phase window's ten delay cells are marked do-not-touch before
       the floorplan, so the global connection skips them and 20 supply
       pins of the routed design have no net, while the flow's report,
       which skips supply nets, reads 0 violations.
     - major
     - Not repaired in this release. The pins are to be connected after the
       power grid is built, and bench flow is to count unconnected supply
       pins among its violations.
     - ``flow_supply_pins`` in ``signoff/pending``. Row ``flow_violations``
       must then fail on a routed design with one supply pin left open.
   * - The phase window is neither constrained nor modelled as built: as
       routed it spans -1.02 to +1.24 ns at fast and -2.34 to +2.86 ns at
       slow, while the RTL bench and the model take the typical ±1.95 ns.
     - major
     - Not repaired in this release. Minimum and maximum delays are to be
       set on each delay line and on the early and late clock arrivals, and
       the model and the RTL bench are to take each corner's window.
     - ``phase_window_constraints`` in ``signoff/pending``. The window at
       slow and fast printed by bench flow, and the window cases of the RTL
       bench at both ends.
   * - A band that tops out 0.02 % short of the target drifts through the
       3.9 ns window in about 975 cycles, far longer than the 192-cycle
       qualification, so locked rises with vctrl at the rail.
     - major
     - Not repaired in this release. Lock is to qualify on an inner window
       of about ±0.5 ns while loss keeps the outer one.
     - ``lock_inner_window`` in ``signoff/pending``. The 0.02 % case in the
       RTL bench and in the model's cases.
   * - Benches shared results through a deck memo, keyed on a deck's text
       and the netlist cells that it reaches, and its first reader of cell
       calls took a word of a trailing comment as the called cell, so a
       fault's run could have been served the unpatched figure.
     - major
     - The memo was removed. Each bench measures only what its own figures
       use: the loop bench measures the bands that the search compares at
       vdd/2, the band in use, its in-loop points, its own code's pump
       currents and detector transfer, and its filter and divider delay, in
       a parameter file of scope step that the model accepts for the step
       response alone. The detector transfer's cycles outside ±50 ps take a
       step near 12 ps through their reset.
     - Unit tests of the step file (``tests/test_blocks.py``,
       ``tests/test_run_model.py``). The CI time row below, with every
       planted fault caught.
   * - The filter fault was caught by 2 % of its row: under it ``jitter``
       read 12.28 ps against 12 at slow, so any honest cut of the noise
       would leave it uncaught.
     - major
     - The fault is aimed at the row that it moves most, the least phase
       margin, through ``phase_margin_slow``, a row of the project's own with
       the locked limit of ``phase_margin`` at the slow corner alone. Under
       the fault it reads 27.8° against at least 50° (signoff sim model,
       slow, on a patched copy of this release, extracted detector and pump,
       model).
     - The fault phase, which must fail ``phase_margin_slow``.
   * - The model's ring follows vctrl at once, while the transistor ring
       lags a fast fall of vctrl: after the 2 ns pulse it runs 1.46, 0.47
       and 0.12 MHz above its own curve at tt, slow and fast, and the model
       moves 54 ps further in the first cycle at tt.
     - major
     - The lag is the pole of the tuning mirror's gate (about 1,900 µm² of
       PMOS gate, 2.0 to 3.0 ns). Benches loop and model each measure the
       ring's share and pole at their corner on the pump and filter, and
       the model's ring follows vctrl partly through that pole. The first
       cycle now agrees within 10 to 24 ps. ``small_step_agreement`` is met
       at fast and missed at tt and slow (sixth attempt, design failures,
       Model), because the detector and pump's charge beyond 0.2 ns
       depends on the pulses before it.
     - Unit tests of the response fit (``tests/test_response.py``). Row
       ``small_step_agreement``, on the pending list.
   * - The loop bench stops on its own time grid at other ratios: at
       N = 10 and slow the first-edge run ends in "Timestep too small" at
       85 ns, and at N = 9 and tt with an 18 ns start the waves repeat their
       time, because the step divides the reference period and ngspice
       prints 10 digits.
     - major
     - The source ramps and the reference's high time are whole steps, every
       source corner lies a whole number of steps from the reference delay,
       so ngspice reaches each corner half a step early, and the bench prints
       17 digits. The waves reader names a repeated or falling time. The
       bench takes the ratio and the start on its command line.
     - Unit tests of the reader on a record with a repeated time
       (``tests/test_edges.py``). ``make loop_ratios`` at N = 7 to 11 at tt
       and the two failing cases rerun, in the datasheet (Closed loop,
       Other ratios).

Review of the modes
-------------------

The fifth review read the plan of half mode and the fractional mode against
the schematic ring and the CI records. The rows below are those that half
mode's circuits answer. The logic and model of half mode come next.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The ring's range margin rested on wire estimates of 5 fF a ring node.
       Band 7's top at ss and -40 °C was 7 to 9 % above 550 MHz, and about
       35 fF of real wiring per node would take that margin.
     - major
     - One ring stage is drawn (layout/vco.py, cell vco_stage) and extracted
       for capacitance alone (``make ring_loads``). The ring carries its
       figures at the resized devices: 48.7 fF on each ring node, 59.3 fF on
       out_buf, 60.7 fF on each top node and 20.1 fF on each bot node. With
       them band 7 reaches 650.4 MHz at slow (bench vco at e505f6a, schematic) and 576.0 MHz at ss and -40 °C
       in the low range, 4.7 % above 550 MHz against the 5 % aimed at.
     - Rows ``range_high`` and ``half_range_high`` (bench vco) on the wired
       schematic, and ``make crossings`` for bench vco at e505f6a (datasheet,
       Oscillator ranges). The vco configuration's row on the drawn ring is
       not built yet (signoff/pending, vco).
   * - A starved ring's frequency rises at most in proportion to its current,
       so a doubled current tops out at 1178 to 1200 MHz at ss and -40 °C
       before extraction, and the high range's margin cannot be held by
       doubling alone.
     - major
     - The high range switches on copies of the legs at 1.8 times the base
       leg's current and 2.9 times each band leg's, takes 120 µA of the
       640 µA unit current off the sum node so that the tuning share rises,
       and the starving devices are twice the inverters' width so that they
       stay saturated. Band 7 reaches 1231.1 MHz at slow (bench vco at e505f6a, schematic) and 1178.1 MHz at
       ss and -40 °C. Kvco/f of the high range departs from the low range's
       by +14 to -20 % at the corners, so the pump table may need a column
       for the mode.
     - Rows ``half_range_low``, ``half_range_high`` and
       ``half_band_overlap`` (bench vco), and the starved ratio that bench
       vco prints (band 7's frequency per supply power over band 0's, 0.80 to
       0.89 in the high range).

Loop bench time step
--------------------

Each run below is the loop bench's closed loop at N = 11 and code 2 with a
uniform step, its lock voltage and curve measured at the same step, a 2 ns
step and 1.5 µs of run (hand runs of the loop bench's decks on this
release's circuits, schematic, one thread each on a loaded 8-core machine,
with the five-point start of the previous release and the divider released
at 5 ns). The settled offset is the mean reference-minus-divider offset of
the last 20 cycles, the lock voltage the mean vctrl over them, and CPU that of
the closed-loop transient alone.

.. list-table::
   :header-rows: 1
   :widths: 12 12 20 20 18

   * - Corner
     - Step
     - Settled offset
     - Lock voltage
     - CPU
   * - tt
     - 36.4 ps
     - -20.13 ps
     - 0.64464 V
     - 448 s
   * - 
     - 18.2 ps
     - -17.39 ps
     - 0.63810 V
     - 736 s
   * - 
     - 12.1 ps
     - -16.67 ps
     - 0.63693 V
     - 1199 s
   * - 
     - 9.1 ps
     - -16.43 ps
     - 0.63653 V
     - 1283 s
   * - 
     - 6.1 ps
     - -16.30 ps
     - 0.63625 V
     - 2057 s
   * - slow
     - 36.4 ps
     - -29.92 ps
     - 0.58814 V
     - 524 s
   * - 
     - 18.2 ps
     - -27.22 ps
     - 0.58065 V
     - 744 s
   * - 
     - 12.1 ps
     - -27.02 ps
     - 0.57938 V
     - 1159 s
   * - 
     - 6.1 ps
     - -27.33 ps
     - 0.57860 V
     - 2137 s
   * - fast
     - 36.4 ps
     - -15.77 ps
     - 0.59052 V
     - 590 s
   * - 
     - 18.2 ps
     - -15.60 ps
     - 0.58585 V
     - 758 s
   * - 
     - 12.1 ps
     - -15.69 ps
     - 0.58492 V
     - 1228 s
   * - 
     - 6.1 ps
     - -15.08 ps
     - 0.58438 V
     - 2269 s

Halving 36.4 ps moves the settled offset by 2.7 ps and the lock voltage by
6.5 mV at tt. From 18.2 ps down to 6.1 ps the settled offset moves by at most
1.1 ps at every corner, within the 2 ps asked. The lock voltage moves by 1.5
to 2.1 mV from 18.2 to 6.1 ps and by 0.5 to 0.8 mV from 12.1 to 6.1 ps, so
only 12.1 ps meets the 1 mV asked. The lock voltage follows the ring's own
frequency at the step: the oscillator alone at band 4, tt, reads 557.58,
559.16, 559.46, 559.56 and 559.65 MHz at 36.4, 18.2, 12.1, 9.1 and 4.5 ps (hand
runs of the tuning deck), 0.09 % slow at 18.2 ps and 0.04 % at 12.1 ps,
against the 0.05 % asked. The loop's lock voltage and the model's start are
measured at the same step, so the model starts where the transistor loop
does at either step, and small_step_error_pct read 33.6 % at 18.2 ps and
32.7 % at 12.1 ps at tt (signoff sim loop, tt, this release). A 2 ps step
from 0.3 ns before to 2 ns after every reference edge, held by a gated sine
and cosine on capacitors, with 12.1 ps elsewhere, gave -16.24 ps and
0.63679 V at tt, within 0.2 ps and 0.3 mV of 9.1 ps, at 1862 CPU-seconds,
more than the uniform 9.1 ps took, so fine steps at the edges alone save
nothing here. The bench runs at 18.2 ps, and the lock
voltage's 1 mV stays open until the CI time has room for 12.1 ps.

CI time
-------

A clean-clone ``.ci/run`` on 8 cores, with an empty HOME and nothing else
running, must finish within 75 minutes on the machine that measures it, so
that an 8-core machine up to 1.6 times slower still lands within CI's 120
minutes. Machines of the same kind differ by up to 1.9 times, so each run
names its machine's speed by the CPU time of one deck, the closed-loop
transient of bench loop at tt, a single ngspice thread. Earlier releases
were held to 2 cores by ``taskset`` and 80 minutes; the last of them, ee5e9dd,
took 159.9 minutes that way.

This release's run was a clean clone of ed1af38, whose circuits, benches and
configuration this release keeps (the commits after it change documents
only). It exited 0 after 54.5 minutes of wall time (3,270 s). charge_pump
and pfd ended in SIGNOFF PASS, with pfd_reset_detour caught. topaz ended in
SIGNOFF OPEN, with every miss on signoff/pending; its spec phase took 37.8
minutes and its fault phase 14.9 minutes, with all four faults caught. The
closed-loop transient at tt took 1,469.9 CPU-seconds. The same deck took
1,064 CPU-seconds in a clean-clone run of 644f48f on this machine a few hours
earlier, which finished in 40.5 minutes, and 854 to 1,605 CPU-seconds on the
machines of earlier releases, so this run was near the slow end of those
seen. A second clean-clone run, of 9521026, which adds this section and the
other documents' figures, exited 0 after 59.1 minutes with the same figures
in every row and the closed-loop deck at 1,469.8 CPU-seconds; its spec phase
took 40.8 minutes and its fault phase 16.4. The table sums each bench from its ngspice runs' elapsed times and the
command benches' ``cpu_s`` (one-off reading of the run's folders).

.. list-table::
   :header-rows: 1
   :widths: 52 12 18 18

   * - Bench
     - Runs
     - CPU-minutes
     - Longest run, minutes
   * - loop, with the model comparison
     - 3
     - 109.2
     - 37.3
   * - model
     - 3
     - 44.1
     - 15.5
   * - spe, with ten mismatch samples at tt
     - 13
     - 31.4
     - 3.1
   * - half_loop
     - 3
     - 23.0
     - 8.0
   * - spur
     - 3
     - 18.2
     - 6.8
   * - pfd_range and pfd_wrap
     - 6
     - 13.1
     - 2.4
   * - duty, with ten mismatch samples at tt
     - 13
     - 11.9
     - 1.0
   * - vco, divider_speed and halver_speed
     - 9
     - 10.8
     - 2.4
   * - flow
     - 1
     - 4.3
     - 4.3
   * - bias_ref, pump_codes, preset_settle, pump_dump and logic
     - 25
     - 5.2
     - 0.8
   * - Total of the topaz spec phase
     - 
     - 271.2
     - 
   * - faults of topaz: filter_c2_c1_cell (bench model at slow),
       vco_band2_switch_inverted (bench vco), output_halved_select_widths
       (bench duty) and gray_count_bit_order (bench logic)
     - 8
     - 24.5
     - 15.4

The three corners of bench loop run at once and set the spec phase's
length, while the other benches fill the remaining cores: 296 CPU-minutes
took 54.5 minutes. Each command bench carries a guard of about twice its
longest run here (loop 70, model 30, half_loop 15 and flow 10 minutes), so a
machine as slow as the slowest seen, whose closed-loop deck took 1,605
CPU-seconds, would take about 41 minutes for a corner of bench loop, well
inside its guard. A machine 1.6 times slower than this run's would finish
.ci/run near 87 minutes, inside CI's 120.
