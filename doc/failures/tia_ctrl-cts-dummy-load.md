# Stock flow stopped on a clock-tree dummy load

## What failed

With the range filter and the ramp counters added, tia_ctrl grew from 48 to 55 flops, and the
stock flow stopped in flow/sta.tcl with "6_final.spef does not annotate every net, Found 1
unannotated drivers". Routing itself was clean (0 violations).

## Cause

Clock-tree synthesis now balanced the tree with a dummy-load inverter (clkload0), whose output pin
has no net. Our timing script refuses a SPEF that leaves any driver unannotated, so that it never
times a net at zero load, and the dummy's open output counts as one.

## Fix

flow/config.mk restates the stock CTS arguments (sink clustering, clock-net repair, 100 um buffer
distance, clusters of 8) with -dont_use_dummy_load added. The flow then gave 0 router violations,
setup slack of 2998.5 and 2999.3 ns and hold slack of 0.296 and 0.096 ns at the slow and fast
Liberty corners, and no DRC or LVS errors (`bash scripts/flow.sh` on the working tree of this
change, outside CI).
