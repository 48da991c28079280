# Calibration amplifier input range and offset

## 1. Design

vcal_mid is the tap of a res_high_po divider across vdd (0.472 vdd), buffered by a
unity-gain amplifier. vcal_lo and vcal_hi come from two more amplifiers of the same cell
whose inputs both sit at the tap. A copy of the core current flows through Rk between the
output and the inverting input, so the output sits at vcal_mid -/+ Ibias Rk and the noise
gain stays 1. Rk is res_high_po, so the offset follows the pump current times the filter's
R1. A 1 pF capacitor across each Rk cancels the pole that Rk makes with the input gate.

## 2. Failure of a pfet-input stage

The first plan followed vcal_lo with a pfet-input unity-gain stage. The kit pfet needs a
Vsg of 1.07 V (ff) to 1.10 V (ss) at -40 C, even at w=100 l=0.5 and 15 uA. At ff_cold
vcal_lo is 0.68 V, so the input pair alone needs 1.76 V of the 1.89 V supply, and at ss,
-40 C, 1.71 V no tail headroom is left at all. An nfet input cannot work at 0.45 to 0.7 V
either. Moving the offset inside the feedback loop keeps every input at 0.80 to 0.89 V,
where an nfet pair in weak inversion has at least 0.12 V for its tail.

## 3. Output current error

In the first version the amplifier outputs carried the 10 uA offset current themselves.
That needed 35 to 40 mV of input error and shrank both offsets by about 12%, by an amount
set by the amplifier's gm. XMlob and XMhib now return the current at each output, and the
inverting inputs agree with the tap within 7 mV.

## 4. Offset size

Ibias Rk rises with absolute temperature in this moderate-inversion core, by 1.28 from tt to
ss_hot and 1.33 at ff, 125 C, 1.71 V with low resistance. A 0.30 V offset at tt would put
vcal_lo near 0.42 V at ss_hot and 0.41 V at that crossing, below the 0.45 V floor. Rk is set
for 0.25 V at tt.

## 5. Results

The bias bench was run through signoff at the three corners, and by hand with the same
script and hand-written model headers at the crossings. The table gives the settled
voltages and the pin current.

| Case | vcal_lo (V) | vcal_mid (V) | vcal_hi (V) | ibias_cp (uA) | Power (uW) |
|---|---|---|---|---|---|
| tt | 0.601 | 0.848 | 1.100 | 10.3 | 292 |
| ss_hot | 0.491 | 0.806 | 1.128 | 11.1 | 294 |
| ff_cold | 0.684 | 0.891 | 1.102 | 10.2 | 310 |
| ss, -40 C, 1.71 V | 0.608 | 0.804 | 1.004 | 8.3 | 227 |
| ss, -40 C, 1.89 V | 0.688 | 0.891 | 1.098 | 8.7 | 265 |
| ff, 125 C, 1.71 V | 0.487 | 0.807 | 1.132 | 12.6 | 332 |
| ss, -40 C, 1.71 V, high R | 0.612 | 0.804 | 1.000 | 7.1 | 196 |
| ss, -40 C, 1.71 V, low R | 0.602 | 0.804 | 1.009 | 10.0 | 272 |
| ff, 125 C, 1.71 V, low R | 0.478 | 0.806 | 1.140 | 15.1 | 398 |
| ff, 125 C, 1.71 V, high R | 0.494 | 0.807 | 1.127 | 10.8 | 287 |

Power counts the 20 uA drawn through the two consumer diodes. The random offset of the
amplifiers was not simulated (no mismatch run), and the narrowest margin is 28 mV above
0.45 V at ff, 125 C, 1.71 V with low resistance.

## 6. Preset drive

A scratch run closed a transmission gate (nfet and pfet, w=8 l=0.15) from an output onto
28 pF precharged to an end of the control window: 1.3 V for vcal_lo, 0.4 V for vcal_hi, and
both ends for vcal_mid. Every preset reached 1% of its step within 0.59 to 0.98 us at tt,
ss_hot and ff_cold. With a w=2 gate the vcal_hi preset took 1.4 to 1.5 us, because the
gate's resistance near 1.1 V sets the tail of the settling, so the filter's preset switches
need a width of about 8 um.

The window now comes from three taps of one res_high_po divider across vdd, each buffered by
a follower, so the offsets through Rk described here are gone (vco-calibration-window.md).
