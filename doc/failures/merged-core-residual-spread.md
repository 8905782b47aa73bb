# Residual margin row missed on one seed with the merged core

## What failed

With the core's extraction merged, the cal bench's worst residual of 20 mismatch samples at 3.0 V
was 0.313 mV on the project's seed, 0.306 and 0.324 mV on seeds 2 and 3, and 0.354 mV on seed 4
(`signoff sim signoff/tia.toml cal --corner tt --samples 20 --seed N`). The specification's
0.6 mV holds on every seed, but our own margin row residual_margin_mismatch (0.35 mV) misses on
seed 4. Magic's unmerged netlist gave 0.256, 0.265, 0.268 and 0.246 mV on the same seeds (the
last one rerun here with the cal bench as it now stands).

## What we checked

- The merged devices draw the same Vt and mobility spread as their fingers: the kit scales both by
  the device's whole area (m w l), and the merge sums w. Only the width and length draws (3 nm
  each) differ, by less than 0.05 % of any DAC unit's current.
- The DAC's mid-code error: the trim deck at codes 31, 32 and 33 in 20 samples of seed 4 on each
  netlist gave an rms of 0.0295 LSB (merged) against 0.0299 LSB (Magic's), so the DAC's step at the
  MSB is the same.
- The worst sample on seed 4 ended at code 31 with +0.354 mV, where code 32 would have left
  -0.164 mV, so a decision went the wrong way on about 0.1 mV of input. That is the size of the
  comparator's error that the model predicts (lsdown's offset over the compare-phase gain, 0.088 mV
  at tt), which draws from lsdown, a schematic cell whose draws move with every device ahead of it
  in the netlist.

## Status

We have not found why the merged netlist's worst residual runs about 0.06 mV higher on four seeds
while its DAC and its offset spread agree with Magic's. The row stays as it is, and the miss on seed
4 stands in signoff/pending (residual-seeds) until the cause is found.

## Later

The slew-limited gate drives added devices ahead of lsdown in the netlist, which redraws its
mismatch, and calibration now closes the force gate one clock earlier. On that design
(`signoff sim signoff/tia.toml cal --corner tt --samples 20 --seed N` on commit f367973) the worst
residual was 0.288, 0.294 and 0.296 mV on seeds 2, 3 and 4, all within the 0.35 mV margin row.
That is a new draw, not a cause found, so the item stays open.
