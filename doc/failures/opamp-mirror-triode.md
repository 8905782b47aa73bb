# Op-amp: long mirror starves the gain at the fast corner

## What failed

A 10/20 um mirror (W/L 0.5) was tried to lower gm3 and so the mirror's noise. The open-loop deck with the 10 kOhm load gave 77.7 dB at ff, 3.6 V, 85 C, under the 80 dB required. D1 rose to 0.98 V while D2, set by the gate of the second stage, sits at 0.47 V there, so the output side of the mirror came close to triode.

## Fix

The mirror keeps W/L of 1 and gets its area from width and length together (16/16 um). D1 is 0.82 V and the gain is 87.0 dB at the same corner.
