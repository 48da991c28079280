# Static phase offset of the loop

## 1. Design

The loop settles where the net charge that the PFD and pump put into the filter in one
reference cycle equals the charge that the filter must take to follow the vco. A vco that
holds its frequency at a fixed vctrl needs none, and the loop then rests at the zero-charge
error of the PFD and pump, the phase error at which their net charge a cycle passes through
zero. A vco whose frequency creeps at a fixed vctrl needs a steady charge, which the pump
gives only at an error away from its zero-charge error, by that charge over the charge gain.
Every phase error below is divclk minus refclk at their 0.9 V crossings at the PFD's inputs,
positive with the divider late, as the loop bench and the pfd bench read it.

## 2. Failures

### 2.1 First PFD

The first loop bench at tt settled with the divider about 164 ps late, and its transistor
run started 500 ps off counted two cycles whose pump charge opposed their error. The PFD
drove the pump's switch pairs with edges of different strength, so a switch pair's common
node floated between its two switches and lost charge to the dummy side. That offset was
removed by the overlap latches and matched driver chains of the PFD, as recorded in the note
"Static phase offset of the PFD and pump".

### 2.2 Whole transistor loop

The whole transistor run at tt on commit 0d000be (band 7, code 7, a 25 ps step limit, 2.2 us
from a 2 ns phase step) settled near -77 ps, against +7.9 ps of the pfd bench's
static_offset_ps on the same commit. Over ten cycles at a time its error stepped by about
25 ps, and between those steps it crept by 0.05 to 0.15 ps a cycle while vctrl fell by about
0.9 mV a microsecond. A run of 3.6 us kept that pattern. That commit still had the pump with
one dummy node shared by both pairs.

## 3. Cause

The offset is the sum of four parts, and the budgets below close within 2 to 5 ps. The pfd
bench measures at codes 15 and 30 with vctrl at 0.9 V, while the loop at tt runs at code 7
near 0.81 V, where the present pump's zero-charge error lies 35 ps later than the bench's
figure and that of 0d000be lay 28 ps earlier. The divider's own output stage moves it 5 to
12 ps earlier than the pfd bench's kit buffer does. The vco's frequency keeps rising at a
fixed vctrl, so the loop must take about 0.5 fC off the filter every cycle, which costs 49 ps
of phase with the present pump and 55 ps with that of 0d000be. The ring's ripple on vctrl
adds about 1 ps. The supply and ground bounce of the digital blocks is absent from these
runs, because every deck and the loop bench drive all blocks from one ideal source with an
ideal ground, so it was not assessed.

