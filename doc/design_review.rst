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
built yet. The review of the first closed loop added F1 to F6 and G1 to G5, and the review
of the drawn loop added H1 to H9 and K1 to K5, of which H1 to H7, H9, K1 to K3 and K5 are
built and listed here. H8 and K4 are not built yet and have no cover. P1 came from a
calibration failure at the crossing ss_cold, P2 and P4 from readings of the datasheet and P3
from a reading of the loop filter's netlist. Rows named here are rows of ``signoff/ludlaneclock.toml`` and its locked limits. The
severity is that of the failing case.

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
     - Model rows ``phase_margin``, ``bandwidth_low`` and ``bandwidth_high`` at every
       corner and every N from 8 to 16 (model bench).
   * - R2
     - Gain calibration counted N twice, so the bandwidth followed N.
     - serious
     - Two 128-cycle counts at N = 8, code = round(G N / dcount), 6-bit code of 1.5 uA units.
     - Model rows ``bandwidth_low`` and ``bandwidth_high`` over N = 8 to 16, and the
       logic-bench case ``gain_equal`` (equal Icp Kvco / N at N = 8 and 16).
   * - R3
     - Lock window sampled inside the PFD's own reset pulse, and read clean with the
       divider leading on a wrong band.
     - serious
     - A flip-flop samples UP XOR DN on UP OR DN delayed by about 1 ns.
     - Loop row ``lock_window``. The pfd bench cases with the divider 2 ns early and
       2 ns late (rows ``pfd_early``, ``pfd_late``) and aligned (``pfd_locked``). The
       logic-bench case ``band_too_fast``, where lock must drop.
   * - R4
     - Three-step search kept a bracketing band whose top lay below the target.
     - serious
     - Count band b + 1 too, keep the nearer, accept only with the target inside the
       band's own vcal_lo and vcal_hi counts with 5% margin.
     - Model rows ``lock_time`` and ``model_assertions`` (lock on a band whose window
       misses the target), and the logic-bench cases ``channels``, ``failed_search``,
       ``retry`` and ``retry_failed``.
   * - R5
     - vcal followed mu R (vcal_mid 1.20 to 1.54 V at the corners), and the filter had
       one preset input.
     - serious
     - vcal_mid from a res_high_po divider across vdd, vcal_lo and vcal_hi =
       vcal_mid -/+ Ibias Rk, buffered, selected by sel1 sel0 onto one follower that
       drives C1.
     - The bias bench prints the three voltages at every corner, and the crossings
       run outside CI are recorded in ``doc/notes/corner-crossings.md``. The pump
       bench times the preset (``preset_settle_us``). The model presets C1's node
       through the driver's fitted resistance, inside row ``lock_time``.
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
     - Logic-bench case ``locked_write``, the model's assertion that band, code, P
       and S never change while lock is high (row ``model_assertions``), and the
       bring-up case ``locked_write`` (row ``bringup``).
   * - R8
     - A count with no divclk never ended.
     - moderate
     - Refclk-side timeout with its own error code, both domains reset together,
       bounded polls in the bring-up code.
     - Logic-bench case ``no_divclk`` (error code 4), and the bring-up case
       ``no_divclk`` (row ``bringup``), where the code reads error code 4, and with
       divclk lost after release its polls end by their count.
   * - R9
     - The transistor loop run sat on the 30-minute line.
     - moderate
     - Lean fit in the loop bench, a 2 ns start, a timed start first, and the two-run
       method if the projection passes 25 minutes. The run is 2.2 us, not 1.6 us, because
       the filter's slow tail had not settled at 1.6 us (``doc/notes/loop-settling-tail.md``).
     - The loop bench uses the two runs (F4), and the README records the CPU time of
       each bench and corner.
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
     - Each band must span at least 1.31:1 between vcal_lo and vcal_hi at every corner
       (G4).
     - Row ``band_span_cal`` (ring bench) at every corner (section 1.2).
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
     - Logic-bench case ``drift`` at tt, locked on one table set and drifted to a set
       at 0.862 of it and back (row ``logic_failures``). Case ``drift_fitted``, locked on
       the model's tables fitted at tt and 1.80 V at -40 C and drifted to those at 125 C
       and back, counts in the same row. It failed until the shorter start-up sequence
       and the filter of the second revision, and passes now with vctrl between 0.589
       and 1.149 V (doc/notes/logic-drift-tables.md).
   * - S4
     - A retry of the neighbour band adds a second pair of 128-cycle counts and takes
       lock to 25.1 us.
     - moderate
     - Count first at the end towards the target, go to the neighbour at once, and
       include a forced retry in the lock-time figure.
     - Logic-bench cases ``retry`` and ``retry_failed``, and row ``lock_time``, whose
       figure includes a forced retry.
   * - F1
     - Lock was read before the loop had settled: the 2.2 us run at tt still drifted
       about 50 ps/us while its last 10 cycles read 14 ps peak to peak.
     - serious
     - Row ``settle``, the drift of the mean error between the last two 10-cycle
       windows, and a start without a frequency error (F3).
     - Row ``settle`` (loop bench, settling run) at every corner.
   * - F2
     - The loop locked in the tuning knee at ss_hot, where the gain was a fraction of
       what the pump code was set for.
     - serious
     - The ring's stages copy one degenerated tuning branch, so each band is linear over
       the calibration window at 3/8 to 5/8 of vdd, and the pump code comes from the
       half window that holds the lock point.
     - Rows ``band_slope_cal`` (at most 1.25:1 in each half window) and ``band_span_cal``
       (ring bench), ``lock_corners`` at ss_hot, and the model rows ``bandwidth_low``,
       ``bandwidth_high`` and ``phase_margin`` at every channel with the local slope.
   * - F3
     - Every loop run was a frequency step as well as a phase step, because the fit's
       lock voltage lay 10 to 80 mV from where the loop settled.
     - serious
     - The transistor cycles start from the settling run's filter voltages, corrected
       from the transistor divider's own period with the PFD held off.
     - Rows ``settle`` and ``model_agreement``. The cause found, the slow charging of
       the floating bottom plates of switched-out band capacitors, is recorded in
       ``doc/notes/loop-lock-voltage-offset.md``.
   * - F4
     - CI took 53 minutes on 8 cores, and the ff_cold loop timed out at 75 minutes in a
       loaded run.
     - serious
     - The loop bench's two runs (settling run with a fitted behavioural vco and
       divider, then transistor cycles), and a divider bench cut to about 10 CPU
       minutes a corner. Once the vco was drawn, its extracted netlist is simulated
       with parallel fingers merged (``doc/notes/vco-layout-fingers.md``).
     - The CI wall time and the CPU time summed over every bench, corner and fault,
       recorded in the README. On the drawn vco both are missed (58.3 minutes and 329.5
       CPU minutes in the run of 4613af7), which is listed as ``cpu_budget`` in
       ``signoff/pending`` (doc/notes/ci-run-time.md).
   * - F5
     - The extracted ring may not reach 800 MHz at the slow corners.
     - moderate
     - The vco is drawn, and every bench of the loop simulates its extracted netlist.
       The drawn ring nodes carried 36 to 45 fF of wire against the 5 fF estimate, so
       the stages, band capacitors and replica branch were made four times stronger
       (``doc/notes/vco-layout-wire-load.md``).
     - Ring rows ``range_high`` and ``band_top_cal`` (band 7 at vcal_hi at least
       842 MHz) on the extracted vco at every corner, and row ``fmax_drawn`` of
       ``signoff/vco.toml`` (the drawn vco alone, band 7 at 1.30 V).
   * - F6
     - The ring and divider benches biased the vco from an ideal 10 uA source, not the
       loop's bias block.
     - serious
     - Both benches take ibias_vco from the bias block.
     - Ring rows, ``band_span_cal``, ``divider_count`` and ``model_agreement`` on the
       loop's own bias.
   * - G1
     - A search that ends on band 0 never counted band 0 at vcal_mid, and one that ends
       on band 7 counted a band 8 that wraps to 0.
     - serious
     - Step 4 counts whichever of b and b + 1 the search did not count.
     - Logic-bench cases ``search_band0`` and ``search_band7``, and row
       ``model_assertions`` (codes and bands in range).
   * - G2
     - A half window at N = 8 holds 13 to 19 counts, and a doubled 64-cycle centre
       count put the bandwidth at 3.1 to 3.25 MHz.
     - serious
     - 128-cycle centre counts, slope within 1.25:1 across each half window, and the
       bias wait cut to 96 cycles.
     - Model rows ``bandwidth_high`` and ``phase_margin`` at N = 8, and ``lock_time``
       with a forced retry.
   * - G3
     - The calibration window scaled with Ibias Rk and grew by 1.75 from ff_cold to
       ss_hot.
     - serious
     - vcal taps of one res_high_po divider across vdd, and the pump unit current
       from the tap voltage across a res_high_po as wide as R1.
     - The bias bench's three voltages and ``pump_unit_ua`` at every corner, and the
       model rows at N = 8 and 16. The crossings outside CI are recorded in
       ``doc/notes/vco-calibration-window.md`` and listed where missed.
   * - G4
     - With band spans of 1.28 the accepted ranges of adjacent bands do not meet.
     - serious
     - Every band spans at least 1.31, band 0 at vcal_lo at most 380 MHz, band 7 at
       vcal_hi at least 842 MHz on the extracted vco (1053 MHz stood for it on the
       schematic until the vco was drawn).
     - Rows ``band_span_cal``, ``band_bottom_cal`` and ``band_top_cal`` (ring bench),
       and the logic-bench case ``between_bands``.
   * - G5
     - The sign check of the transistor cycles would fail a working loop, whose own
       overshoot reverses the error within ten cycles.
     - serious
     - Each cycle's net pump charge is judged against that cycle's own error where it
       exceeds 50 ps, in a run separate from the cycles that give the spur.
     - Row ``transistor_cycles`` and its tests in ``tests/test_pll.py`` (a known trace
       with an overshoot reads 0).
   * - H1
     - The pump's two steering pairs shared one dummy node, which the 32 um pfet dummy
       switch kicked 45 to 90 mV as it turned off, so the charge gain was 13 uA with the
       divider leading and 29 uA within 100 ps of lagging (tt, code 9). With the settling
       run stepped finely at every edge the loop hunted at ss_hot (lock_ps 21.25 ps).
     - serious
     - A dummy node and follower for each pair, fed from the replica buffer, with cancel
       banks on each dummy node and the replica buffer trimmed, steering switches of 8 um
       (pfet) and 2 um (nfet), and cascodes beside the switches so that the switch nodes
       carry no long wire. The model's pump delivers the charge per cycle fitted to the
       transistor PFD and pump.
     - Rows ``pump_gain_lead`` and ``pump_gain_lag`` (each side's charge gain within 10% of
       the pump current from 20 to 200 ps) and ``pfd_offset`` (20 ps), at the loop's code at
       each corner and code 30 (pfd bench), the row ``loop_code_match`` that holds the
       bench's codes to the model's, and the loop rows ``lock_corners``, ``settle`` and
       ``model_agreement``.
   * - H2
     - The settling run stepped at a 100 ps limit, so its phase reading and the pump's
       charge a cycle followed the step (zero-charge error -56 to -88 ps at 100 ps, +36 ps
       at 20 ps, tt, code 9).
     - serious
     - Breakpoints every 45 ps through a window around each rising edge and every 0.2 ns
       around each falling edge, 0.5 ns between them, and a check of the longest step
       within 150 ps of every refclk and divclk edge.
     - Loop rows ``lock_typical``, ``lock_corners``, ``settle`` and ``model_agreement``
       from that run, the printed ``edge_step_ps``, and a run at half the step at tt
       (``doc/notes/loop-settling-step.md``).
   * - H3
     - The forced neighbour retry locked in 24.26 us at ss_hot against lock_time's 25 us,
       with 96- and 56-cycle waits, 64-cycle first search steps and a code from a stale
       count that released the loop at the window's end with a third of its gain.
     - moderate
     - Waits of 64 cycles after reset release and 32 after a start or before an end count,
       32-cycle first search steps with a target of 4 N, and the preset moving back to
       vcal_mid while the code is divided.
     - Row ``lock_time`` (model bench, every N and the forced retry, target 20 us), every
       case of the logic and bring-up benches (``doc/notes/logic-lock-time.md``).
   * - H4
     - phase_margin read 56.95 degrees at ss_hot against 55, with no room for the pump's
       and the vco's poles.
     - moderate
     - R1 14 kOhm, C1 35 pF (five plates) and GAIN 44, so the zero lies lower against a
       slightly higher bandwidth.
     - Rows ``phase_margin`` (target 60 degrees), ``bandwidth_low`` and ``bandwidth_high``
       at every corner and N (model bench), and the filter's drawn area in the datasheet
       (``doc/notes/loop-phase-margin.md``).
   * - H6
     - CI used 329.5 CPU minutes and 58.3 minutes on eight cores, about 165 minutes on
       two cores against CI's 120.
     - serious
     - Every bench cut toward the CPU budget of the second revision: the divider clocked
       from a copy of the vco's divider buffer, shorter holds and runs with step limits
       of each band or period, edge windows in place of fine steps everywhere, a shorter
       sign run, the flow on one thread, and small wiring capacitors of the extracted vco
       lumped. The loop bench fits only the bands that its calibration visits, the model
       binary is built once by ``make build``, and the transistor runs start the divider's
       counter at its terminal count.
     - The ``times`` sum that ``.ci/run`` prints, recorded in the README with each
       bench's CPU minutes, and ``cpu_budget`` in ``signoff/pending`` while it is over
       150.
   * - H9
     - The whole transistor loop settled near -77 ps against the pfd bench's +7.9 ps and
       was still moving 0.4 to 3.6 ps a cycle over its last five cycles.
     - moderate
     - The offset traced in hand decks to the vco's creep on floating band plates, then the
       pump's own zero-charge error at the loop's code and voltage, and only -5 to -12 ps
       from the divider's real edge. The whole run can start near lock and breaks every
       10 ps around the judged edges.
     - A long run of ``make loop-full`` at tt from near lock with its figures and CPU time
       in ``doc/notes/loop-full-run.md``, and the printed ``quiet_move_ps``,
       ``quiet_mean_ps`` and ``quiet_charge_fc`` (``doc/notes/loop-static-phase-offset.md``).
       The floating band plates stay in ``signoff/pending`` as ``vco_band_plates``.
   * - H5
     - The ring's frequency at a fixed vctrl rose 34 to 40% from -40 to 125 C, because the
       floor copied the beta multiplier's ibias and the tuning nfet's threshold fell 76 mV,
       so a loop calibrated at one end of the range lost its band at the other.
     - serious
     - The tuning current is vctrl over a res_high_po, forced by an amplifier through a pfet
       pass device whose gate is vbp, with no threshold in it; the floor is a 12/4 copy of
       the pump's unit current (a supply-divider voltage over a res_high_po) behind the
       600 kOhm floor filter.
     - The ring bench's ``temp_drift_pct`` (each band at vcal_mid at -40 and 125 C against
       27 C, at the corner's process and supply), and the logic bench's case
       ``drift_fitted`` on the model's tables at tt, -40 and 125 C
       (``doc/notes/vco-tuning-current.md``, ``doc/notes/logic-drift-tables.md``).
   * - H7
     - The ring's phase noise was set by its shared bias (the vbt diode 40/0.3, the bias
       block and the floor filter's resistors), -84.9 dBc/Hz at 1 MHz, and jitter read
       14.3 ps at tt against 12.
     - serious
     - Replica and starving devices of four times the gate area at l = 0.5 um, the floor
       cut to 15 uA behind its filter, the amplifier's input pairs at 40/1 and 20/1, and the
       white part of the bias noise added over the cycle as its flicker is.
     - Row ``jitter`` at every corner (model estimate), with the budget's groups
       ``ring_amp_pct``, ``ring_floor_pct``, ``ring_replica_pct`` and ``ring_stages_pct``
       printed by the model bench.
   * - K1
     - An nfet follower under the replica pfet diode cannot carry vctrl: its drain sits
       at 0.17 to 0.44 V while its source must follow vctrl up to 1.30 V.
     - serious
     - The amplifier drives a pfet pass device, source at vdd and drain on the resistor,
       whose gate is vbp.
     - The ring bench's tuning curves to 1.30 V at 1.71 V (ss_hot), rows
       ``band_slope_cal`` and ``band_top_cal``.
   * - K2
     - The amplifier's and the replicas' poles cost phase at the loop's crossover, with
       under 2 degrees of margin left at ss_hot.
     - serious
     - The replicas' area taken from width at l = 0.5 um, the amplifier's pairs halved and
       its currents doubled so that its loop does not peak; the tuning pole reads 53 to
       101 MHz over the corners, not the plan's 150 MHz, and is measured and counted.
     - Row ``phase_margin`` with the tuning pole measured by the model bench at N = 16's
       lock point and put into the model's vco (``vco_pole_mhz``, ``vco_pole_lag_deg``).
   * - K3
     - The window's 5% search margin and the res_high_po's 8.7% over temperature made a
       hold inside vcal_lo to vcal_hi impossible to meet.
     - moderate
     - The hold is judged inside 0.45 to 1.25 V with the local tuning slope within 1.25:1
       of the calibrated one.
     - The logic bench's case ``drift_fitted`` (calibration at one end, the other end's
       tables, N = 8 and 16) and the ring bench's ``temp_drift_pct``.
   * - K5
     - A few pF on the shared dummy node cuts the kick only 15 to 30 times against the 57
       needed at 20 ps and code 9.
     - moderate
     - One dummy node and follower for each pair, as in H1.
     - The pfd bench's sweep at 0, 20, 50, 100 and 200 ps either side at the loop's code
       of each corner, and rows ``pump_gain_lead`` and ``pump_gain_lag``.
   * - P1
     - The vcal_hi switches barely conducted when slow and cold.
     - serious
     - A follower on C1's node, its input selected.
     - Rows ``preset_hi_settling``, ``preset_lo_settling`` and ``band7_end_count``
       (``doc/notes/preset-vcal-hi-cold.md``).
   * - P2
     - The datasheet left bandwidth undefined, claimed every N at ss_hot, and hid that
       spacing is measured at tt.
     - moderate
     - Bandwidth named open-loop unity gain; tt-only spacing stated.
     - Datasheet sections 1, 3, 5, 9; README section 1.
   * - P3
     - The preset driver's input pair and select gates were nfet_01v8_lvt, kept to the ring
       and prescaler.
     - minor
     - An nfet_01v8 and a pfet_01v8_lvt pair together.
     - ``tests/test_devices.py``; preset bench (``doc/notes/preset-driver-lvt.md``).
   * - P4
     - The datasheet said N = 14 can fail at ss_hot, which its lock table contradicts, and
       gave the spacing rows from one set of draws.
     - moderate
     - Claim withdrawn; the second set of draws stated.
     - Datasheet sections 3.1, 9; README section 1.

