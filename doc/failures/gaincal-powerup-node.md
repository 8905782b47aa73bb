# Power-up stalled where gaincal's mirror node rose above VDDA

## What failed

In the CI run of commit 0bc62d4, pinned to two cores, the planted fault drive_unlimited gave no
value at slow: its rangestep run stopped 5.49 us into the supply ramp with "Timestep too small".
`make crossings` on commit d3cc9a0 stopped the cal and read benches the same way at 5.50 us at
ss, 3.0 V, -20 C with bcs capacitors ("trouble with node vref"). The product's own runs at the
three corners went through.

## Cause

A dump of every node up to the stall showed gaincal's node ng (the drain of the five 8/80 um
mirror units, under their cascode) at 5.2 to 5.6 V while VDDA was 1.6 V, and nb (under the cascode
gate's diode) with it. As the supplies ramp, the gate node dp rises through the threshold of
3200 um2 of channel, and the channel's drain share of inversion charge is drawn from ng, which
has only junction capacitance and no other path while the cascode is still off. The same
excursion is in the runs of the previous commit (5.5 V, recovering by 6 us), so it predates the
gate drives, which only moved the solver onto the stalling path. A tighter time-step tolerance
(trtol 1) gave the same 5.6 V, so the excursion is the model's answer and not an integration
error.

## Fix

A 1 pF MIM plate from ng and from nb to VSS (circuits/gaincal.spice). It holds ng below 1.1 V
through the ramp, which no longer stalls at that crossing, and puts the cascode's source pole
near 8 MHz, far above anything the 1 uA source has to follow.
