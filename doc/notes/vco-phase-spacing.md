# vco phase spacing

## 1. Design

The phases bench biases the vco from the bias block, loads ph0 to ph7 with one sampler load
each and clkdiv with 10 fF, and tunes the ring to within 3% of 400 and 800 MHz at the corner
and sample. Each run holds one band and vctrl for 12 periods of the target. A spacing is the
mean delay from a rising mid-supply crossing of phk to the next one of phk+1 over periods 7
to 10, as a share of the period, and the figure is the worst distance from 45 degrees over
the eight adjacent pairs. The same figure from falling crossings is printed as
fall_spacing_400_deg and fall_spacing_800_deg. At a step limit of 1/200 of the period, a
halved step moved no spacing by more than 0.011 degree (0.08 ps at 400 MHz and 0.01 ps at
800 MHz, sample 1 at tt).

## 2. Spacing without mismatch

The first run of this kind was made with nominal devices at tt, band 6 and vctrl 0.92 V
(804 MHz), on an earlier ring. It measured the adjacent spacings below after 36 ns of a
44 ns transient with a 2 ps step limit.

| ph0-ph1 | ph1-ph2 | ph2-ph3 | ph3-ph4 | ph4-ph5 | ph5-ph6 | ph6-ph7 | ph7-ph0 |
|---|---|---|---|---|---|---|---|
| 45.1 | 44.6 | 45.0 | 45.8 | 44.9 | 45.4 | 45.1 | 44.2 |

The spread stayed the same with a 15 ps step limit, with the ring started from a latched
state or from the kick on ring node 0, with clkdiv loaded by a copy of the prescaler input
instead of 10 fF, and with the first buffer nfet widened from 0.5 to 0.8 um.

The present ring, nominal at tt, reads a worst error of 0.07 degree at 400 MHz (band 1, one
capacitor of each node switched out) and 0.70 degree at 800 MHz (band 5, five switched out).
Band 0, which switches every capacitor in, reads 45.00 degrees within 0.01 over 20 cycles.
Band 7, which switches every capacitor out, reads 43.8 to 46.2 degrees after 25 ns and is
still drifting toward 45. The error grows with the number of capacitors switched out and
moves with time, which points to the floating bottom plates described in the note on the
lock voltage offset. A plate that is switched out starts from the state that the ring's
start-up kick leaves on its node, so the eight nodes are likely to carry unequal junction
loads until the plates have settled. The bench reads periods 7 to 10, so its figure at
800 MHz can hold up to about 0.7 degree of this start-up error.

## 3. Failure

The 20 samples of the mismatch run at tt on the schematic gave the figures below. First MHz
is the frequency of the sample's first run at band 5 and 0.93 V, and Runs counts the runs
that the search needed, which was the same at both frequencies.

| Sample | spacing_400_deg | spacing_800_deg | fall_spacing_400_deg | fall_spacing_800_deg | First MHz | Runs |
|---|---|---|---|---|---|---|
| 1 | 10.72 | 13.34 | 3.27 | 4.00 | 795.0 | 1 |
| 2 | 6.29 | 8.76 | 4.05 | 5.03 | 747.7 | 2 |
| 3 | 8.83 | 11.27 | 6.07 | 7.59 | 766.2 | 2 |
| 4 | 3.66 | 4.46 | 2.27 | 3.99 | 750.8 | 2 |
| 5 | 7.37 | 8.87 | 5.38 | 6.90 | 799.5 | 1 |
| 6 | 8.84 | 11.29 | 5.00 | 6.05 | 785.5 | 1 |
| 7 | 9.46 | 12.27 | 2.46 | 3.37 | 843.4 | 2 |
| 8 | 6.03 | 7.43 | 4.22 | 5.75 | 784.3 | 1 |
| 9 | 5.30 | 7.15 | 4.20 | 5.11 | 797.8 | 1 |
| 10 | 5.80 | 7.04 | 2.31 | 2.66 | 779.9 | 1 |
| 11 | 6.07 | 6.37 | 1.96 | 2.42 | 774.5 | 2 |
| 12 | 4.45 | 5.81 | 4.02 | 5.59 | 751.0 | 2 |
| 13 | 8.29 | 9.24 | 3.50 | 3.54 | 774.7 | 2 |
| 14 | 5.37 | 7.13 | 2.18 | 3.31 | 813.3 | 1 |
| 15 | 9.40 | 11.48 | 3.20 | 3.65 | 804.8 | 1 |
| 16 | 10.64 | 12.89 | 3.14 | 3.24 | 785.1 | 1 |
| 17 | 2.38 | 2.86 | 2.27 | 3.40 | 802.7 | 1 |
| 18 | 6.26 | 7.41 | 2.97 | 3.45 | 832.2 | 2 |
| 19 | 6.63 | 8.75 | 1.29 | 1.93 | 834.2 | 2 |
| 20 | 7.24 | 9.61 | 1.60 | 2.77 | 845.1 | 2 |