1.2 Calibration window of the ring
----------------------------------

Cases S1, F2 and G4 are checked on the extracted vco by the ring bench, which runs the bias
block at the corner, reads vcal_lo, vcal_mid and vcal_hi (3/8, 4/8 and 5/8 of vdd), sweeps
every band at five points in each half window, and prints the least band span
(``cal_span_min``), the worst ratio of largest to smallest local slope inside either half
window (``slope_ratio_max``), band 7 at vcal_hi (``cal_top_mhz``) and band 0 at vcal_lo
(``cal_bottom_mhz``).

The table below gives the figures of the sign-off run of CI recorded in the README (commit
0d0b08e, the second revision of the ring's current with the loop filter's complementary
preset driver), on the extracted vco.

.. list-table::
   :header-rows: 1

   * - Corner
     - cal_span_min (at least 1.31)
     - slope_ratio_max (at most 1.25)
     - cal_top_mhz (at least 842)
     - cal_bottom_mhz (at most 380)
   * - tt
     - 1.327
     - 1.238
     - 1079.6
     - 246.1
   * - ss_hot
     - 1.303 (listed)
     - 1.249
     - 862.4
     - 178.5
   * - ff_cold
     - 1.348
     - 1.186
     - 1387.1
     - 352.1

At the crossings, run outside CI by ``make crossings`` at commit 783e825 on every band of
the extracted vco, the window is missed at ff, 125 C, 1.71 V with low R and C (span 1.288,
slope ratio 1.277) and at ss, 125 C, 1.71 V with low R and C (span 1.219, slope ratio
1.429). These are listed in ``signoff/pending`` (doc/notes/corner-crossings.md, section 0).
