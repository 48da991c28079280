.. ==============================================================================
.. datasheet.rst               Datasheet of the ludlaneclock clock IP
.. ==============================================================================

1. Description
==============

Ludlaneclock is the clock IP of a four-lane serial receiver on SKY130 at 1.8 V. It is an
integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 2P + S, with N from 8 to
16, and gives eight phases 45 degrees apart from 400 to 800 MHz in 50 MHz channels. Each
phase drives one lane's sampler input. The divider is a TSPC pulse-swallow counter around a
dual-modulus 2/3 prescaler. The IP calibrates itself after reset: it searches the vco band,
sets the pump code that holds the loop's open-loop unity-gain frequency near 2.1 MHz, and reports lock and errors
over a two-wire register port.

The blocks are a beta-multiplier bias, a reference receiver, a three-state PFD with a reset
delay and a lock-window flip-flop, a current-steering charge pump with a 6-bit code, cascoded
cells and a dummy node with its own follower for each steering pair, a third-order passive filter of res_high_po and cap_mim_m3_1 with a follower that presets C1's
node to the calibration voltages, a four-stage current-starved differential ring with seven switched band capacitors
on each node, eight phase buffers and a divider buffer, the prescaler and the swallow
counter. The control logic is synthesisable SystemVerilog clocked from the reference.

.. code-block:: text

    refin -- 50 ohm --> refbuf --> pfd -- up/dn --> chargepump --> loopfilter -- vctrl --> vco --> ph[7:0]
                          |         ^   '-- lockwin -> control      ^ code[5:0]  ^ preset, sel    |  ^ band[2:0]
                          |         '---- divclk <-- swallow <-- prescaler <-- clkdiv buffer ------'
                          '-- refclk --> control: two-wire target, registers, sequencer,
    scl, sda, rstn -----------------> band search, pump setting, lock detector
    bias --> pump and vco currents, vcal_lo, vcal_mid, vcal_hi

2. Ports
========

The ports of the IP are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.8 V supply (1.71 to 1.89 V) and ground
   * - refin
     - input
     - 50 MHz reference, driven through 50 ohm
   * - rstn
     - input
     - Asynchronous reset, low active; release is synchronised to the reference
   * - scl, sda
     - input, open drain
     - Two-wire register port, target address 0x52, up to 400 kHz
   * - ph0 to ph7
     - output
     - Eight phases, ph(k) lagging ph0 by 45 k degrees, each loaded by one sampler input
   * - lock
     - output
     - High while the loop is locked

3. Operation
============

3.1 Start-up
------------

After reset release the sequencer holds N = 8, disables the PFD, presets the filter to
vcal_mid and waits 64 reference cycles for the bias and the preset. After a write of start,
a soft reset or an auto-recalibration the bias is already running, so the wait is 32
cycles. The sequencer then searches the band in three counts at vcal_mid (32, 32 and 128
reference cycles), counts the other of bands b and b + 1 (128 cycles), presets the filter
to the end of the window on the target's side, waits 32 cycles and counts there (128
cycles). The target count 16 N must lie between the two 128-cycle counts with a 5% margin,
or the neighbour band on that side is tried once. The pump code is set from the two counts
while the preset moves back towards vcal_mid, then P and S are applied, the preset is
released and the PFD is enabled. Lock is asserted after 32 clean reference cycles and
dropped after 4 bad ones.

The steps and their lengths are listed below. Each count takes about six reference cycles
beyond its window to start and to cross between the clock domains.

.. list-table::
   :header-rows: 1

   * - Step
     - Reference cycles
     - Time (us)
   * - Wait after reset release
     - 64
     - 1.28
   * - Wait after a start
     - 32
     - 0.64
   * - Search counts at vcal_mid
     - 32, 32 and 128
     - 4.20
   * - Count of the other of b and b + 1
     - 128
     - 2.68
   * - Preset to the window's end and end count
     - 32 + 128
     - 3.36
   * - Pump code
     - 8
     - 0.16
   * - Neighbour retry
     - 32 + 128
     - 3.36

