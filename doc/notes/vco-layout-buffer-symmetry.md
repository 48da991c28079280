# Phase buffers of the b half lag those of the a half

## 1. Failure

With no mismatch at tt, the phases bench's 800 MHz deck (band 6, 0.905 V, 809.8 MHz) on the
extracted vco of commit df3e495 read a worst rising-edge error of 2.86 degrees at the phase
outputs against 0.81 degree at the ring nodes. The error stayed within 0.13 degree over a
150 ns run, so it is not the start-up of the band capacitors' floating plates. At 400 MHz
(band 0, every capacitor switched in) it was 1.69 degrees against 0.60 at the ring nodes.

## 2. Cause

The delay from a ring node's mid-supply crossing to that of its phase output, averaged over
the run, was 160.9 to 162.8 ps on rising edges for ph0 to ph3 and 168.6 to 173.5 ps for ph4
to ph7 (falling edges 181.6 to 184.0 ps and 193.6 to 197.7 ps). Each slice drew its tracks in
the order of the a-half nets followed by the b-half nets, so the middle node of the b-half
phase buffer ran beside the middle node of the a-half divider or dummy buffer, which swings
the other way. The extraction gave that pair 2.4 fF of coupling, and the b-half middle nodes
carried 14.0 to 14.3 fF of wire against 12.7 to 13.0 fF for the a half. The a-half phase
buffer's middle node ran beside its own twin, which swings with it.

## 3. Fix

In a candidate layout each slice draws the b half as the mirror of the a half, in the order of its tracks and
in the order of its output and input devices, with an empty track between the two halves.
Every phase track and every buffer middle node then has its own twin on one side and an
empty track or a static net on the other. The table gives the nominal worst rising-edge
error of the same decks on each step.

| Layout | 800 MHz (deg) | 400 MHz (deg) | ph0 to ph3 buffer delay (ps) | ph4 to ph7 buffer delay (ps) |
|---|---|---|---|---|
| df3e495 | 2.86 | 1.69 | 160.9 to 162.8 | 168.6 to 173.5 |
| tracks mirrored | 2.11 | 1.03 | 163.0 to 164.9 | 163.8 to 168.9 |
| tracks and devices mirrored | 0.95 | 0.51 | 163.1 to 165.0 | 166.0 to 167.2 |

The rest is about 0.9 degree at the ring nodes at 800 MHz, where the eight ring nodes carry
53.1 to 60.4 fF of extracted wire. The three added tracks make each slice 2.25 um taller,
which lowered the ring at band 6 and 0.905 V from 809.8 to 797.6 MHz.

## 4. Status

Kept in commit b0dcd1d, without the candidate's wider buffer nfets, which had moved the
loop's lock voltage. On its extracted vco the phases bench (20 samples at tt) read 2.277
degrees at 400 MHz and 2.958 degrees at 800 MHz, and the loop bench at tt met every loop row
(see the note on phase spacing).
