# Gain bench: the op with GAIN_CAL high fails at ff, 3.0 V, -20 C

## What failed

The first gain bench took the host's two readings on 1 MOhm as two operating points, the second after `alterparam gcal = 1` and a reset, and read every range from an op at zero current to full scale in one DC step. In `make crossings` at ff, 3.0 V, -20 C with bcs, the op with GAIN_CAL high failed dynamic gmin, true gmin and source stepping, fell back to a transient op and failed there too, and the full-scale step on 10 kOhm failed in the same way. The run hit its time-out. The circuit itself is not at fault: the same state is reached in a transient.

## Fix

The bench now raises GAIN_CAL at 2 us in a 60 us transient from the op with GAIN_CAL low (static.inc gives the pin a rise time, gcal_rise, which every other bench leaves at 1 s), so the shifter's latch flips in time as it does on the chip. It also prints how far the reading still moves over the last 5 us (0.28 uV at tt). Each range goes to full scale in four DC steps, each starting from the last. At that crossing the bench then gave 0.031 to 0.036 % on every range, and at tt the same figures as before to 1e-5 %.

## Second failure: time-outs in CI

The CI run of commit 1437078 then lost the gain bench at slow and in 2 of its 20 mismatch samples at tt and 3.0 V: on 100 kOhm, the first of the ranges built as parallel strings, the op at zero current failed gmin and source stepping and the run passed its 5 minute limit in the transient op that followed. The first guess (benches/guess.inc) held every resistor end on VREF but left the inner nodes of the strings at zero. It now puts the inner nodes of the three ranges built of parallel strings (50k, 100k, 200k) on VREF too, and the bench may take 10 minutes, since a healthy run took 120 to 200 s while eight ran at once. With node sets on the inner nodes of every string, a rerun of tt, slow and fast with 20 mismatch samples at each measured every corner and all 20 samples at tt and at fast. At ss, 3.0 V, -20 C, which CI does not run in mismatch, 2 of 20 samples still passed 5 minutes, so the bench's operating point stays weak there.

The next CI run (commit 3fa4e77) passed every row, but the planted fault nine_units, which takes one unit out of the 1 MOhm string, then stopped the ratio bench: ngspice refuses a node set on a node inside a subcircuit that does not exist, with a syntax error. The series strings had converged without inner node sets, so only the three parallel-string ranges keep them.
