# Gain and ratio benches: a DC walk across the ranges lost its solution

## What failed

To save the operating point that the gain bench takes from nothing for each range (about 1,200
Newton steps of dynamic gmin stepping each, 9 s of its 100 s at tt), we made the sensor current a
share of the selected range's full scale and walked all eight ranges in one two-level DC sweep
(`dc vfrac 0 1 0.25 vrng 0 7 1`), each point starting from the last. The ratio bench walked its two
ranges the same way. At tt the figures agreed with the old benches to 1e-5 %, and the gain bench
took 59 s. In the CI run of commit 6e3fa9a the gain bench then gave no value in sample 7 of its
mismatch run: at the step from full scale on 50 kOhm to zero current on 100 kOhm, Newton met a
singular matrix at the inner nodes of units of the 800 kOhm string (n.xtia.xfb.xr6_2.nr1#i2),
and gmin stepping, source stepping and the transient operating point all failed from there.

## Cause

A range change in DC flips two level-shifter latches. Newton's step across a latch flip is large,
and it carries the strings that hang from IIN alone far from their solution, as in
doc/failures/mismatch-string-operating-point.md. The fallbacks then start from that state, not
from the first guess.

## What was tried

The current was taken back to zero before each range change (a triangle in vfrac), so that only
the latches and gates moved. Sample 7 then passed, but 11 of 21 runs still needed gmin stepping at
some range change, and a gain run took 77 s with eight at once, so the walk saved little and still
leaned on the fallbacks. The ratio bench needed gmin stepping at its one range change in 14 of 31
runs.

A transient from power-up for each range (both supplies ramped from zero, as in the cal bench) was
tried next, to avoid the op at full supply. At slow it did not regulate: with zero sensor current
VOUT stood 0.46 V above VREF on 1 MOhm and drifted by about 2 mV every 10 us, and the gain factor
came out 1.89 against 1.39. In that bench the static pin levels stand at full VDDD while both
supplies ramp, which the logic's buffers never drive, and the cause was not followed further.

## Fix

Back on an op from the first guess for each range, now with every string in the guess, the gain
bench failed in sample 14 of the project's own seed, at the op for 50 kOhm
(doc/failures/mismatch-string-operating-point.md). So the gain bench is now one transient from a
single op on 1 MOhm, as the chip is used: the host's calibration on 1 MOhm with GAIN_CAL high from 2
to 60 us, then each range selected at zero current by a step of vrng's pwl, read at zero and, after
a 2 us ramp of the sensor current, at full scale, each reading 12 time constants of its range (R Cf
at 1.6 times nominal) after the last change. At tt, slow and fast its figures agree with the DC
bench to 0.0004 % or better, the largest difference on 10 kOhm. A run takes about as long as the
old bench (80 to 110 s with three at once). The ratio bench keeps its two ops from the first
guess, which gave a value in every sample of the mismatch runs listed in the README.