Only sample 17 is inside 3 degrees, and the worst figures are 10.72 degrees at 400 MHz and
13.34 degrees at 800 MHz, both from sample 1. Two samples at ss_hot read 11.79 and 6.78
degrees at 400 MHz and 16.35 and 9.81 degrees at 800 MHz.

## 4. Cause

The mismatch was removed from one group of devices at a time, in scratch copies of the
netlist whose devices of that group use a copy of the kit subcircuit with the mismatch term
multiplied by zero. Every other device keeps its draw (see the note on rerunning a phases
deck). The table gives the worst rising-edge error at 800 MHz at the phase outputs and at the
ring nodes n0 to n7, for samples 1 and 3.

| Mismatch removed from | ph, sample 1 | ph, sample 3 | Ring nodes, sample 1 | Ring nodes, sample 3 |
|---|---|---|---|---|
| nothing | 13.34 | 11.27 | 3.54 | 5.37 |
| phase, divider and dummy buffers, dummy loads | 3.17 | 4.90 | 3.53 | 5.37 |
| first inverter of every buffer (XMp1, XMn1) | 3.04 | 5.22 | 3.53 | 5.37 |
| ring inverters (XMpa, XMna, XMpb, XMnb) | 13.61 | 11.47 | 3.18 | 5.18 |
| latches (XMla, XMlna, XMlb, XMlnb) | 13.47 | 11.02 | 3.70 | 5.21 |
| band switches | 13.34 | 11.28 | 3.52 | 5.35 |
| starving devices (XMhead, XMtail) | 11.55 | 6.43 | 0.96 | 0.99 |
| every device of the ring stages | 11.46 | 6.53 | 0.48 | 0.43 |
| all of the groups above | 0.70 | not run | 0.51 | not run |

Two groups set the error. The larger is the first inverter of the buffers. The kit scales
the threshold mismatch of nfet_01v8 by its width and length terms as well as by the area,
which gives a sigma of about 44 mV for XMn1 (0.5/0.15) and 15 mV for XMp1 (1/0.15). This
inverter takes about 100 ps to pull mid down from a ring edge of 6.4 V/ns, so its mismatch
moves the rising edge of a phase by tens of picoseconds. In sample 1 it took 136 ps in the
ph7 buffer and 96 to 107 ps in the others. The second group is the starving devices of the
ring stages. Their sigma is only about 1.3 mV (XMhead 66/0.3, XMtail 30/0.3), but they set
each stage's current, and removing their mismatch cut the ring nodes' error from 3.5 and
5.4 degrees to about 1 degree. The ring inverters, latches and band switches each matter
little on their own.

## 5. Changes run

The changes below were run in scratch copies of the netlist only, and none is made in
analog/vco.sp. The spacing figures are the phases bench's over the seeds named, and the
ring figures come from the ring bench's own code at ss_hot on the same copy. The ring rows
need band_top_cal at 1053 MHz or more and band_slope_cal at 1.25 or less.

