# Jitter estimate set by the ring's shared bias

## 1. Failure

The noise budget of the model bench estimates the locked jitter at 800 MHz (N = 16),
integrated from 10 kHz to 25 MHz, far above the 12 ps of row `jitter` at every corner. The
model bench's runs on the schematic gave the figures below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| jitter_ps | 46.4 | 49.7 | 55.1 |
| jitter_ring_ps | 46.3 | 49.5 | 54.9 |
| jitter_pump_ps | 2.4 | 2.9 | 1.9 |
| jitter_filter_ps | 3.3 | 3.3 | 3.8 |
| jitter_ref_ps | 0.5 | 0.5 | 0.5 |
| ring_l1mhz_dbc (free ring) | -73.5 | -73.5 | -72.4 |
| ring_bias_pct | 38.8 | 45.3 | 33.7 |
| ring_vco_bias_pct | 60.1 | 53.8 | 65.2 |
| ring_stages_pct | 1.1 | 0.9 | 1.1 |

The free ring reads about -73 dBc/Hz at 1 MHz, where the plan asks for -90 dBc/Hz.

## 2. Cause

Almost all of the ring's noise comes from the bias that every stage shares, not from the
stages. Noise on the floor current (vbn) and on the starving gates (vbp, vbt) moves the
current of all four stages together, so it acts as frequency noise in the same way as
vctrl. The bias block and the vco's own bias devices (floor mirror, tuning branch and the
vbp and vbt diodes) carry 98 to 99% of the ring's phase-rate noise at 1 MHz at every
corner. The largest single sources at tt are listed
below as shares of that noise.

| Device | Share at 1 MHz | Mostly |
|---|---|---|
| XMbn (vco floor diode, 1/0.5) | 37% | flicker |
| XMn1 (bias core) | 20% | thermal |
| XMndiode (vbt diode, 10/0.3) | 11% | flicker |
| XMfloor (4/0.5) | 9% | flicker |
| XMvco, XMp1, XMp2, XMn2 (bias) | 16% | thermal |

The weights of the budget predict the ring's tuning slope from the same bias points
(isf_kvco_mhz_per_v) 9 to 15% above the slope of the fitted tuning table, so the ring's
share may be overstated by up to 1.2 dB. That does not change the verdict.

## 3. Fix

The fix belongs to the vco, and analog/vco.sp is unchanged. The floor is a static
current, so its gate can be low-passed without touching the tuning path. A copy of the
vco with a 193 kOhm res_high_po and a 3.2 pF cap_mim_m3_1 between XMbn and the XMfloor
gate, run through the same budget at tt outside the project (band 5, code 8, 0.9368 V),
read 27.3 ps. The projections below scale the flicker of the named devices by their
gate area from the tt run and are not simulations.

| Change from the tt run | jitter_ps |
|---|---|
| vbn noise removed (bias block and floor mirror) | 22.9 |
| and XMfloor of 16 times the area | 19.0 |
| and XMndiode, XMpdiode, XMpcopy of 4 times the area | 13.5 |
| and the stage heads and tails of 4 times the area | 13.0 |

A filtered floor and larger bias devices are not enough alone. XMndiode still gives half
of what is left, so the vbt mirror needs its flicker cut by about 16 times, or the stages
must draw less of their current through a mirrored gate. Row `jitter` stays in
`signoff/pending` until the vco is changed (attempt 1).

## 4. Second revision

The ring is now four times stronger than the one of section 1, with every replica device
and the floor four times wider at the same length, so their flicker relative to the
current they carry is already four times lower. This revision adds the filter of section 3
and longer floor devices:

- XRf1 to XRf4, four res_high_po of 0.35 by 50 um in series (about 200 kOhm), from vbn to
  the XMfloor gate (vbf),
- XCf1 and XCf2, two cap_mim_m3_1 of 25 by 25 um (about 2.6 pF) from vbf to vss, drawn
  under the bias block,
- XMbn 4/2 and XMfloor 95/2, 8 and 190 um2 against 0.5 and 8 um2 before.

