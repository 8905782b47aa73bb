# Feedback array layout: top plates off IIN, drops short of their vias, off-grid TopMetal1

## What failed

The first drawing of the feedback array by layout/fbarray.py failed `signoff run signoff/feedback.toml --only drc,lvs`. DRC found 12 TopMetal1 shapes off the 5 nm grid, eight Metal4 pads under the minimum area of 0.144 um2 with four M4.b notches beside them, and one Metal2 pad under its minimum area at the VSS port. LVS found 15 nets against the schematic's 10: eight top plates did not reach IIN, and four ranges each missed one bottom plate.

## Cause

TopMetal1 straps were centred between plates of different sides, so their edges fell on half a nanometre. The straps between plate rows were only drawn where the upper plate started one row gap above the lower one, which holds for the tallest plate of a row alone, so the smaller plates of the bottom row were never strapped up. Each Metal4 drop was drawn from a fixed offset past its via rather than over it, so a drop that ran upwards (the bottom row's plates sit below the channel) stopped 0.2 um short of its Via4 and left the via's own pad alone. The VSS port's stacked via left a bare Metal2 pad.

## Fix

Every box is snapped to the 5 nm grid, plates carry their row number and every pair of plates in neighbouring rows that overlap by more than 12 um is strapped, and a Metal4 line always runs 0.6 um past both via centres, whichever way it goes. The VSS port has a 1.2 um Metal2 square. The next run passed DRC and LVS.