The creep of the vco belongs to the band capacitors that are switched out, whose bottom
plates float and charge up over microseconds (note "Lock voltage of the fit against the
transistor loop", section 2). Band 7 switches out every plate, so the loop at tt meets the
largest creep there.

The steps of about 25 ps have two likely causes. The shared dummy node of the pump of
0d000be made its charge gain depend on the sign of the error, and the settling run hunted in
the same way with that pump even with its windows' steps halved (note "Step of the settling
run", section 5). The run's own step adds a staircase to the charge curve. With a 25 ps step
limit and no breakpoints, the charge of a cycle at code 7 was misplaced by up to 0.18 fC, and
the curve against phase error showed a stretch of negative slope. With breakpoints 25 ps
apart a smaller staircase remained, and with breakpoints 10 ps apart the curve was smooth at
9.7 to 10.5 uA (section 4.3). A loop that follows a slow creep along such a curve rests on
its steep parts and crosses its flat parts in a few cycles. The trial run, with the present
pump and without the shared node, crossed 39 ps in 12 cycles, which fits that picture.

### 3.1 Budget at 0d000be

The budget of the run of section 2.2 is given below, at tt and code 7, with the shared-node
pump of that commit. Each line gives the zero-charge error, or the error where the charge
matches the creep, after the change that the line names.

| Step | Error (ps) | Change (ps) | Source |
|---|---|---|---|
| pfd bench, worst of codes 15 and 30, kit buffer, 0.9 V | +7.9 | | pfd bench on 0d000be |
| Code 7 | -11.6 | -19.5 | deck old_buf_c7 |
| Divider's own output stage in place of the kit buffer | -19.8 | -8.2 | deck old_div_c7 |
| vctrl 0.812 V in place of 0.9 V | -20.0 | -0.2 | deck old_div_c7_v081 |
| Creep of 0.9 mV/us, -0.52 fC a cycle | -75.4 | -55.2 | deck old10_div_c7_v081 |
| Whole transistor run | about -77 | | loop-full on 0d000be |

The creep is taken from the run's own vctrl, which fell by about 0.9 mV a microsecond on
28.75 pF of filter capacitance. At 1 mV a microsecond (0.575 fC a cycle) the same curve gives
-81.2 ps. The lines at 0.9 V used breakpoints 25 ps apart, and the line at 0.812 V read
-20.0 ps with them and -20.2 ps with breakpoints 10 ps apart.

### 3.2 Budget with the present pump

The budget of the trial run recorded in the note "Whole transistor loop run" is given below,
at tt, band 7 and code 7, with the pump of this commit (a dummy node and follower for each
pair). The figures from breakpoints 10 ps apart are given where they were run, with those of
25 ps in brackets.

| Step | Error (ps) | Change (ps) | Source |
|---|---|---|---|
| pfd bench, worst of codes 15 and 30 (code 15), kit buffer, 0.9 V | +31.1 | | pfd bench in the CI run of f7ecccc; deck z10_buf_c15 +30.9 (+32.7) |
| Code 7 | +47.9 (+46.4) | +16.8 | deck z10_buf_c7 (buf_c7) |
| vctrl 0.81 V in place of 0.9 V | +66.4 (+67.0) | +18.5 | deck z10_buf_c7_v081 (buf_c7_v081) |
| Divider's own output stage in place of the kit buffer | +61.6 (+55.3) | -4.8 | decks z10_div_c7_v081 and z10b_div_c7_v081 (div_c7_v081) |
| Ring's ripple on vctrl | about +62.7 | +0.8 to +1.4 | deck vco_div_c7_v081 against div_c7_v081, 25 ps only |
| Creep, -0.51 fC a cycle over the run's last 6 cycles | +13.4 | -49.3 | deck fine10_div_c7_v081 (+12.3 without the ring) |
| Whole transistor run, last 6 cycles, 25 ps step | +17.6 to +17.9 | +4.3 left over | trial run |

The part left over lies within what the run's 25 ps step misplaces (section 4.3). The loop's
rest error therefore follows the creep of the vco. In the trial run the filter lost 1.25 fC a
cycle over cycles 12 to 28 and the error sat near -70 ps, and as the loss fell to 0.51 fC
the error rose to +17.6 ps. Without the creep the loop would rest near +63 ps, which is the
pump's own zero-charge error at the loop's code and voltage, and which the pfd bench does not
show because it sweeps codes 15 and 30 at 0.9 V.

## 4. Figures

### 4.1 Hand decks

Each figure of this section comes from a hand deck of the PFD and pump into the loop filter,
written by a script that was never committed and is lost with the work tree that ran it, so
the deck is described here in full to be built again. Each deck was run with ngspice at tt
with `set ngbehavior=hsa` and one thread. The deck holds the schematic bias, refbuf, pfd,
chargepump and loopfilter, with 170 fF on vctrl in place of the vco, the reference as in the
loop (1 ns edges through 50 ohm into refbuf, 20 fF on refclk), and one ideal 1.8 V source
for every block. Every filter node starts at the stated vctrl. The divider input is the pfd
bench's (an ideal pulse with 100 ps edges through a kit buf_2), the settling run's
behavioural divclk, or the real prescaler and swallow counter at N = 16 (P = 8, S = 0),
started at the terminal count and clocked by an ideal 800 MHz clkdiv with 50 ps edges, whose
divclk reaches the PFD directly, as in `analog/pll.sp`. Each phase error is a deck of its
own that enables the PFD 5 ns before the first of three judged reference edges. The charge
of a cycle is the pump's output current integrated over one period centred on the reference
edge, and the figure is the mean of the second and third cycles. The applied error is read
from the deck's own crossings. Breakpoints are placed 25 ps (or 10 ps) apart from 0.3 ns
before the earlier edge to 2.3 ns after the later one, with a 100 ps step limit elsewhere.
The pump of 0d000be was taken from that commit into the deck without changing `analog/`.

The decks measured the figures below. The zero-charge error is interpolated between the two
points either side of zero, or extrapolated by the local gain where the sweep ends short of
it. CPU minutes are the children's user and system time of each set, on a machine shared with
other runs.

| Deck | Pump | Divider input | Code | vctrl (V) | Breakpoints (ps) | Applied errors (ps) | Zero-charge error (ps) | Local gain (uA) | CPU min |
|---|---|---|---|---|---|---|---|---|---|
| buf_c15 | own nodes | kit buffer | 15 | 0.9 | 25 | -57.8 to +42.3 | +32.7 | 21.0 to 22.1 | 1.98 |
| z10_buf_c15 | own nodes | kit buffer | 15 | 0.9 | 10 | +17.1, +42.0 | +30.9 | 23.5 | 1.36 |
| buf_c7 | own nodes | kit buffer | 7 | 0.9 | 25 | -107.9 to +42.3 | +46.4 (extrapolated) | 10.4 to 10.8 | 1.07 |
| z10_buf_c7 | own nodes | kit buffer | 7 | 0.9 | 10 | +37.0, +52.0 | +47.9 | 10.9 | 1.59 |
| div_c7 | own nodes | swallow counter | 7 | 0.9 | 25 | -62.5 to +88.5 | +37.3 | 10.1 to 10.6 | 5.33 |
| buf_c7_v081 | own nodes | kit buffer | 7 | 0.812 | 25 | -7.7 to +67.3 | +67.0 | 9.1 to 11.8 | 1.89 |
| z10_buf_c7_v081 | own nodes | kit buffer | 7 | 0.81 | 10 | +57.0, +67.0 | +66.4 | 10.3 | 1.59 |
| div_c7_v081 | own nodes | swallow counter | 7 | 0.812 | 25 | -12.7 to +61.7 | +55.3 | 8.1 to 13.2 | 6.14 |
| z10_div_c7_v081, z10b_div_c7_v081 | own nodes | swallow counter | 7 | 0.81 | 10 | +45.9 to +66.6 | +61.6 | 10.2 to 10.5 | 8.27 |
| vco_div_c7_v081 | own nodes | swallow counter, ring on vctrl | 7 | 0.812 | 25 | +11.9, +37.8 | not reached | 13.0 | 6.53 |
| fine_div_c7_v081 | own nodes | swallow counter | 7 | 0.81 | 25 | -37.7 to +21.4 | not reached | -4.0 to 18.5 | 10.35 |
| fine10_div_c7_v081 | own nodes | swallow counter | 7 | 0.81 | 10 | -28.4 to +10.8 | not reached | 9.7 to 10.2 | 9.25 |
| fine_buf_c7_v081 | own nodes | kit buffer | 7 | 0.81 | 25 | -37.8 to +22.2 | not reached | -0.1 to 26.2 | 2.51 |
| uni_div_c7_v081 | own nodes | swallow counter | 7 | 0.81 | none, 25 ps step limit | +5.2 to +34.8 | not reached | -9.3 to 24.4 | 6.25 |
| old_buf_c7 | shared node | kit buffer | 7 | 0.9 | 25 | -107.9 to +42.3 | -11.6 | 8.0 to 12.4 | 1.21 |
| old_div_c7 | shared node | swallow counter | 7 | 0.9 | 25 | -112.6 to +37.2 | -19.8 | 8.7 to 12.9 | 5.66 |
| old_div_c7_v081 | shared node | swallow counter | 7 | 0.812 | 25 | -62.5 to -12.7 | -20.0 | 7.4 to 7.6 | 5.52 |
| old10_div_c7_v081 | shared node | swallow counter | 7 | 0.812 | 10 | -113.4 to -13.5 | -20.2 | 9.4 to 9.5 | 7.24 |
| t10_tanh_c7_v081 | own nodes | settling run's behavioural divclk | 7 | 0.81 | 10 | +44.5 to +64.5 | +51.6 | 9.7 to 10.1 | 1.68 |
| s45_buf_c9 | own nodes | kit buffer | 9 | 0.898 | 45 | +12.0 to +61.9 | +41.0 | 4.6 to 32.3 | 2.40 |
| s10_buf_c9 | own nodes | kit buffer | 9 | 0.898 | 10 | +12.0 to +62.0 | +41.7 | 13.1 to 14.0 | 4.01 |

The decks used 91.8 CPU minutes in all. In the deck with the ring, the extracted vco of the
build was added on vctrl in band 7 with its eight sampler loads and a prescaler on clkdiv, in
place of the 170 fF, running free near 800 MHz while the divider input kept its ideal clock.
Its charge at the same error was 0.011 and 0.018 fC a cycle lower than without the ring.

### 4.2 Edges at the PFD inputs

The reference path (1 ns edges through 50 ohm into refbuf, 20 fF on refclk) is the same in
the pfd bench, the decks and the loop, so it adds nothing to the difference between them. The
table below gives the 10 to 90% rise of each input and the zero-charge error that it gives at
code 7 and 0.81 V, with breakpoints 10 ps apart. The divider input of the swallow counter is
its output inverter, which drives the PFD's flip-flop and 2 fF of wire.

| Divider input | refclk rise (ps) | Divider input rise (ps) | Zero-charge error (ps) |
|---|---|---|---|
| kit buf_2 from an ideal 100 ps edge (pfd bench) | 109 | 26.5 | +66.4 |
| swallow counter (loop) | 109 | 47.5 | +61.6 |
| behavioural divclk, tanh of gain 70 (settling run) | 109 | 100 | +51.6 |

The zero-charge error falls as the divider input's rise lengthens. The flip-flops answer at
their own thresholds rather than at 0.9 V, which is the likely reason. The settling run's
divclk alone therefore puts its rest error about 10 ps earlier than the whole loop's.

### 4.3 Step control

The table below gives the charge a cycle at code 7, 0.81 V, with the swallow counter's edge,
under three kinds of step control.

| Step control | Applied error (ps) and charge a cycle (fC) |
|---|---|
| 25 ps step limit, no breakpoints | +5.2: -0.544, +14.9: -0.461, +25.0: -0.555, +34.8: -0.317 |
| Breakpoints 25 ps apart | -37.7: -0.934, -27.6: -0.856, -17.9: -0.895, -7.5: -0.702, +1.5: -0.582, +11.3: -0.522, +21.4: -0.357 |
| Breakpoints 10 ps apart | -28.4: -0.917, -18.7: -0.823, -8.2: -0.718, +10.8: -0.525, +45.9: -0.164, +55.8: -0.060, +66.6: +0.051 |

With 10 ps the charge rises steadily at 9.7 to 10.5 uA, close to the 10.5 uA of pump current
at code 7. With a 25 ps step limit alone it falls by 0.094 fC between +14.9 and +25.0 ps,
and at +25.0 ps it lies 0.18 fC below the 10 ps curve. With breakpoints 25 ps apart it falls
by 0.039 fC between -27.6 and -17.9 ps, and at -17.9 ps it lies 0.08 fC below that curve. At
10.3 uA these are 17 and 8 ps of phase. The kit buffer's input shows the same staircase at
25 ps (deck fine_buf_c7_v081). The pfd bench places its breakpoints 25 ps apart, and its
figure at code 15 agrees with the 10 ps deck within 0.2 ps. Its gain there is twice as
steep, so a misplaced charge costs half the phase.

The settling run of the loop bench places its breakpoints 45 ps apart at the rising edges.
At code 9 and 0.898 V, the settling run's code and lock voltage at tt, breakpoints 45 ps
apart put the charge at +32.3 ps 0.16 fC below the 10 ps curve and at +52.1 ps 0.16 fC above
it (decks s45_buf_c9 and s10_buf_c9), which at 13.5 uA is 12 ps of phase either way. The
zero-charge errors of the two decks still agree within 0.7 ps.

## 5. Remedies

The parts of the offset sit in three blocks, none of which is changed here.

| Part | Block | Remedy |
|---|---|---|
| Creep, -49 ps now and -55 ps at 0d000be | vco | Hold the bottom plates of the band capacitors that are switched out, as the second revision of the ring plans |
| Pump's zero-charge error at code 7 and 0.81 V, +66 ps | chargepump | Centre the switch charge at the loop's low codes and lock voltages, and sweep the pfd bench at the loop's own code and voltage |
| Divider's edge, -5 to -12 ps | swallow | Small. Equal rise times at both PFD inputs would remove the part that the flip-flops' thresholds give, which was not simulated |

The whole transistor run from a step keeps a 25 ps step limit alone, so its rest error
carries up to 17 ps of step error. Its start near lock places breakpoints 10 ps apart around
every judged reference edge (note "Whole transistor loop run").