A band written to BAND before start, other than its reset value 4, is counted first at
vcal_mid and at the end of its window towards the target, and kept when it passes the same
5% test, so that a recalibration on a known band skips the search. A band that fails the
test is dropped without an error, and the search runs as from reset. With the model at the
typical parameters and N = 16, the bring-up code locked 7.99 us after start from a kept
starting band, 12.18 us after a search, and 18.94 us after a dropped one (band 0).

The times to lock from the model at each corner are given below. N = 16 is timed from reset
release and the other channels from the start write. The retry adds the neighbour's end
count and settles more slowly, because the model bench forces it by stepping the vco after
the search. At ss_hot the accepted ranges of bands 6 and 7 do not meet (band_span_cal), but
no channel falls between them.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_hot
     - ff_cold
   * - Lock, N = 8 to 16 (us)
     - 12.58 to 13.00
     - 10.85 to 16.80
     - 12.38 to 13.07
   * - Lock after a forced neighbour retry (us)
     - 16.76
     - 16.90
     - 17.48

The lock times come from the model bench of the CI run of commit 0d0b08e, whose pump
delivers the charge per cycle fitted to the transistor PFD and pump
(``doc/notes/model-pump-charge.md``), and the kept, searched and dropped starting bands from
the bring-up bench run on this sequence (``doc/notes/logic-lock-time.md``). Sections 3.2,
3.3 and 5 to 8 come from the same CI run.

3.2 Calibration results
-----------------------

The band and pump code that the logic chose at N = 16, and the lock voltage and tuning slope
of the loop bench's fit, are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Pump code
     - Lock vctrl (V)
     - Kvco (MHz/V)
   * - tt
     - 6
     - 19
     - 0.8632
     - 539.5
   * - ss_hot
     - 7
     - 30
     - 0.8845
     - 477.4
   * - ff_cold
     - 4
     - 17
     - 0.9345
     - 547.1

3.3 Loop filter
---------------

The loop filter is a third-order passive network of res_high_po and cap_mim_m3_1. R1 and C1
in series from the pump output to vss set the zero, C2 on the pump output takes the ripple,
and R3 with C3 forms the third pole, whose capacitance includes the vco's vctrl input of
about 0.19 pF. The pump code is set by the logic as round(G N / d) with G = 48, where d is
the count difference across the calibration window, so that the open-loop unity-gain
bandwidth stays inside 1.5 to 3 MHz over the channels and corners. The loop filter's preset
is a follower whose output is C1's node, on only while preset is high, with the chosen
calibration voltage at its input. An nfet_01v8 input pair serves the upper half of the
window and a pfet_01v8_lvt pair the lower half, and both conduct near vcal_mid. The
elements are listed below.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Drawn size (um)
   * - R1
     - 14 kOhm
     - w 0.69, l 28.61
   * - C1
     - 35 pF
     - five plates of 59.01 x 59.01
   * - C2
     - 0.5 pF
     - 15.66 x 15.66
   * - R3
     - 8 kOhm
     - w 0.69, l 15.87
   * - C3
     - 0.08 pF drawn, about 0.27 pF with the vco input
     - 6.20 x 6.20

At tt the zero lies near 325 kHz, the pole of R1 with C2 and C3 near 14.8 MHz and the R3 C3
pole near 72 MHz. The MIM plates cover 17,695 um2 and the resistors 30.7 um2, against
14,212 and 42.4 um2 for the former filter (R1 22 kOhm, C1 28 pF), which gave 56.71 degrees
of margin at ss_hot in the CI run of f7ecccc.

