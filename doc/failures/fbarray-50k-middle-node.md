# Feedback array: the 50 kOhm range as two groups of four

## What failed

To bring every range to four units or more (review G1), 50 kOhm was first built as two groups of four units in parallel, in series through one middle node. The loop bench at ff, 3.0 V, -20 C (row phase_margin_crossing) then failed before any margin was measured: the DC sweep of the sensor current on 50 kOhm could not find its first operating point. ngspice reported a singular matrix at the middle node, and dynamic gmin, true gmin and source stepping all failed. The same structure ran at tt and in the gain bench.

## Fix

50 kOhm is now four parallel strings of two units, like 100 kOhm (two strings of two) and 200 kOhm (two strings of four), so no node joins more than two units. The same loop run then measured all 16 cases at that crossing, 69.8 to 73.4 degrees, and 58.7 to 64.0 degrees at fast.
