# Spikes on scl passed the two-wire filter

## 1. Failure

The two-wire target first required three equal samples of scl at 50 MHz before it moved its
filtered level. In the logic bench, a 50 ns high spike on scl started 10 ns after a sampling
edge inside a data bit was taken as a clock, and the write that carried it stored a shifted
byte. The 30 ns spikes, and the 50 ns spikes at the other phases, were rejected.

## 2. Cause

A 50 ns pulse covers three sampling edges when it starts within 10 ns after an edge, so three
equal samples reject only spikes shorter than 40 ns. The fast-mode bus asks for 50 ns of
spike suppression.

## 3. Fix

The filter requires four equal samples (60 ns), and the bench's bus case sends 30 ns and 50 ns
spikes at 0, 5, 10 and 15 ns after a sampling edge. The data line is delayed two cycles
further, so a data change at the falling edge of scl is never read as a start or stop, and the
100 ns data set-up time still leaves 60 ns before the filtered rising edge.