At l = 2 the floor no longer gains the current that the old l = 0.5 pair took from its
higher drain voltage. An operating point at tt with 10 uA into the diode and 1.0 V on the
floor's drain gave 210 uA for the old pair, 178 uA for 64/2 and 222 uA for 80/2, so XMfloor
was first made 76 um wide (19 times XMbn) to keep the floor current. With 64/2 the ring
bench read fmin at 167.8 MHz at ss_hot against 194.5 MHz before. With 76/2 the ring bench
met every ring row at tt, ss_hot and ff_cold, but the model bench still stopped in its
tuning runs, because at 0.40 V the ring ran bands 4 to 6 at 339 to 432 MHz at tt, below
the 362 to 487 MHz for which the bench sizes its holds, and found only 2 rising edges in a
hold. XMfloor is now 95 um wide (about 260 uA at tt) to raise the ring at the floor.

The replica diodes (XMpdiode, XMpcopy, XMndiode) keep their length of 0.3 um, because a
longer replica than the stage devices it mirrors changes the mirror ratio with the
threshold's length dependence, and with it the tuning curves.

On the four-times ring the budget's kicks of 1.2 fC were 0.41% of a ring node's swing
charge, outside the 0.5 to 3.0% that it accepts, so the model bench stopped before it
printed jitter_ps. The kick is now 4.8 fC, about 1.4% of the node's swing charge at tt. The
figures below come from a copy of the project with that kick, made before the change.

The model bench at tt (kick 4.8 fC, share 1.41%) on the extracted vco with XMfloor 95/2 gave
the figures below.

| Figure | tt |
|---|---|
| jitter_ps | 15.13 |
| jitter_ring_ps | 14.58 |
| jitter_pump_ps | 2.37 |
| jitter_filter_ps | 3.21 |
| jitter_ref_ps | 0.50 |
| ring_l1mhz_dbc (free ring) | -85.15 |
| ring_bias_pct | 30.3 |

The free ring improved by about 12 dB at 1 MHz and the estimate fell from 46.4 to 15.1 ps,
still above 12 ps. The bias block through ibias still carries about 30% of the ring's
noise. ring_vco_bias_pct and ring_stages_pct read 0 on the extracted vco, because the
budget sorts devices by their schematic names, which the extracted netlist does not keep,
so the share of the replica diodes was not read. The same run met bandwidth_low (2.058 MHz),
bandwidth_high (2.264 MHz), phase_margin (57.3 degrees), lock_time (23.96 us) and
model_assertions (0). ss_hot and ff_cold were not run.

The CI run of commit 923b930 (floor device 95/2, kick 4.8 fC, C3 at 0.08 pF) gave the
estimates below at the three corners.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| jitter_ps | 15.76 | 13.54 | 14.53 |
| jitter_ring_ps | 15.25 | 12.92 | 14.11 |
| jitter_pump_ps | 2.359 | 2.714 | 1.877 |
| jitter_filter_ps | 3.193 | 2.976 | 2.887 |
| jitter_ref_ps | 0.499 | 0.489 | 0.514 |
| ring_l1mhz_dbc (free ring) | -84.64 | -87.11 | -84.22 |

## 5. Third revision

The budget now sorts the devices of the vco into its groups by connectivity, which the
flat extracted netlist keeps, instead of by instance name. Every device whose channel
reaches ibias, vbn, vbf, vbp or vbt, directly or through the channels of other devices of
the group, is counted as vco bias. That takes in the floor mirror and filter, the tuning
branch with its degeneration and the replica diodes. The transistors gated by vbp or vbt
outside that group are the starving devices, and together with every transistor whose
channel meets their head or tail node they are counted as stages. A vco without a device
of either group, a noise source of the vco that the netlist does not hold, or a noise run
without a source of some group now stops the bench instead of reading 0. On the schematic
the groups hold 17 bias devices and 40 stage devices, and the extraction of commit df3e495
held the same devices as 22 and 48 merged instances.

The model bench at tt on the extracted vco of commit df3e495 (5.1 CPU minutes) gave the
shares below, with the largest single sources at 1 MHz.

| Source | Share at 1 MHz | Mostly |
|---|---|---|
| bias block (ring_bias_pct) | 29.3% | thermal |
| vco bias devices (ring_vco_bias_pct) | 67.5% | |
| ring stages (ring_stages_pct) | 3.1% | |
| XMndiode, vbt diode 40/0.3 | 32.1% | flicker |
| XRf1 to XRf4, floor filter | 19.7% | thermal |
| XMn1 of the bias block | 14.9% | thermal |
| XMfloor | 4.5% | flicker |
| XMbn | 4.3% | flicker |
| XMpdiode | 3.2% | flicker |

