# Extracted array: floating body nets made Sparse six times slower

## What failed

With the feedback array simulated from Magic's own extraction, the gain bench at slow took 366 s alone on one core, against 102 s for the whole run in the two-core CI of commit f367973, and 86 s at tt against 55 s. The figures were unchanged.

## Cause

Magic extracts the body of each of the 62 rhigh strips as a net of its own, joined to the rest only through capacitors (2.4 of the array's 3.9 pF, most of it to VSS), and signoff holds each such net with 1e15 Ohm. ngspice's rusage showed the same 5,723 timepoints and 18,075 iterations with and without these nets, but Sparse's matrix factor time rose from 44 s to 261 s. The kit's rhigh model already carries the strip's substrate capacitance on its two ends (ca and cp), so the body nets added no behaviour the benches need.

## Fix

layout/fold_bodies.py folds each body's capacitors in halves onto the two ends of its strip, a pi section of the line, and every bench of signoff/tia.toml simulates that netlist (extracted = build/extracted/fbarray_folded.spice), which signoff matches against the schematic. It keeps 3,743 of Magic's 3,902 fF. The slow gain run then took 120 s, as with the schematic. The body's substrate capacitance is now counted twice, once by the model and once folded, which errs towards less phase margin; the loop at fast gave 58.6 degrees against 58.7. The gain bench was also moved to KLU, as cal and read had been before, which took it to 55 to 58 s at every corner with the errors equal to within 2e-4 percentage points. On mismatch seed 2, though, KLU found no operating point for sample 10 (a singular matrix at the 800 kOhm string's inner node r6_5, then failed gmin and source stepping and a failed transient op), where Sparse solved the same deck. The gain bench therefore stays on Sparse, as the trim deck did for the same reason; at tt Sparse takes 61 s against KLU's 59 s, and the saving was only at slow.