| Change | Worst at 400 MHz | Worst at 800 MHz | band_top_cal at ss_hot (MHz) | band_slope_cal at ss_hot |
|---|---|---|---|---|
| none | 10.72 (20 seeds) | 13.34 (20 seeds) | 1130.5 | 1.183 |
| A: XMp1 4/0.15 and XMn1 2/0.15 in every buffer | not run | not run | 848.8 | 1.162 |
| B: XMhead 132/0.6, XMtail 60/0.6, XMpdiode and XMpcopy 44/0.6, XMndiode 20/0.6 | not run | not run | 1388.7 | 2.177 |
| B with XMp1 2/0.15 and XMn1 1/0.15 | 3.61 (seeds 1 to 4) | 4.38 (seeds 1 to 4) | not run | not run |
| A and B | 2.57 (20 seeds) | 2.91 (20 seeds) | 1035.6 | 1.939 |
| A in the phase buffers only, XMhead 100/0.6, XMtail 45/0.6, replicas as B | not run | not run | 991.7 | 1.570 |

A and B together meet 3 degrees in every sample, with 0.09 degree to spare at 800 MHz, and
their worst falling-edge figure is 4.13 degrees. They miss both ring rows at ss_hot. The
larger first inverter raises the buffer's input gate area from 0.23 to 0.90 um2, and every
ring node carries two buffers, so A alone slows band 7 by a quarter. The longer starving
devices of B run the ring faster but bend the tuning curves, and the last change, which
keeps the small buffer for the divider and dummies and narrows the starving devices again,
still misses both rows (band_slope_cal is 1.391 at tt as well).

Tying the head and tail nodes of the four stages together cut the ring-node error at
800 MHz to 0.72 to 1.47 degrees (seeds 1 to 4, present buffers). The ring then ran about
1.9 times as fast at a given band and vctrl, and band 0 ran 442 MHz at 0.445 V, so the band
plan would have to be drawn again.

The proposed direction for analog/vco.sp is therefore a phase buffer whose first inverter
matches well without loading the ring node (its nfet sets the rising edge), starving
devices of longer length with the tuning branch set again for the slope rows, and a defined
bottom plate for the switched-out capacitors, which removes the start-up error of section 2.

## 6. Second revision

Sections 2 to 5 were run on the old ring of one times the present size. The ring has since
been made four times stronger against the drawn wire load (see the note on the wire load of
the drawn ring), and its starving devices already have four times the old area. The phases
bench was run on the extracted vco with four samples at tt before any change of this
revision, and read 6.09 to 12.68 degrees at 400 MHz and 8.14 to 18.25 degrees at 800 MHz.

The first inverter of all sixteen buffers is now XMp1 4/0.15 and XMn1 2/0.15, so every ring
node still carries one phase buffer and one divider or dummy buffer of the same size. On
the four-times ring this is about the relative load that the old buffer was on the old
ring. It slowed band 7 at vctrl 1.30 V in the osc bench at ss_hot from 974.8 to 911.4 MHz,
and the ring bench then read band 7 at vcal_hi at 802.3 MHz against the 842 MHz of row
band_top_cal. A fifth degeneration resistor (XRdeg5) raises the tuning current above the
knee and gives that band back. In a scratch run of band 7 alone at ss_hot it read 855.0 MHz
at vcal_hi, with a largest to smallest slope of about 1.18 in the upper half of the window,
while a sixth resistor gave 898.4 MHz and about 1.30.

The phases bench on the extracted vco with the new buffers (four degeneration resistors)
read the figures below at tt.

| Sample | spacing_400_deg | spacing_800_deg | fall_spacing_400_deg | fall_spacing_800_deg |
|---|---|---|---|---|
| 1 | 3.555 | 5.079 | 2.547 | 2.994 |
| 2 | 2.654 | 3.646 | 3.610 | 4.922 |
| 3 | 2.409 | 3.237 | 4.292 | 5.798 |
| 4 | 1.524 | 2.891 | 3.238 | 4.669 |

The phases bench with 20 samples at tt on the extracted vco of this revision (five
degeneration resistors) measured 12 samples, given below. The other 8 (samples 2, 3, 4, 6,
8, 12, 13 and 16) stopped in the bench's search for 800 MHz, whose three runs ended at band
7 between 0.841 and 0.867 V and 764.0 to 766.9 MHz, outside its 3% window. The ring bench
puts 800 MHz at band 7 and 0.867 V at tt, so the three runs of the search are too few for
the steeper tuning curve, and these samples have no figure. The samples that were measured
reached 800 MHz in band 6.