The model bench's figures for the present filter and G are given below, from the CI run of
commit 0d0b08e. The margin includes the PFD's sampling lag of half a reference period.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Open-loop unity-gain bandwidth, N = 8 to 16 (MHz)
     - 2.012 (N = 14) to 2.329
     - 2.046 to 2.519 (N = 11)
     - 2.009 to 2.388
   * - Least phase margin (deg)
     - 61.72 (N = 12)
     - 58.06 (N = 11)
     - 61.86 (N = 14)
   * - Pump codes, N = 8 to 16
     - 15 to 23
     - 17 to 30
     - 15 to 23
   * - Jitter estimate at N = 16 (ps)
     - 7.507
     - 6.013
     - 7.080
   * - Preset settling from 0.40 V to vcal_mid, pump bench (us)
     - 0.138
     - 0.137
     - 0.110
   * - Preset from vcal_mid to vcal_hi, and to vcal_lo, preset bench (us)
     - 0.079, 0.080
     - 0.115, 0.117
     - 0.056, 0.058

4. Registers
============

The two-wire target answers at address 0x52 with a pointer byte first, which advances after
each data byte. Registers are 8 bits wide.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Contents
     - Reset
   * - 0x00
     - CTRL
     - bit 0 start, bit 1 auto-recalibrate, bit 2 force band, bit 3 soft reset (start and
       soft reset read 0)
     - 0x00
   * - 0x01
     - DIVP
     - P, 4 to 8, applied at start
     - 0x08
   * - 0x02
     - DIVS
     - S, 0 to P - 1, applied at start
     - 0x00
   * - 0x03
     - BAND
     - written: starting band, or the band for force band; read: band applied
     - 0x04
   * - 0x04
     - PUMP
     - written: code for force band; read: code applied
     - written 0x0B
   * - 0x05
     - STATUS
     - bit 0 lock, bit 1 calibration done, bit 2 error, bit 3 loss of lock (sticky, write 1
       to clear), bits 6:4 error code, bit 7 busy
     - 0x00
   * - 0x06, 0x07
     - COUNT
     - last frequency count, low and high byte
     - 0x0000
   * - 0x0F
     - ID
     - 0xC1
     - 0xC1

The error codes are listed below. The loop is never released on a band after an error.

.. list-table::
   :header-rows: 1

   * - Code
     - Meaning
   * - 1
     - Illegal P, S or N (P 4 to 8, S below P, 2P + S at most 16)
   * - 2
     - Search outside every band
   * - 3
     - Gain out of range: the pump code rounds to 0 or above 63
   * - 4
     - No divclk: a count does not end within twice its window
   * - 5
     - Retry failed: the neighbour band fails the window test too

5. Characteristics
==================

Every figure below was printed by the CI run of commit 0d0b08e (``.ci/run``, ``signoff run``
on each configuration in ``signoff/``) on a clean clone with an empty HOME. The vco is the extracted netlist of its drawn layout
(capacitance only) in every bench that holds it, and the other blocks are schematics with
junction areas and estimated wire loads. The model rows come from the real-number model
around the unchanged logic, fitted at the same corner. The jitter is a model estimate from
.noise and the ring's impulse sensitivity, with the reference's floor assumed at
-145 dBc/Hz. The loop rows come from the settling run (transistor bias, receiver, PFD, pump
and filter around a fitted vco and divider) or from the transistor cycles (every block as
transistors). bandwidth_low and bandwidth_high are the open-loop unity-gain bandwidth. A
row marked listed is open in ``signoff/pending`` with its reason. The corners are tt (1.80 V, 27 C), ss_hot (ss, 1.71 V, 125 C, high R and C) and ff_cold (ff,
1.89 V, -40 C, low R and C).

