# Operating point lost on some mismatch draws: resistor strings with no first guess

## What failed

Mismatch runs on sample seeds other than the project's gave no value on a few draws. We ran the
core's offset bench at 3.0 V in 30 samples on each of the seeds 2 to 30
(`signoff sim signoff/core.toml core_offset --samples 30 --seed N`), and it failed in one sample
on each of the seeds 9, 11, 12, 15, 29 and 30 (for example sample 90027). Each log shows the same
sequence: "singular matrix: check node xfb.r7_2" in the first Newton attempt, then singular
matrices at other string nodes (xfb.r1_1, xfb.r3_a1, xfb.r7_1) through dynamic and true gmin
stepping and source stepping, then "Transient op failed, timestep too small". The rhigh model
warned that V(i1,c) had passed vmax on units of the 1 MOhm, 800 kOhm and 200 kOhm strings, so
Newton had carried those nodes far past the rails. The gain bench lost 3 of its 20 samples the same
way on a seed that the project had not used, in the operating point that it took from nothing for
each range.

## Cause

With every range gate open, or with only one range selected, each other resistor string hangs from
IIN alone, and its inner nodes and far end have no other DC path. The benches started them at zero
(core_offset gave them no first guess at all, and benches/guess.inc covered only the range ends and
the strings built in parallel). From that start the first Newton steps overshoot on those nodes,
and whether the rhigh model then leaves a singular matrix depends on the draw, so the project's own
seeds never met it.

## Fix

Every string's inner nodes and far end now start on VREF, where they sit at zero current: in
benches/core_offset.sp for the bare array, and in benches/guess.inc for every bench built on
tia_open. The one exception is the last inner node of the 1 MOhm string, which the planted fault
nine_units removes (ngspice stops on a node set on a missing node); both its neighbours are set.
For the gain bench the first guess was not enough: with every string set, its op for 50 kOhm still
failed in sample 14 of the project's own seed, singular inside the unselected 1 MOhm string
(n.xtia.xfb.xr7_4.nr1#i2). The gain bench is now one transient from a single op on 1 MOhm, in
which the ranges change at zero current (doc/failures/gain-range-walk-dc.md).

With the fix, the six failing samples converged, and core_offset gave a value in all 30 samples on
each of the seeds 2 to 30 (mean -0.71 to -0.13 mV, sigma 0.40 to 0.85 mV). The mismatch rows of both configurations
on three further seeds are given in the README.
