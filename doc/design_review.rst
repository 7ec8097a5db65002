Design review
=============

The faults below were found in the first version of the plan, before any
circuit existed, and are recorded in the project's design review. A second
reading of the plan added the last three cases. Each case held for the plan,
the plan was changed for each, and no limit was eased.

Rows named in the last column are rows of ``signoff/topaz.toml`` and run in
every ``signoff run``. A row or part that is not built yet stands in
``signoff/pending`` under the key given.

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
     - Rows ``band_overlap``, ``range_low``, ``range_high`` (bench vco), and
       the planted fault ``vco_band2_switch_inverted``, which must fail
       ``range_low``. The loop bench picks its band by the same rule. The model self-check with the
       target swept across one band step is pending (``model``).
   * - Bias noise reaches the ring unfiltered. A 5 uA reference mirrored 100 to
       500 times gives -73 to -86 dBc/Hz at 1 MHz.
     - critical
     - The ring's unit current passes an RC filter with a corner of 30 kHz or
       lower, bypassed while preset is high. Band legs switch at their drains.
     - Filter corner in the VCO netlist. The noise budget with bias noise as its
       own source and row ``jitter`` are pending (``noise_budget``).
   * - Bias currents follow mobility, so Icp*R moves by 3:1 over corners and
       the bands open gaps at the slow corner.
     - critical
     - A V/R reference forces a fraction of vdd across an rppd matched to the
       loop resistor. Pump, ring and V-to-I take their current from it.
     - Row ``pump_code_steps`` (bench pump_codes, which prints every code's
       up and down current at the window ends and middle) and rows
       ``bias_tracking``, ``bias_startup_ramp`` and ``bias_startup_step``
       (bench bias_ref), all at every corner and at -40, 25 and 125 C where
       the row says so, and row ``band_overlap`` at every corner. Model bandwidth
       rows are pending (``model``).
   * - The jitter budget was integrated as a brick wall. Through the exact
       closed-loop transfer the VCO alone gives 10.3 to 12.2 ps.
     - major
     - VCO noise target tightened to -97 dBc/Hz at 1 MHz from 550 MHz. Every
       share is integrated through the exact transfer.
     - Pending (``noise_budget``): a unit test of the noise script against a
       closed form, then row ``jitter``.
   * - The divider was rated at the fast corner and fails at the slow corner
       once an overshoot takes vctrl to vdd.
     - major
     - The divider divides correctly at every corner up to 1.2 times band 7's
       frequency with vctrl at vdd there.
     - Rows ``divider_speed_n7`` and ``divider_speed_n11`` (bench
       divider_speed) at every corner. The model case with vctrl forced to vdd
       is pending (``model``).
   * - Lock detection by frequency alone declares lock on a loop railed 2 %
       short of the target.
     - major
     - Lock is judged on the running difference of div_out and reference cycle
       counts.
     - Pending (``logic``).
   * - Counts across the div_out crossing tear, freeze or wrap.
     - major
     - Free-running 8-bit Gray counter sampled through two flip-flops,
       saturating at 255.
     - Pending (``logic``).
   * - The search starts before vctrl settles after reset (first count 2.7 to
       3.9 counts off).
     - major
     - preset resets high and stays high through reset and search. Its gate is
       2.5 kOhm or less. The first count starts 32 cycles after preset rises.
     - Rows ``preset_settle`` and ``preset_switch`` (bench preset_settle) at
       every corner, each at -40, 25 and 125 C, so ss at -40 C among them.
       Model cases are pending (``model``).
   * - The transistor loop bench was too long for CI.
     - major
     - The loop runs 2.5 us. The two-run split is taken only once the slow
       corner measures over 15 minutes of CPU.
     - CPU time of bench loop at every corner, printed by the bench as
       ``loop_cpu_s`` and ``cpu_s`` and recorded in the datasheet with the
       slow corner's figure and CI's wall time. The slow corner took 944 to
       1130 s in CI, so the split is due and pending (``loop_split``).
   * - Static phase error was not measured at the window ends.
     - minor
     - spe is measured at 0.30 V, vdd/2 and vdd - 0.30 V with each corner's vdd.
     - Rows ``static_phase_error`` and ``static_phase_error_mismatch`` (bench
       spe), and ``spe_pulses`` and ``spe_pulses_mismatch``, which fail a run
       with other than one up and one dn pulse in the measured cycle.
   * - locked rises, and keeps returning, while the loop slips a cycle every
       333 reference cycles 0.3 % short of its target. The count difference
       moves by at most 1 in six windows, and after lost the flag rises again
       192 cycles later.
     - major
     - locked may rise and stay high only while every div_out edge falls within
       about 2 ns of the reference edge, sampled through delay cells. After
       lost, locked stays low until a new calibration.
     - Pending (``lock_phase_window``) with the logic and its self-check case of
       a band 0.3 % short.
   * - The transistor detector is never tested at the large phase errors of
       every start-up, so a wrong delay in the pull-up path near 2 pi goes
       unseen.
     - major
     - A detector deck sweeps phase from -2 pi to 2 pi and frequency by
       +-7 % with the narrowest div_out pulse, at every corner.
     - Rows ``pfd_wrong_sign``, ``pfd_wrong_sign_frequency``,
       ``pfd_skipped_cycles`` and ``pfd_double_pulses`` (bench pfd_range) at
       every corner, and the planted fault ``pfd_guard_short``, which must
       fail ``pfd_skipped_cycles``.
       Feeding the measured transfer to the model is pending (``model``).
   * - No sign-off configuration checks the drawn detector and pump, so a
       swapped steering gate or a coupling that moves the static phase error
       ships unseen.
     - major
     - A configuration of kind analog holds the drawn pfd and charge_pump with
       DRC, LVS and a layout fault, and spe, spur and the loop run on their
       extracted netlists.
     - Pending (``layout``).