.. rows begin
..
   Written by doc/rows.py from the CI run of commit 0d0b08e; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Source
     - Status
   * - range_low (MHz)
     - at most 400
     - 161.6
     - 122.5
     - 223.1
     - extracted vco, ring bench
     - met
   * - range_high (MHz)
     - at least 800
     - 1158.7
     - 933.3
     - 1460.2
     - extracted vco, ring bench
     - met
   * - band_overlap (%)
     - at least 10
     - 83.3
     - 76.4
     - 85.8
     - extracted vco, ring bench
     - met
   * - spacing_400 (deg)
     - at most 3
     - 2.038 (tt sample 2, worst of 20)
     -
     -
     - extracted vco, phases bench
     - met
   * - spacing_800 (deg)
     - at most 3
     - 3.026 (tt sample 19, worst of 20)
     -
     -
     - extracted vco, phases bench
     - open, listed
   * - divider_count
     - at most 0
     - 0
     - 0
     - 0
     - extracted vco and schematic divider, divider bench
     - met
   * - bias_startup (us)
     - at most 5
     - 0.209
     - 0.265
     - 0.16
     - schematic, bias bench
     - met
   * - bandwidth_low (MHz)
     - at least 1.5
     - 2.012
     - 2.046
     - 2.009
     - model, model bench
     - met
   * - bandwidth_high (MHz)
     - at most 3
     - 2.329
     - 2.519
     - 2.388
     - model, model bench
     - met
   * - phase_margin (deg)
     - at least 55
     - 61.72
     - 58.06
     - 61.86
     - model, model bench
     - met
   * - lock_time (us)
     - at most 25
     - 16.76
     - 16.9
     - 17.48
     - model, model bench
     - met
   * - model_assertions
     - at most 0
     - 0
     - 0
     - 0
     - model, model bench
     - met
   * - jitter (ps)
     - at most 12
     - 7.507
     - 6.013
     - 7.08
     - model estimate, model bench
     - met
   * - jitter_stretch (ps)
     - at most 9
     - 7.507
     - 6.013
     - 7.08
     - model estimate, model bench
     - stretch, met
   * - lock_typical (ps)
     - at most 20
     - 0.07479
     -
     -
     - settling run with extracted-vco fit, loop bench
     - met
   * - lock_corners (ps)
     - at most 20
     - 0.07479
     - 7.168
     - 0.008377
     - settling run with extracted-vco fit, loop bench
     - met
   * - settle (ps)
     - at most 5
     - 0.2049
     - 0.08786
     - 0.01192
     - settling run with extracted-vco fit, loop bench
     - met
   * - transistor_cycles
     - at most 0
     - 0
     - 0
     - 0
     - transistors with extracted vco, loop bench cycles
     - met
   * - phase_step (ps)
     - at least 1000
     - 1914
     - 1854
     - 1960
     - settling run with extracted-vco fit, loop bench
     - met
   * - lock_window
     - at most 0
     - 0
     - 0
     - 0
     - settling run with extracted-vco fit, loop bench
     - met
   * - spur (dBc)
     - at most -35
     - -44.04
     - -36.09
     - -56
     - transistors with extracted vco, loop bench cycles
     - met
   * - spur_stretch (dBc)
     - at most -45
     - -44.04
     - -36.09
     - -56
     - transistors with extracted vco, loop bench cycles
     - stretch, missed
   * - power (mW)
     - at most 14
     - 13.62
     -
     -
     - transistors with extracted vco, loop bench cycles
     - met
   * - model_agreement (%)
     - at most 20
     - 1.507
     - 5.319
     - 2.139
     - model against settling run, loop bench
     - met
   * - logic_failures
     - at most 0
     - 0
     -
     -
     - model and Icarus, logic bench
     - met
   * - logic_cases
     - at least 10
     - 24
     -
     -
     - model and Icarus, logic bench
     - met
   * - logic_reset
     - at most 0
     - 0
     -
     -
     - model and Icarus, logic bench
     - met
   * - bringup
     - at most 0
     - 0
     -
     -
     - model through Verilator, bringup bench
     - met
   * - setup_slack (ns)
     - at least 0
     - 0.7941
     -
     -
     - routed logic, flow bench
     - met
   * - hold_slack (ns)
     - at least 0
     - 0.1388
     -
     -
     - routed logic, flow bench
     - met
   * - route_violations
     - at most 0
     - 0
     -
     -
     - routed logic, flow bench
     - met
   * - band_span_cal
     - at least 1.31
     - 1.327
     - 1.303
     - 1.348
     - extracted vco, ring bench
     - open, listed
   * - band_slope_cal
     - at most 1.25
     - 1.238
     - 1.249
     - 1.186
     - extracted vco, ring bench
     - met
   * - band_top_cal (MHz)
     - at least 842
     - 1079.6
     - 862.4
     - 1387.1
     - extracted vco, ring bench
     - met
   * - band_bottom_cal (MHz)
     - at most 380
     - 246.1
     - 178.5
     - 352.1
     - extracted vco, ring bench
     - met
   * - pfd_late
     - at least 5
     - 5
     - 5
     - 5
     - schematic, pfd bench
     - met
   * - pfd_early
     - at least 5
     - 5
     - 5
     - 5
     - schematic, pfd bench
     - met
   * - pfd_locked
     - at most 0
     - 0
     - 0
     - 0
     - schematic, pfd bench
     - met
   * - pfd_disabled
     - at most 0
     - 0
     - 0
     - 0
     - schematic, pfd bench
     - met
   * - pfd_dead_zone (ps)
     - at least 300
     - 448.4
     - 609.9
     - 356.2
     - schematic, pfd bench
     - met
   * - pfd_pair_skew (ps)
     - at most 50
     - 24.26
     - 40.46
     - 19.32
     - schematic, pfd bench
     - met
   * - pfd_gain (%)
     - -5 to 5
     - -0.8443
     - -1.029
     - -0.9439
     - schematic, pfd bench
     - met
   * - pfd_offset (ps)
     - -20 to 20
     - 4.122
     - 12.69
     - -5.716
     - schematic, pfd bench
     - met
   * - pump_gain_lead (%)
     - -10 to 10
     - -3.333
     - -2.563
     - -3.983
     - schematic, pfd bench
     - met
   * - pump_gain_lag (%)
     - -10 to 10
     - -5.803
     - 3.453
     - -7.745
     - schematic, pfd bench
     - met
   * - loop_code_match
     - 0 to 0
     - 0
     - 0
     - 0
     - model, model bench
     - met
   * - pump_mismatch (%)
     - at most 10
     - 1.849
     - 1.443
     - 3.153
     - schematic, pump bench
     - met
   * - pump_leakage (nA)
     - at most 10
     - 0.0011
     - 0.0202
     - 0.0013
     - schematic, pump bench
     - met
   * - preset_settling (us)
     - at most 1
     - 0.1383
     - 0.1373
     - 0.1098
     - schematic, pump bench
     - met
   * - preset_hi_settling (us)
     - at most 0.64
     - 0.0793
     - 0.1146
     - 0.0557
     - schematic filter and extracted vco, preset bench
     - met
   * - preset_lo_settling (us)
     - at most 0.64
     - 0.0804
     - 0.1174
     - 0.0582
     - schematic filter and extracted vco, preset bench
     - met
   * - band7_end_count
     - at least 272.7
     - 346.6
     - 278.09
     - 443.59
     - schematic filter and extracted vco, preset bench
     - met

