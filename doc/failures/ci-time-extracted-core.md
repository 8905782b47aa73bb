# CI over its 30 minutes once every bench simulated the extracted core

## What failed

The CI run on a clean clone of commit b04a3cf ended SIGNOFF PASS on both configurations, but took 44 minutes on 8 cores (217 CPU-minutes): 20 minutes for the rows of signoff/tia.toml and 23 for its planted faults, against 30 minutes in all.

## Cause

The drawn core extracts to 335 devices where its schematic has 50, because each DAC unit and bank finger is drawn, and extracted, as a device of its own. Every bench that holds the core runs about 1.5 to 2 times slower: the model bench took 7 to 9 minutes a corner, and it runs at four corners for its rows and again under two faults. In that bench the trim curve (128 ops, one for each code with the half-step element off and on) took 186 s, because each op from nothing failed its direct Newton and needed dynamic gmin stepping, about 1,350 iterations an op. The row phase_margin_crossing also ran the 3-minute loop bench at six more points.

## Fix

The model bench takes one op at mid-code first and writes its node voltages (wrnodev); every op of the trim curve then starts from them as node sets and converges in about 15 iterations. The trim curve takes 25 s, and the whole bench 4.3 minutes at tt (`signoff sim signoff/tia.toml model --corner tt --samples 0`), with the same code, residual and agreement as before to within 4 uV of offset at code 0. phase_margin_crossing keeps the case that the review found, ff at 3.0 V and -20 C, and `make crossings` runs the loop at every other crossing.

The CI run of commit 5d51b1e took 35 minutes (178 CPU-minutes). In the run of commit 151bc3d the loop bench takes both ends of each range from one DC sweep written as a raw file (one op from nothing a range instead of two: 2.1 minutes against 2.9 for `signoff sim signoff/tia.toml loop --corner fast --at vdd=3.0 --at temp=-20 --samples 0`), the model bench's transistor read uses the cal bench's 100 ns step, and `make signoff` runs the two configurations side by side: 33.5 minutes (182 CPU-minutes), SIGNOFF PASS on both. That is still over 30 minutes. The CI run of commit 8214a9e, with the loop bench's node sets written straight from its sweep, took 30.5 minutes (168 CPU-minutes), SIGNOFF PASS on both, still over; the item ci-time stands in signoff/pending with the four attempts. What would close it is fewer devices to simulate, for example DAC units drawn as multi-finger devices where the matching plan allows it, which is a change to the drawn core and was not made here.

## After the gain calibration

The gain calibration added the gain bench at every corner and in 20 mismatch samples, about 80 s a run while eight ran at once. KLU now solves the cal, read and model-read transients, about a fifth faster than Sparse with the same figures. It was tried on the trim, offset and drift decks as well, but the trim op at tt, 3.0 V, -20 C then failed ("timestep too small"), so the DC and static decks keep Sparse. The model's read starts the sensor current at 90 us instead of 120 us, and the logic bench's slips run side by side. CI on commit 5785fd6 took 31.0 minutes with SIGNOFF PASS.

The run of commit 890e278 took 20.8 minutes on 8 cores and 146.2 CPU-minutes, after the cuts in
doc/failures/ci-cost-two-cores.md, so the wall time is met and ci-time left the pending list. The CPU
time stands there as ci-cost.
