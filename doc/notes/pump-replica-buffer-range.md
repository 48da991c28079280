# Replica buffer lost the top of the control window

## 1. Failure

The replica buffer holds the dummy node at the output voltage. Its first version had
input pairs of l=1 and mirror loads of l=2 (pfet w=4, nfet w=2). With both switches
off at code 29 and out swept over the control window (DC, bench-side 10 uA sink on
ibias), dummy fell behind out at the top of the window, as the table shows.

| Corner | dummy - out at 0.40 V | at 1.20 V | at 1.30 V |
|---|---|---|---|
| tt | +23 mV | -45 mV | -110 mV |
| ss_hot | +28 mV | -71 mV | -141 mV |
| ff_cold | +21 mV | -19 mV | -60 mV |

A transient of the pump at code 29, with up and dn both pulsed for 1 ns every 20 ns
into out held at 1.30 V, then moved a net -25.7 fC into out each cycle at ss_hot. The
charge on the source node of the up switches is shared with out whenever up closes, so
a 100 mV error on dummy costs that much charge.

## 2. Cause

A pfet_01v8 of l=2 at 8 uA showed a threshold of 1.03 V and needed 1.35 V of Vsg at
the operating point. The nfet half's mirror node then sat at 0.45 V, and with 1.3 V on
its input the nfet input device ran in triode with 40 mV across it. The pfet half is
cut off at that input, so nothing held dummy up.

## 3. Fix

The loads and input pairs are now wide and short (pfet loads w=10 l=0.5, nfet loads
w=4 l=0.5, nfet inputs w=8 l=0.5, pfet inputs w=16 l=0.5), which keeps the loads'
Vsg under 1 V. The pfet tail was doubled to 32 fingers (about 16 uA) for the bottom of
the window. The same DC sweep then gave the following errors.

| Corner | dummy - out at 0.40 V | at 1.20 V | at 1.30 V |
|---|---|---|---|
| tt | +14 mV | -9 mV | -12 mV |
| ss_hot | +17 mV | -9 mV | -14 mV |
| ff_cold | +13 mV | -10 mV | -12 mV |