The vbt diode mirrors into the four tails at 1 to 12, so its flicker moves every stage's
current together. The filter's own resistors and the bias block reach the floor gate above
its 200 kHz pole. Scratch copies of the extracted netlist and the schematic, on the vco
with mirrored buffers, gave the estimates below at tt. A wider vbt branch takes XMpcopy and
XMndiode wider together, so vbt and the tail currents stay the same.

| Change | jitter_ps | jitter_ring_ps |
|---|---|---|
| vbt branch of twice the width | 13.31 | 12.75 |
| floor filter of twice the resistance | 12.03 | 11.40 |
| both, with four times the resistance | 9.385 | 8.565 |

The candidate vco has:

- XMpcopy 176/0.3 and XMndiode 80/0.3, twice their former width, so the vbt branch carries
  twice its former current and the tail mirror runs at 2 to 3,
- XRf1 to XRf4 of 100 um each (about 400 kOhm), a pole near 100 kHz on the XMfloor gate and
  a start-up time constant of about 1.6 us.

The model bench on the extracted candidate of commit 4f595d2 (also carrying the buffer and
layout changes of the note on phase spacing) gave the figures below. Every other model row was met at the three corners.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| jitter_ps | 9.999 | 8.221 | 12.53 |
| jitter_ring_ps | 9.249 | 7.329 | 11.92 |
| jitter_pump_ps | 2.360 | 2.668 | 1.901 |
| jitter_filter_ps | 2.936 | 2.543 | 3.321 |
| jitter_ref_ps | 0.515 | 0.527 | 0.508 |
| ring_l1mhz_dbc (free ring) | -88.96 | -91.22 | -86.50 |
| ring_bias_pct | 16.5 | 13.8 | 20.4 |
| ring_vco_bias_pct | 77.2 | 79.0 | 74.3 |
| ring_stages_pct | 6.3 | 7.2 | 5.3 |
| band and tuning slope at N = 16 | 6, 785 MHz/V | 7, 556 MHz/V | 5, 1070 MHz/V |
| bandwidth (MHz) | 2.024 to 2.293 | 2.115 to 2.374 | 1.973 to 2.229 |
| phase margin (degrees) | 59.9 | 56.6 | 61.5 |
| lock time (us) | 24.1 | 24.4 | 24.1 |
| CPU minutes of the bench | 4.9 | 4.5 | 5.5 |

At ff_cold 800 MHz falls in band 5, where the tuning slope is highest, and the estimate
misses 12 ps by 0.53 ps. XMndiode still gives about 28% of the ring's noise there, the
filter resistors about 26% and the bias block about 20%.

Two further changes were run and not kept:

- Eight filter resistors of 100 um (800 kOhm) read 10.50 ps at ff_cold, but the model
  bench's forced retry at N = 12 ended at N = 8 with an error (status 84), so lock_time was
  not measured, although no point of the fitted tuning tables moved by more than 0.07%.
  Its start-up time constant of 3.1 us is long as well.
- A vbt branch of four times the former width (XMpcopy 352/0.3, XMndiode 160/0.3, commit
  344bd02) met jitter at every corner with 9.433, 8.193 and 11.74 ps at tt, ss_hot and
  ff_cold, and met every ring and model row. The phases bench on its extraction read
  3.211 degrees at 800 MHz (sample 18, 1 of 20 outside), so spacing_800 was missed. Its
  devices come out of the extraction in another order, which gives every sample another
  draw. The same change made in a copy of the extracted netlist of 4f595d2, which keeps
  that draw, read 1.869 and 2.943 degrees with 20 samples at tt.

The candidate was not kept, because the loop bench at tt missed lock_typical and
model_agreement on it (see the note on phase spacing), so analog/vco.sp is that of df3e495.
The vbt branch and the floor filter alone do not move the ring's DC operating point, but
they were not run without the buffer and layout changes.

## 6. Sums over the cycle

The budget reads each source's noise at 20 bias points of the cycle. Flicker is slow against
the 800 MHz cycle, so its effects at the bias points add in amplitude. The white noise of the
bias block and of the vco's own bias reaches the ring only through the bias nodes, whose
poles lie well below 800 MHz, so at the offsets that matter it is slow as well and now adds
in amplitude too. The white noise of the stages, and of every device at the ring nodes
(buffers, band switches, sampler loads), is cyclostationary and still adds in power. .noise
gives no sign, so a sum in amplitude is an upper bound, and a sum in power is never below it.

The model bench at tt on the extracted vco of commit be697d1 (band 6, code 13, 0.912 V) read
the budget both ways from the same noise runs, as given below.