| Sample | spacing_400_deg | spacing_800_deg | fall_spacing_400_deg | fall_spacing_800_deg |
|---|---|---|---|---|
| 1 | 2.051 | 2.570 | 3.059 | 4.532 |
| 5 | 2.564 | 4.178 | 3.184 | 4.057 |
| 7 | 2.052 | 2.461 | 1.732 | 2.441 |
| 9 | 2.900 | 4.184 | 2.151 | 3.332 |
| 10 | 3.050 | 4.551 | 2.312 | 3.325 |
| 11 | 1.933 | 2.880 | 3.419 | 4.850 |
| 14 | 1.717 | 1.998 | 2.736 | 3.743 |
| 15 | 1.407 | 2.275 | 2.477 | 3.886 |
| 17 | 2.241 | 3.085 | 4.387 | 5.875 |
| 18 | 2.688 | 4.079 | 2.432 | 3.212 |
| 19 | 2.147 | 3.473 | 2.474 | 3.686 |
| 20 | 2.110 | 2.852 | 2.638 | 3.991 |

The larger first inverter cut the worst figure by about four times, but 1 of the 12 samples
misses 3 degrees at 400 MHz (3.050) and 7 of them at 800 MHz (worst 4.551, sample 10). The
error that is left is likely the current mismatch of the starving devices, which section 4
found to set about 1 degree at the ring nodes of the old ring, together with the start-up
error of the floating plates of section 2, since 800 MHz falls in band 6 or 7 with six or
seven capacitors of each node switched out. Neither was isolated on this ring.

The bench's search now starts at band 1, 0.89 V for 400 MHz and band 7, 0.86 V for 800 MHz,
and may take five runs. In the CI run of commit 923b930, on the final design (floor device
95/2), every one of the 20 samples at tt was measured, in two runs at 400 MHz and two or
three at 800 MHz, for 54.3 CPU minutes in all. The worst figures were 3.810 degrees at
400 MHz and 5.671 degrees at 800 MHz, both from sample 16. 2 of 20 samples miss 3 degrees at
400 MHz and 15 of 20 at 800 MHz.

## 7. Third revision

The run of commit df3e495 (20 samples at tt on the extracted vco) read 3.95 degrees at
400 MHz (sample 9) and 5.33 degrees at 800 MHz (sample 18), with 3 and 14 samples outside
3 degrees. The decks of samples 9 and 18 were run again with the mismatch removed from one
group at a time, by the method of the note on rerunning a phases deck. A group was picked in
the merged extracted netlist by its nets: the starving devices by a gate on vbp or vbt and a
head or tail node, the first inverter of the phase buffers by a ring node gate and a middle
node of a phase buffer, and so on. The table gives the worst rising-edge error in degrees at
the phase outputs, with that of the ring nodes at 800 MHz in parentheses.

| Mismatch removed from | Sample 9, 400 MHz | Sample 9, 800 MHz | Sample 18, 400 MHz | Sample 18, 800 MHz |
|---|---|---|---|---|
| nothing | 3.95 | 5.32 (2.55) | 3.48 | 5.33 (2.29) |
| starving devices | 3.10 | 4.13 (1.31) | 2.83 | 4.50 (1.27) |
| first inverter of the phase buffers | 2.13 | 3.27 (2.59) | 2.68 | 4.44 (2.30) |
| first inverter of the divider and dummy buffers | 3.97 | 5.35 (2.58) | 3.47 | 5.35 (2.33) |
| second inverter of every buffer | 3.61 | 4.66 (2.55) | 3.19 | 4.78 (2.29) |
| ring inverters and latches | 3.43 | 4.50 (1.91) | 3.44 | 5.15 (1.60) |
| band switches | 3.95 | 5.32 (2.55) | 3.47 | 5.34 (2.29) |
| replica diodes (XMpdiode, XMpcopy, XMndiode) | 3.93 | 5.32 (2.54) | 3.45 | 5.26 (2.33) |
| every device of the vco | 1.69 | 2.88 (0.82) | 1.65 | 2.78 (0.83) |

