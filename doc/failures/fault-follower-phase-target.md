# Follower-phase fault: not caught at the nominal corners

## What failed

The planted fault that drives the follower switch in the compare clocks was first aimed at the
residual row. At tt it left 0.10 mV, as the clean design does, and the fault check would have
passed it. With the follower switch and the tie switch both closed, in- sits on a divider between
OUT and VREF, so OUT still leaves VREF with the sign of the offset. Only the op-amp's gain over the
compare clock is lost, and lsdown's own offset is then no longer divided by it. That shows in
mismatch (2.3 mV in one of 20 samples at 3.0 V) and at fast, where the transistors end a code away
from the clean search.

## Fix

The fault is aimed at the model's agreement row. The model predicts the search from correct block
runs, so a transistor result one code away moves the read error at 0.1 uA on 1 MOhm by 0.46 pp at
tt and 0.63 pp at fast against the 0.2 pp limit. The check takes about 6 minutes, where the
mismatch row took 20.
