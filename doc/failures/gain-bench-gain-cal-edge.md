# Gain bench stalled where GAIN_CAL rose after the op

## What failed

With the merged core, the gain bench gave no value in one mismatch sample in about forty: sample
12 of the project's seed with the shorted dummies kept, sample 7 once they were dropped, and sample
11 of seed 3 (`signoff sim signoff/tia.toml gain --corner tt --samples 20 --seed 3`). Each log
ends with "Timestep too small ... trouble with node vref" a few nanoseconds after GAIN_CAL began to
rise at 2 us, the first event after the op, when nothing but the GAIN_CAL pin had moved.

## What we tried

On the three failing samples: ten times the Newton iterations a time point (itl4 = 100) and a
1 pF pin capacitance on VREF did not help. A 20 ns GAIN_CAL edge in place of 5 ns ran samples 7
and 12, but seed 3's sample 11 then stalled at 2.006 us, again 30 % into the edge. Looser solver
tolerances (abstol 1e-11, vntol 1e-5) ran the two samples that we tried, but they loosen every
figure and were not kept. The same samples ran to the end when GAIN_CAL stayed low, and when it
was high from the op and fell later, so the stall needs the source switched on just after the op.
We did not find the device or node behind it.

## Fix

The bench takes its op with GAIN_CAL high, as the host may: it reads VREF - VOUT with the source on
from 1 to 2 us, lets GAIN_CAL fall at 2 us, and reads the zero after 56 us, as it did the other way
round before. The gain factor is the same difference, and the 24 figures at tt, slow and fast
agree with the old order to within 0.0001 % (gain_cal 0.032457 against 0.032460 % on 10 kOhm at
tt). The op's
first guess puts OUT and VOUT 1 V below VREF. With it, every sample of the project's seed and of
seeds 1 to 4 gave a value (100 runs).
