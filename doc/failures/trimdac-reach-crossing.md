# Trim DAC: reach short of its margin at the fast, cold, low-supply crossing

## What failed

With a 146-unit bank diode (6.85 nA a unit) the trim bench gave a reach of 12.20 mV on the weaker side at ff, 3.0 V, -20 C with resistors and capacitors bcs (`signoff sim signoff/tia.toml trim --corner fast --at vdd=3.0 --at temp=-20`), and 12.69 mV at the fast corner. That meets the 12 mV limit, but leaves nothing for DAC unit mismatch and the drawn core.

## Cause

The step is the DAC current times 1/gm + Rs of the degenerated pair. At bcs the source resistors are at their smallest and the cold pair has its highest gm, so the step (0.39 mV) and with it the reach are lowest exactly there. The weaker side is the downward one, which has 31 codes from mid-code against 32 upward.

## Fix

The bank diode went from 146 to 132 units, which raises the unit current by 10.6% to 7.6 nA. The same run now gives 13.50 mV (step 0.435 mV), and the residual at the slow corner stays at 0.17 mV in the cal bench. The largest step, 0.57 mV at ss, 3.0 V, 85 C with wcs resistors, is where the source resistors are largest. The rows trim_reach and trim_reach_crossing hold the reach at 13.2 mV at every corner and at 3.0 V at both ends of the temperature range, and residual_margin holds the residual at 0.35 mV.
