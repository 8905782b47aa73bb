# Planted fault nine_units: an odd string had no bus in its channel

## What failed

With the feedback array drawn, the planted fault nine_units had to take the tenth unit out of the layout as well as the schematic. The first patch turned that unit into a dummy and shortened the string, and `make extract` in a patched copy stopped in layout/fbarray.py with "RE7 has no bus in its channel", so the fault would have ended in a crash, which is no catch.

## Cause

A string of an even count starts and ends on the bottom channel, where IIN and every range end have a bus. A string of nine units ends in the top channel, where only RE0 has one.

## Fix

The patch also gives RE7 a track in the top channel, joined to its bottom bus by a Metal4 line down the left side. In a patched copy the ratio at tt read -9.996 %, and the model's unit spread -8.86 %, both caught. The fault builds with `make array`, which draws and extracts the array alone.
