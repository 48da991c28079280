# Pump unit current loop oscillated

## 1. Failure

The first pump unit current used two amplifiers of the bias_ota cell. One drove a pfet from
vdd that held the top of the unit resistor at the vcal_hi tap, and the other drove the nfet
sink that held its foot at the vcal_mid tap. The bias bench read start_us = 20 us at all
three corners, which is the whole run. The current in ibias_cp swung between about 0 and
49 uA at ff_cold for the whole 20 us and never settled.

## 2. Cause

The pfet and the nfet carried one current in series, so each amplifier saw the other's
device as its load. Each of the two loops had a high-impedance node at the resistor's ends,
and together they made a second pole close to the amplifiers' own, which neither 2 pF
output capacitor could split.

## 3. Fix

A single amplifier (Xbottom) now holds the foot of XRcp at the vcal_mid tap, and the top of
XRcp hangs on the buffered vcal_hi. A pfet mirror (XMcopy, XMpdiode, XMreturn) feeds the same
current into vcal_hi, so the vcal_hi follower carries only the mirror's error. With XRcp at
the length of R1 (l = 45.6), the bias then settled within 0.26 us at every corner and sank
9.60 uA at tt.

XRcp was then shortened to l = 43.8 so that the unit is 1.5 uA at tt. It keeps the width
of R1, so Icp R1 over the half window stays a ratio of two res_high_po lengths. The table
gives the bias bench's figures with the final XRcp and both vcal_mid followers.

| Corner | start_us | ibias_cp (uA) | Pump unit (uA) | vcal_lo (V) | vcal_mid (V) | vcal_hi (V) |
|---|---|---|---|---|---|---|
| tt | 0.213 | 9.98 | 1.50 | 0.675 | 0.897 | 1.118 |
| ss_hot | 0.268 | 8.15 | 1.22 | 0.642 | 0.853 | 1.063 |
| ff_cold | 0.162 | 12.28 | 1.84 | 0.708 | 0.942 | 1.173 |

The unit current follows the res_high_po corner (high at ss_hot, low at ff_cold) and the
supply, as R1 does, so the gain calibration still cancels it.

## 4. Preset margin

With vcal_mid at vdd/2 the preset from 0.40 V is a larger step than before (0.45 V at
ss_hot against 0.41 V), and the pump bench read preset_settle_us = 0.959 at ss_hot against
the 1 us row. A second follower (Xmid2) now drives vcal_mid in parallel with Xmid, which
doubles the slew current into C1. The same run then read 0.580 us.
