# Loop bench: margins taken at an operating point that is not the loop's

## What failed

The design review (V1) found that the loop deck, at ff, 3.0 V, -20 C with resistors and capacitors bcs, took the margin at full-scale current on 10, 50 and 100 kOhm from a point with 5.1 dB of DC loop gain, where the op-amp is out of its loop, and printed 298 to 336 degrees, which a 50 degree minimum passes. On 200 kOhm the op never converged and the run reached its time limit. The deck took the margin as 180 degrees plus the continuous phase (cph) at the unity crossing, with no check of the point's DC gain or of where the phase started, so a point whose phase started well above zero printed more than 180.

A first repair set nodes at the expected voltages (.nodeset on IIN, OUT, the selected resistor end and every control node) and still failed with the drawn core: at full scale on 10 kOhm, dynamic gmin, true gmin and source stepping all failed, with "singular matrix" on the inner nodes of unselected rhigh chains (xtia.xfb.r4_3, r5_4, r7_7), and ngspice's transient fallback then ran for minutes (`signoff sim signoff/tia.toml loop --corner fast --at vdd=3.0 --at temp=-20 --samples 0`). `.option rshunt=1e12` with 200 gmin and source steps failed the same way, and so did a transient op started from nothing.

## Cause

With the sensor current forced into IIN, Newton's first steps from a guess put IIN and the chain nodes far outside the rails; there the rhigh model's conductance collapses and the matrix turns singular, or Newton settles on the point where the first stage has railed. A node set on a few nodes does not fix the op-amp's inner nodes, which are what differ between the two points.

## Fix

The bench (benches/loop.py, a command bench) takes each case's point from the loop itself: on each range a DC sweep of the sensor current from zero to full scale in 20 steps, whose first point is an op from the guess (benches/guess.inc) and whose later steps each start from the last. The sweep is written as an ASCII raw file, and the node voltages of its two ends are read back as a node set on every node, so the op of each case converges at once on the loop's point and the two AC runs of the Tian probe follow from it. benches/loop_margin.py prints a failing margin when IIN is more than 5 mV from VREF, the DC loop gain is under 60 dB or its phase shows positive feedback, and follows the phase from its principal value in (-180, 180] so that a loop past -180 degrees shows a negative margin. It is tested on an ideal two-pole loop with a hand-worked margin (tests/loop/test_loop_margin.py).

The same run, with an op at zero on each range before the sweep and the ends written by wrnodev, gave 69.9 to 73.5 degrees with 90.6 dB of DC loop gain on all 16 cases, IIN within 0.42 mV of VREF, on the extracted core. The case is kept as the row phase_margin_crossing at the fast corner at 3.0 V and -20 C, and `make crossings` runs the loop at every crossing. The bench as it now stands gives the same figures in the same run.
