# Lock-window sweep of the model fit

## 1. Failure

The first model fit swept the divider edge from 0.5 to 1.3 ns either side of the reference
edge in a single pfd run and looked for the error at which lockwin starts to flag. At tt no
late error was flagged and every early error was, so the fit stopped with an unbracketed
threshold.

## 2. Cause

The offsets were applied at the sources. The reference receiver delays refclk by about
0.76 ns more than the kit buffer delays the divider input, so the errors seen at the pfd ran
from -0.26 to +0.54 ns on the late side and from -1.26 to -2.06 ns on the early side.

## 3. Fix

A two-cycle run with aligned sources now measures that skew first, and the sweep is offset
by it. The fit then reads the errors at the pfd inputs from the edges themselves. At tt the
window is 0.85 ns with the divider late and 0.75 ns with it early, and the model keeps the
two sides apart.
