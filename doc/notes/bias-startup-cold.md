# Bias start-up device held on at -40 C

## 1. Failure

With a sense nfet of w=2 l=2, the DC operating point at ff_cold left the sense node at
0.70 V, and at 0.76 V at ss, -40 C, 1.89 V. XMstart then stayed on and added its own
current to the core. The pin current read 12.5 uA at ff_cold instead of 10.3 uA, and at
ss, -40 C it followed the supply (8.3 uA at 1.71 V, 11.5 uA at 1.89 V).

## 2. Cause

At -40 C nbias is only 0.67 V, close to the threshold of the long nfet, so the narrow
sense device could not sink the current of the pull-up.

## 3. Fix

XMsense is now w=20 l=2, the same density as XMn1, so it can sink up to the core current.
The sense node sits at 3 to 5 mV at the three corners and at the crossings, and XMstart is
off once the core runs.

## 4. Model bin

A pull-up of w=0.42 l=20 stopped ngspice at the ss corner ("Pclm is not positive" in that
model bin). XMpull is w=0.42 l=15, which gives about 0.5 uA at ss_hot.