.. rows end

6. Routed logic
===============

The control logic is routed through the kit's stock OpenROAD flow (sky130hd) by
``flow/flow.py`` and timed with OpenSTA at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty views, one at a time, on the extracted parasitics with a 5% derate. The kit
has no standard-cell view at 1.71 V or 125 C, so these two views, outside the supply range
on either side, stand for the corners. The results of the flow bench in the CI run are listed
below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - Setup slack, worst of slow and fast
     - 0.7941 ns (slow corner)
   * - Hold slack, worst of slow and fast
     - 0.1388 ns (fast corner)
   * - Router DRC markers and antenna violations
     - 0
   * - Cells (fill and well taps aside), cell area
     - 2032 cells, 17,612 um2
   * - Die
     - 233.34 by 233.34 um, 33.4% of the core in cells

7. Drawn vco
============

The vco is drawn by ``layout/vco.py`` and signed off in ``signoff/vco.toml``. The results of
the same CI run are listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - Size
     - 216.2 by 295.6 um, 63,905 um2 by signoff's count
   * - drc (KLayout deck and Magic full rules)
     - 0 errors
   * - lvs
     - matched
   * - pex (capacitance only)
     - passed; the wiring total was not read for this run
   * - fmax_drawn, band 7 at vctrl 1.30 V (at least 800 MHz)
     - 1165.3 (tt), 946.5 (ss_hot), 1462.9 (ff_cold) MHz
   * - layout fault vco_layout_swapped_buffer
     - caught by lvs

