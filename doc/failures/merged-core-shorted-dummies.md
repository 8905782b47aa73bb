# Transients stalled on the merged core: shorted dummies

## What failed

The first CI run with the core's extraction merged (commit d8ca194, pinned to two cores) ended
SIGNOFF FAIL. Four runs gave no value, each with "Timestep too small ... trouble with node vref":
the cal and read benches and the model's read at the slow corner, all at 5.48 us of the supply ramp,
and sample 12 of the gain bench's mismatch run at 2.0 us, where GAIN_CAL rose. Every other run gave
the same figures as Magic's netlist. The slow cal deck with Magic's unmerged netlist put in place of
the merged core ran to the end (residual 0.156 mV), so the merge itself had made that transient
stall.

## Cause

The drawn core holds dummy transistors whose drain, gate, source and bulk are all one net (VSS,
VDDA or the pair's tail). The merge folded each group into one device with the summed junction
areas of its fingers, among them the tie ring's diffusion that Magic gives one dummy finger
(5,600 um2 of source area and 2.7 cm of perimeter on VDDA). Such a device carries no current and no
charge between nets, yet the slow cal deck ran to the end, with KLU and with Sparse alike, once the
four dummies were removed from its netlist. We did not trace the solver's path further.

## Fix

layout/merge_fingers.py drops every MOS whose four terminals are one net, as signoff's own LVS does
with shorted dummies. The merged core holds 46 MOS (329 in Magic's netlist). The cal, read and
model runs at slow then gave values (residual 0.156 mV). A test in tests/layout/test_merge_fingers.py
keeps a dummy whose gate is on another net.

The gain bench's stall had another cause: with the dummies dropped, sample 12 ran, but sample 7
stalled in the same way at the same instant (doc/failures/gain-bench-gain-cal-edge.md).
