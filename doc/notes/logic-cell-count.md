# Control logic larger than planned

## 1. Failure

The first complete logic mapped to 1762 cells of sky130_fd_sc_hd at tt (Yosys with read_slang,
then ABC on the kit Liberty, flattened), against the plan's estimate of about 500 cells. The
sequencer alone took 1283 cells, the two-wire target 220 and the frequency counter 186.

## 2. Cause

Every decision of the sequencer had its own arithmetic. The search, the nearer band, the side
of the window, the 5% test, the count difference and the division each built a comparator or
subtractor of 10 to 17 bits, and the 5% test multiplied the target and the end count by 19,
20 and 21. The division kept a 17-bit shifted divisor.

## 3. Fix

The sequencer now shares one 12-bit subtractor among its states. The 5% test is written as
20 (end - target) >= end on the high side and 20 (target - end) >= end on the low side, and
only the low six bits of the margin are scaled, because a margin of 52 counts or more always
passes. The division shifts a 12-bit partial remainder past a fixed divisor, one quotient bit
a cycle. The nearer band of b and b + 1 is found without an adder: 2T less the first count is
held, and the second count is compared with it. The clean-cycle count of the lock detector
runs on the wait timer.

These changes brought the logic to 1474 cells at GAIN = 28, about 1000 of them in the
sequencer when it is mapped alone. That is still about three times the estimate. Narrowing
the subtractor's operand selection to two sources on one side saved nothing when tried, so
most of what remains is the next-state and load selection of 18 states over 127
flip-flops. A serial comparator would cut it further at the cost of a longer calibration.

## 4. In the flow

The logic's flow maps the same logic to 1848 cells, because it leaves out the kit's adder
cells and set flip-flops (see the notes on the flow's counter setup and CPU time). In the
flow bench on commit f9bdd86 the routed logic held 1964 cells of 17,150 um2, buffers and
the clock tree included, on a die of 231.56 by 231.56 um at 33.2% of the core.
