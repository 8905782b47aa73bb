# Trim DAC: unit sigma above 0.6 %

## What failed

With 1/40 um units the mid-code step (code 31 to 32) had a sigma of 0.024 mV on a 0.459 mV step in a 30-sample mismatch run at tt, 3.0 V. That is about 0.66 % per unit.

## Fix

Units became 1.2/48 um at the same W/L, so the current is unchanged. The same run gave a mid-code step sigma of 0.021 mV (4.5 % of a step, about 0.57 % per unit).
