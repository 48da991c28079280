# Lock window threshold of the pfd

## 1. Design

The lock-window flip-flop in analog/pfd.sp samples up XOR dn on the rising edge of
up OR dn, delayed by kit cells. lockwin is high in a reference cycle when the phase error
exceeds the delay, whichever input leads. The delay also has to pass the shortest reset
pulse of the PFD, or the flip-flop is never clocked at zero error and lockwin keeps its
last value.

## 2. Failures and fixes

The first cut delayed the sampling edge with two dlygate4sd1_1 cells (about 0.4 ns with
the or2). At tt the pfd testbench flagged every cycle of the +-300 ps cases
(locked_flags = 10), because the window was narrower than the reset pulse plus 300 ps.
The two cells were replaced by two dlygate4sd3_1, which brought locked_flags to 0.

A threshold sweep at the corners then showed that the dlygate4sd3_1 pair is faster at
ss_hot (0.61 ns) than at tt (0.82 ns). Its long high-Vt devices run faster when hot, so
the threshold fell to 0.45 to 0.55 ns at ss_hot. A dlygate4sd1_1 was added to the chain,
so the sampling edge now comes about 1 ns after up OR dn at tt.

## 3. Measured threshold

The threshold was found by runs of the pfd testbench circuit with two enabled cycles at
each phase error, outside the sign-off configuration. The table gives the errors between
which lockwin starts to flag, for the final circuit.

| Corner | Divider leads | Divider lags |
|---|---|---|
| tt | 0.8 to 0.9 ns | 0.8 to 0.9 ns |
| ss_hot | 0.6 to 0.7 ns | 0.7 to 0.8 ns |
| ff_cold | 0.55 to 0.6 ns | 0.6 to 0.7 ns |

The 2 ns cases flag every cycle and the +-300 ps cases never flag at all three corners.
Each testbench case starts with one cycle in the opposite window state, so lockwin is
shown both to set and to clear.
