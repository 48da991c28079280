# vco phase spacing without mismatch

## 1. Observation

With nominal devices at tt, band 6 and vctrl 0.92 V (804 MHz), the rising edges of ph0 to
ph7 were measured after 36 ns of a 44 ns transient with a 2 ps step limit. The adjacent
spacings below were found, although every stage, band capacitor and buffer is identical and
every phase carries one sampler load.

| ph0-ph1 | ph1-ph2 | ph2-ph3 | ph3-ph4 | ph4-ph5 | ph5-ph6 | ph6-ph7 | ph7-ph0 |
|---|---|---|---|---|---|---|---|
| 45.1 | 44.6 | 45.0 | 45.8 | 44.9 | 45.4 | 45.1 | 44.2 |

At ss_hot, band 0 and vctrl 0.40 V (236 MHz) every spacing was 45.0 degrees within 0.1.

## 2. Runs made

The spread stayed the same with a 15 ps step limit, with the ring started from a latched
state or from the bench's kick on ring node 0, with clkdiv loaded by a copy of the
prescaler input instead of 10 fF, and with the first buffer nfet widened from 0.5 to 0.8 um.

## 3. Status

Open. The cause is not found. The error of up to 0.9 degrees at 800 MHz takes part of the
3 degree spacing limit before mismatch, and the mismatch run of the phases bench was not
made.