With no mismatch at all, 2.8 degrees remained at 800 MHz and 1.7 at 400 MHz. The same deck
with nominal devices (band 6, 0.905 V) read 2.86 degrees after 7.5 ns, 2.79 after 35 ns,
2.76 after 71 ns and 2.73 after 135 ns, while the ring rose from 809.8 to 811.4 MHz. The
floating plates of the switched-out band capacitors therefore move the spacing by about
0.13 degree in 135 ns, and the nominal error came from the layout, which drew the b-half
phase buffers slower than the a half (see the note on the symmetry of the phase buffers).
Of the mismatch, the first inverter of the phase buffers and the starving devices set most
of the error, and the divider and dummy buffers, band switches and replica diodes almost
none.

Three changes were made in a candidate vco:

- Each slice draws its b half as the mirror of its a half, which cut the nominal error to
  0.95 degree at 800 MHz and 0.51 degree at 400 MHz.
- The first nfet of the phase buffers (XMn1) is 6/0.15 in a new subcircuit
  vco_phase_buffer, and that of the divider and dummy buffers is 2/0.15, so every ring node
  keeps 8 um of nfet gate as with two buffers of 4/0.15.
- The vbt branch and the floor filter were changed for noise (see the note on the ring's
  shared bias).

With the first nfet of all sixteen buffers at 4/0.15 (commit 9c84215), the phases bench
with 20 samples at tt read 2.430 degrees at 400 MHz (sample 9) and 3.122 degrees at 800 MHz
(sample 9, the only sample outside), in 10.75 CPU minutes. In scratch runs of the three
worst samples at 800 MHz, a 6/0.15 nfet in all sixteen buffers read 2.85, 2.66 and 2.40
degrees against 3.12, 2.83 and 2.71, but ran the ring 3% slower. The split sizes give the
phase buffers that nfet at the ring load of 4/0.15.

The phases bench with 20 samples at tt on the extracted candidate of commit 4f595d2 gave
the figures below, in 10.3 CPU minutes. 400 MHz was reached in band 0 (16 samples) or band 1,
and 800 MHz in band 6 (19 samples) or band 7, in one to three runs.

| Sample | spacing_400_deg | fall_spacing_400_deg | spacing_800_deg | fall_spacing_800_deg |
|---|---|---|---|---|
| 1 | 0.777 | 1.642 | 1.075 | 2.188 |
| 2 | 0.721 | 1.862 | 1.530 | 2.804 |
| 3 | 1.001 | 1.455 | 1.480 | 1.784 |
| 4 | 1.669 | 2.755 | 2.427 | 3.781 |
| 5 | 1.010 | 0.792 | 1.722 | 1.138 |
| 6 | 1.479 | 2.046 | 2.062 | 2.467 |
| 7 | 0.847 | 1.231 | 1.321 | 1.765 |
| 8 | 0.437 | 0.781 | 0.725 | 1.414 |
| 9 | 1.090 | 3.245 | 1.754 | 4.405 |
| 10 | 1.293 | 2.607 | 2.192 | 3.892 |
| 11 | 1.665 | 3.445 | 2.297 | 4.725 |
| 12 | 0.741 | 1.346 | 1.012 | 1.914 |
| 13 | 1.052 | 1.934 | 1.469 | 2.732 |
| 14 | 1.270 | 2.036 | 2.011 | 2.601 |
| 15 | 1.861 | 1.505 | 2.888 | 2.198 |
| 16 | 1.210 | 0.574 | 1.254 | 1.178 |
| 17 | 0.563 | 1.155 | 1.183 | 1.627 |
| 18 | 1.595 | 2.657 | 2.186 | 3.833 |
| 19 | 1.540 | 2.076 | 2.121 | 3.164 |
| 20 | 1.060 | 1.591 | 1.643 | 2.051 |

Every sample is inside 3 degrees on rising edges. The worst figures are 1.861 degrees at
400 MHz and 2.888 degrees at 800 MHz, both from sample 15, so spacing_800 is met with 0.11
degree to spare. The falling edges, which no row covers, read up to 3.445 and 4.725 degrees
(sample 11), because the pfet of the first inverter is still 4/0.15.