8. Plots
========

The plots below come from the bench runs of the same CI run at tt.

.. list-table::
   :header-rows: 1

   * - Plot
     - Contents
     - Source
   * - ``plots/tuning.png``
     - Tuning curves of the eight bands
     - extracted vco, ring bench
   * - ``plots/lock.png``
     - Phase error and vctrl of the settling run
     - settling run, loop bench
   * - ``plots/loop_gain.png``
     - Open-loop gain at N = 8 and 16 with the chosen band and code
     - model, model bench
   * - ``plots/phase_noise.png``
     - Phase noise by source, an estimate
     - model estimate, model bench
   * - ``plots/layout.png``
     - Layout of the vco
     - ``layout/vco.py``

9. Limitations
==============

The rows that are not met and the parts not finished are listed in ``signoff/pending`` with
their figures and reasons. In brief:

- spacing_800 reads 3.026 degrees in one sample of 20 at tt against 3, and band 7's span at
  ss_hot reads 1.303 against the project's 1.31 (``doc/notes/vco-tuning-current.md``).
  spacing_400 and spacing_800 are measured at tt only; at ss_hot a sample at 800 MHz also
  exceeds 3 degrees. On another set of 20 draws (CI run of 8d2e143) spacing_400 read 3.069
  degrees and spacing_800 4.275. At ss_hot the accepted ranges of bands 6 and 7 do not meet
  (band_span_cal), but no channel falls between them.
- The jitter estimate is a model estimate; it meets 12 ps and the stretch figure of 9 ps at
  every corner (7.507 ps at tt). The reference spur misses its stretch figure of -45 dBc at
  ss_hot (-36.09 dBc) and tt (-44.04 dBc).
- At the crossing ss_cold band 7's end count at N = 16 reads 270.27 against the 270 that the
  channel needs and the row's 272.7 (1% margin); N = 16 is accepted there with 0.10%.
- The logic bench's case ``band_too_fast`` reads three model assertions beyond the one its
  16% vco step allows, while lock is still high, and is a listed miss of that bench
  (``doc/notes/logic-band-too-fast.md``); its case ``gain_range``, whose fixed push no
  longer takes the count difference under 2 G N on the wider bands, is a listed miss beside
  ``gain_range_target``, which passes.
- At the crossings outside CI (``make crossings``, ``doc/notes/corner-crossings.md``) band
  7's span and slope ratio miss at 125 C with low R and C, the divider's low probe fails at
  ff, 125 C, 1.71 V, and the PFD and pump are not measured there.
- The tuning pole reads 53 to 101 MHz against the plan's 150 MHz and is counted in the
  model's loop phase.
- The CI run of commit 0d0b08e took 25.1 minutes on eight cores and 126.8 CPU minutes (the
  run of f1f4ab8, with the same row figures, 26.8 and 125.2), inside
  the 30 minutes and 150 CPU minutes aimed at, but the ring and model benches are
  over their lines of the CPU budget, and the same ring took 242.0 CPU minutes on a busier
  machine in an earlier run (README, section 5).