.. ==============================================================================
.. design_review.rst           Review findings of the plan and their cover
.. ==============================================================================

1. Design review
================

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and who worked concrete cases through it. A second
set of cases, found by reading the plan, was added later (S1 to S4). Every
finding below was fixed in the plan or in the circuits, and each is covered by
the row, bench or run named in the last column, or is marked plainly as not
built yet. Rows named here are rows of ``signoff/ludlaneclock.toml`` and its
locked limits. The severity is that of the failing case.

1.1 Findings
------------

The table lists each finding with its failing case, its fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - First-cut filter (C1 11.4 pF, R1 25 kOhm, C2 0.9 pF, R3 10 kOhm, C3 0.75 pF) gave 44.8
       degrees of margin at 2.1 MHz, N = 16, before the PFD's sampling lag.
     - serious
     - C1 28 pF, R1 22 kOhm, C2 0.5 pF, R3 8 kOhm, C3 0.25 pF with the vco's input counted.
     - Model rows ``phase_margin``, ``bandwidth_low``, ``bandwidth_high``: not built yet.
       The loop bench prints the design crossover and margin at the corner
       (``design_bw_mhz``, ``design_pm_deg``) from the measured Kvco and chosen pump code.
   * - R2
     - Gain calibration counted N twice, so the bandwidth followed N.
     - serious
     - Two 128-cycle counts at N = 8, code = round(G N / dcount), 6-bit code of 1.5 uA units.
     - The 6-bit pump of 1.5 uA units is built and measured by the pump bench. The
       calibration logic, the model rows and the logic-bench case of equal gain at
       N = 8 and 16 are not built yet.
   * - R3
     - Lock window sampled inside the PFD's own reset pulse, and read clean with the
       divider leading on a wrong band.
     - serious
     - A flip-flop samples UP XOR DN on UP OR DN delayed by about 1 ns.
     - Loop row ``lock_window``. The pfd bench cases with the divider 2 ns early and
       2 ns late (rows ``pfd_early``, ``pfd_late``) and aligned (``pfd_locked``). The
       logic-bench case with the band one step too fast is not built yet.
   * - R4
     - Three-step search kept a bracketing band whose top lay below the target.
     - serious
     - Count band b + 1 too, keep the nearer, accept only with the target inside the
       band's own vcal_lo and vcal_hi counts with 5% margin.
     - Band search logic, model rows ``lock_time`` and ``model_assertions`` and the
       logic-bench cases: not built yet.
   * - R5
     - vcal followed mu R (vcal_mid 1.20 to 1.54 V at the corners), and the filter had
       one preset input.
     - serious
     - vcal_mid from a res_high_po divider across vdd, vcal_lo and vcal_hi =
       vcal_mid -/+ Ibias Rk, buffered, selected by sel1 sel0, driving C1 and vctrl.
     - The bias bench prints the three voltages at every corner, and the crossings
       run outside CI are recorded in ``doc/notes/corner-crossings.md``. The pump
       bench times the preset (``preset_settle_us``). The model's preset settling
       is not built yet.
   * - R6
     - Eight bands of 1.3:1 stepping 1.19 did not span the range, and binary
       capacitors left a negative overlap at the top.
     - serious
     - Seven thermometer capacitors for equal steps, typical range 300 to 1120 MHz.
     - Ring rows ``range_low``, ``range_high`` and ``band_overlap`` at every corner.
   * - R7
     - Writing DIVP before DIVS moved N through 20 with lock high.
     - moderate
     - Shadow P and S, applied only at start after lock is cleared.
     - Logic and model: not built yet.
   * - R8
     - A count with no divclk never ended.
     - moderate
     - Refclk-side timeout with its own error code, both domains reset together,
       bounded polls in the bring-up code.
     - Logic and bring-up code: not built yet.
   * - R9
     - The transistor loop run sat on the 30-minute line.
     - moderate
     - Lean fit in the loop bench, a 2 ns start, a timed start first, and the two-run
       method if the projection passes 25 minutes. The run is 2.2 us, not 1.6 us, because
       the filter's slow tail had not settled at 1.6 us (``doc/notes/loop-settling-tail.md``).
     - The loop bench prints ``projected_minutes`` from its timed start and
       ``loop_cpu_minutes``. The README records the CPU time of each corner.
   * - R10
     - A fast ramp starts a beta multiplier with no start-up circuit, and a 1 ns start
       sat on the 1000 ps limit of ``phase_step``.
     - moderate
     - Bias bench with fast and 1 ms ramps and the zero-current state, a fault that
       removes the start-up device, a 2 ns start.
     - Rows ``bias_startup`` and ``phase_step``, and the fault
       ``tests/faults/bias_no_startup.patch``.
   * - S1
     - With vcal 0.6 V apart and Kvco 230 MHz/V, a band accepted only a 1.08:1 range
       against band steps of 1.16, so about half of the legal targets ended in an
       error.
     - serious
     - Each band must span at least 1.28:1 between vcal_lo and vcal_hi at every corner.
     - Row ``band_span_cal`` (ring bench). Met at tt and ff_cold, missed at ss_hot and
       listed (section 1.2).
   * - S2
     - A lock window stuck low passed every row, because only the last 10 cycles were
       counted.
     - serious
     - The loop bench also counts an error when lockwin is not high after the first
       reference edge, where the run starts 2 ns off.
     - Row ``lock_window``, and ``tests/test_pll.py`` (stuck-low case).
   * - S3
     - A band calibrated at -40 C can run out of control range when the part warms to
       125 C with lock high.
     - moderate
     - Size the acceptance margin and band span to hold the drift, with a model case
       that locks at one extreme and drifts to the other.
     - Still open and listed in ``signoff/pending``.
   * - S4
     - A retry of the neighbour band adds a second pair of 128-cycle counts and takes
       lock to 25.1 us.
     - moderate
     - Count first at the end towards the target, go to the neighbour at once, and
       include a forced retry in the lock-time figure.
     - Logic and model: not built yet, listed in ``signoff/pending`` with that rule.

1.2 Band span between the calibration voltages
----------------------------------------------

Case S1 was checked on the schematic. The vco tunes more steeply than the plan's first
cut (about 590 MHz/V at 800 MHz at tt), and vcal_lo and vcal_hi lie about 0.25 V either
side of vcal_mid at tt. The ring bench runs the bias at the corner, reads vcal_lo and
vcal_hi, and prints ``cal_span_min``, the least ratio over the eight bands of the
frequency at vcal_hi to that at vcal_lo. The project's row ``band_span_cal`` holds it at
1.28 or more at every corner.

The table below gives the figure of each corner from single ring bench runs
(``signoff sim`` of the ring bench, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - cal_span_min
   * - tt
     - 1.339
   * - ss_hot
     - 1.259
   * - ff_cold
     - 1.430

The row is missed at ss_hot. There the floor current of band 7 flattens its tuning curve
near vcal_lo (0.49 V), so the case is fixed at tt and ff_cold only, and the row stays in
``signoff/pending`` until the vco's floor current and band plan are changed.