| Figure | White bias noise in power | In amplitude |
|---|---|---|
| ring_l1mhz_dbc (free ring) | -84.86 | -84.89 |
| jitter_ring_ps | 13.91 | 13.87 |
| jitter_ps | 14.26 | 14.21 |
| ring_bias_pct | 28.7 | 28.6 |
| ring_vco_bias_pct | 68.1 | 68.2 |
| ring_stages_pct | 3.2 | 3.2 |

The change is small because the weight of each bias source moves by only about 11% rms over
the cycle, so its mean amplitude and its rms differ by about 1.3%. It therefore does not
explain why the budget reads 1 to 1.5 dB above a second estimate (the ring's frequency
sensitivity to each bias node times .noise of the bias network, correlations kept), which
gave -86.4 dBc/Hz against -84.9. The scale of the weights does. In the same run they give a
sensitivity to vctrl (isf_kvco_mhz_per_v) of 990 MHz/V, against 802 MHz/V for the fitted
tuning table at the lock point, 1.8 dB in power. The bias noise moves the same stage
currents as vctrl, so it is likely overstated by about as much, which would put the free
ring near -86.7 dBc/Hz.

The vco's own bias is counted in three groups, so that the redesigned tuning path can be
read apart. Each group is found by connectivity on the flat extracted netlist, as given
below.

| Group | Figure | Devices |
|---|---|---|
| Amplifier | ring_amp_pct | every device with a terminal other than its gate on an amp_ net |
| Floor | ring_floor_pct | devices whose channels reach ibias, vbn or vbf, and the transistors gated by those nets (floor sink) |
| Replica | ring_replica_pct | the rest of the bias joined by channels to vsense, vbp or vbt (pass device, tuning resistor, vbt branch) |
| Stages | ring_stages_pct | transistors gated by vbp or vbt outside the groups above, and every transistor on their head and tail nets |

ring_vco_bias_pct is the sum of the first three. A vco without a device of one of the groups,
or a noise run without a source of one of them, stops the bench. The bench writes every
source's share at 1 MHz to ring_sources.csv in its noise folder, largest first, and logs the
five largest.

The model bench at tt on the schematic of the vco with the tuning amplifier (commit 7c6464d,
band 2, code 26, 0.907 V) gave the figures below. The drawn vco did not yet match that
schematic, so no extracted run was made.

| Figure | tt, schematic |
|---|---|
| jitter_ps | 6.781 |
| jitter_ring_ps | 6.549 |
| jitter_pump_ps | 1.019 |
| jitter_filter_ps | 1.336 |
| jitter_ref_ps | 0.514 |
| ring_l1mhz_dbc (free ring) | -90.78 |
| ring_bias_pct | 0.61 |
| ring_amp_pct | 7.92 |
| ring_floor_pct | 6.98 |
| ring_replica_pct | 77.9 |
| ring_vco_bias_pct | 92.8 |
| ring_stages_pct | 6.59 |
| isf_kvco_mhz_per_v, against the table's slope | 579.9, 417.8 |

The largest single sources in the same run are listed below.

| Device | Group | Share at 1 MHz | Flicker part |
|---|---|---|---|
| XMndiode, vbt diode 96/0.5 | replica | 64.9% | 90% |
| XMpass | replica | 8.9% | 27% |
| XMfloor | floor | 3.9% | 20% |
| XMpcopy | replica | 3.5% | 28% |
| XMas1 and XMas2, amplifier sinks | amplifier | 2.9% each | 79% |

The sum in amplitude moved this run by less than 0.01 dB, because flicker sets the ring's
noise there. The weights read the sensitivity to vctrl 39% above the table's slope, 2.8 dB
in power, so the ring's part of the estimate is likely high by up to that much.

## 7. Status

Open. The committed vco (the circuit of df3e495 with the floor bypass and the mirrored
slices of b0dcd1d) reads 14.3 ps at tt, 11.93 at ss_hot and 14.7 at ff_cold in the CI run of
commit 4613af7, where the ring gives 13.77 ps at tt. The vco of df3e495 alone read 15.76 ps
at tt, 13.54 at ss_hot and 14.53 at ff_cold. The candidate of commit 4f595d2 met jitter at tt (9.999 ps) and ss_hot
(8.221 ps) and missed it at ff_cold with 12.53 ps (attempt 3), and a vbt branch of four
times the former width met it at every corner (11.74 ps at ff_cold). ring_vco_bias_pct and
ring_stages_pct now read the real shares on the extracted vco.
