# Tests of small values that could not fail

## 1. Failure

The filter change to C1 = 35 pF left three tests of the loop bench's filter charge asking for
the old filter's -0.575 fC a cycle (28.75 pF falling 1 mV/us), and they still passed.
`pytest.approx` adds an absolute tolerance of 1e-12 to every comparison, even where a
relative tolerance is given, so any value below about a picounit matched: a charge in
coulombs, a capacitance in farads, a noise density in V^2/Hz or a time step of a few
picoseconds in seconds.

## 2. Cause

Every assertion of a value in SI units below 1e-11 took the default absolute tolerance. A run
of the whole test suite with `pytest.approx` wrapped to record each comparison whose
effective tolerance exceeded 2% of its expected value (or 1.5 times the relative tolerance
given) found 57 such calls in eight test files; 40 of them could not tell a value from twice
itself, among them the wiring capacitors of the divider's deck, the lumped coupling
capacitors of merge_fingers, the noise densities of the budget, the pfd bench's pulse
charges and the loop bench's filter charges.

## 3. Fix

Each of those calls now gives `abs=0` with its relative tolerance (1e-6 where it gave
none), so the comparison is relative only. The suite then failed on two more tests that
still held the old filter's 28 pF, both corrected to 35 pF; every other call passed at the
tighter tolerance. The same wrapped run after the change records no comparison looser than
its stated tolerance.
