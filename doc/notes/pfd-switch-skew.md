# Alignment of the pump switch drives

## 1. Design

up, upb, dn and dnb drive the switch pairs of the current-steering charge pump. Each
pair must switch within about 50 ps so that the pump's steering node is never left with
both switches off or both on for long. Each output is loaded with 10 fF of switch gates
in the pfd testbench, which prints the worst pair skew as pair_skew_ps.

## 2. Failures and fixes

The first cut drove up through buf_2 and upb through inv_1. The one-stage inverter ran
ahead of the two-stage buffer, and the skew was 47 ps at tt, on the edge of the budget.

The inverter was replaced by nand2_1, whose series nfets slow the falling edge of the
complement. Its second input takes en, which also turns both switches off while the PFD
is disabled. The skew fell to 18 ps at tt and 31 ps at ss_hot. A run at ss and -40 C
(1.71 V), outside the sign-off corners, gave 50 ps, because the buf_2 rising edge was
still late.

The buffers were changed to buf_4. The table gives pair_skew_ps for the final circuit.

| Corner | pair_skew_ps |
|---|---|
| tt | 19.3 |
| ss_hot | 30.3 |
| ff_cold | 12.7 |
| ss, 1.71 V, -40 C | 23.6 |
| ff, 1.71 V, 125 C | 20.5 |

The nand2 and buf_4 drivers were later replaced by overlap latches and matched inverter chains,
which also removed the PFD and pump's static phase offset (pfd-static-offset.md).