The ring bench on the same candidate met every ring row at the three corners, as given
below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| range_low (MHz) | 234.0 | 221.2 | 273.4 |
| range_high (MHz) | 1137.3 | 966.2 | 1369.2 |
| band_overlap (%) | 88.3 | 82.7 | 90.8 |
| band_span_cal | 1.585 | 1.369 | 1.784 |
| band_slope_cal | 1.171 | 1.227 | 1.183 |
| band_top_cal (MHz) | 1023.9 | 878.2 | 1254.0 |
| band_bottom_cal (MHz) | 279.4 | 259.3 | 331.7 |
| CPU minutes of the bench | 4.6 | 4.5 | 5.0 |

A later change for noise (vbt branch of four times its former width, commit 344bd02) read
2.349 degrees at 400 MHz and 3.211 degrees at 800 MHz, both from sample 18 with 1 of 20
samples outside at 800 MHz, while its ring rows stayed within 0.1 MHz and 0.003 of the
figures above. That extraction lists its devices in another order, which gives every
sample another draw. In a copy of the extracted netlist of 4f595d2 with only that branch
widened, which keeps its draw, the phases bench read 1.869 and 2.943 degrees (sample 15).
The change was not kept. In sample 18 of 344bd02 the starving devices, the phase buffers'
first inverter and their second inverter each set about a third of the error, and removing
the mismatch of each gave 2.37, 2.49 and 2.58 degrees. A first nfet of 8/0.15 in the phase
buffers read 3.03 degrees in that sample and ran the ring 1.5% slower.

The starving devices were not made longer, and switched-out band capacitors still have
floating bottom plates. The phases bench was run at tt only.

The loop bench at tt on the candidate vco (commit 485a316, the vco of 4f595d2) locked in
band 6 at 0.9423 V, against 0.8950 V for the vco of df3e495 in the same bench, because the
mirrored slices and the wider buffer nfets run the ring slower at a given vctrl (by 1.5% and
about 3% in the scratch runs above). With a tuning slope of 804 against 854 MHz/V the bench
chose pump code 9 instead of 8, and the phase error of its settling run still wandered by
about 25 ps from one reference cycle to the next at the end. lock_ps read 25.51 ps against
0.4974 ps (rows lock_typical and lock_corners, at most 20) and model_error_pct 20.07%
against 15.65% (row model_agreement, at most 20). spur (-52.67 dBc), power (11.85 mW) and
the other loop rows were met. The run took 18.0 CPU minutes, and the loop bench was not run
at ss_hot or ff_cold. Because rows that were met are missed, the candidate was not kept,
and analog/vco.sp and layout/vco.py are those of df3e495.

## 8. Status

Met at attempt 3 by the layout alone. Commit b0dcd1d keeps the circuit of df3e495 (every
buffer's first nfet 4/0.15, the vbt branch and floor filter unchanged) and draws each
slice's b half as the mirror of its a half, as in the note on the symmetry of the phase
buffers. The phases bench with 20 samples at tt on its extracted vco (`signoff sim` of
signoff/ludlaneclock.toml, bench phases) read 2.277 degrees at 400 MHz and 2.958 degrees at
800 MHz (sample 9), both inside 3 degrees, with 0.04 degree to spare at 800 MHz. The CI
run of commit 4613af7 read the same figures. The loop
bench at tt on the same vco met every loop row (lock_ps 0.030 ps, pump code 9, lock at
0.9097 V, model_error_pct 15.1), so the lock-voltage shift that stopped the candidate of
4f595d2 came from its wider buffer nfets, not from the mirrored slices. The falling edges,
the floating plates of switched-out band capacitors and the corners other than tt are not
covered by a row and were not run by this bench. Another draw of the same circuit can miss
3 degrees at 800 MHz, since the margin is small.

## Later change

The runs are now shorter (3 and 5 warm-up periods at 400 and 800 MHz, 2 measured periods) at
100 steps a period, with each crossing placed on a cubic through the samples around it
(`doc/notes/phases-cpu-time.md`). The spacing per sample stayed within 0.03 degree of the
runs above, except sample 3 at 400 MHz, whose search took a second run.
