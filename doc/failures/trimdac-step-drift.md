# Trim DAC: correction grows with temperature

## What failed

The trim current is injected at the first-stage load, so the offset it cancels is I_dac/gm1. With IBIAS fixed, gm1 falls as the die warms, while the threshold mismatch being cancelled barely moves. The drift bench (1 MOhm, zero current, codes 26 and 32 at -20 and 85 C, tt) gave a correction of 2.48 mV cold and 3.18 mV hot, +28.3 %. A part calibrated cold with 3 mV of correction and read hot keeps 0.85 mV of new offset, which is 1.3 % of the 65.5 mV that 0.1 uA gives on 1 MOhm at the fast corner.

## Fix

Each side of the input pair got an rhigh source resistor (10/80 um, about 11 kOhm), so the correction becomes I_dac (1/gm1 + (1 + gmb/gm1) Rs). The 1/gm1 term rises with temperature and rhigh falls at -2300 ppm/K, and this value balances them at tt. The same bench now gives -0.05 % at tt, -2.42 % at slow and +3.21 % at fast (residual 0.002, 0.072 and 0.096 mV). The pair's Gm halved, so the DAC unit fell from 14.7 to 6.85 nA, the Miller capacitor from 4.5 to 2.0 pF and the nulling resistor rose from 14 to 39 kOhm.

The step no longer follows temperature but still follows the rhigh corner. The trim bench gives 0.530 mV at slow and 0.409 mV at fast, and the scratch trim deck gives 0.394 mV (reach 12.21 mV) at ff, 3.0 V, -20 C and 0.534 mV at ss, 3.6 V, -20 C. This leaves a window of about 3 % for the unit current between a step of 0.55 mV and a reach of 12 mV.
