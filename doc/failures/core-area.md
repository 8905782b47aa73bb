# Core layout: DAC in single-line rows took 0.3 mm2

## What failed

The first clean drawing put every DAC unit row (ten 1.2/48 um units) in its own tie ring with its own channel of tracks, 20 rows in all. DRC and LVS were clean, but `signoff run signoff/core.toml --only drc,lvs` reported core.area_um2 = 2.99e5, and the layout picture showed most of it empty: a 500 um wide DAC above rows of about 150 um, and 1.2 um of device height for every 13.7 um of row.

## Cause

The tie ring and the channel cost about 12 um of height per row whatever the device height, and the DAC had 20 rows.

## Fix

The DAC is four units wide, with ten lines of units inside one ring and one channel. Each line takes its stubs at its own place along the bars, so that the stubs from the lines above pass beside those below. The pair went to two cross-coupled rows, the two NMOS rows and the two PMOS rows were joined, the degeneration halves lie across in a stack with the capacitor beside them, and the spines moved to a 0.8 um pitch. The same run gives core.area_um2 = 1.03e5, with DRC and LVS clean.
