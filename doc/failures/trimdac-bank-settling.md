# Trim DAC: bank node too slow after power-up

## What failed

The first version of the lower unit current fed 0.25 uA into a 36-unit bank diode. In a 6-sample calibration run at tt, 3.0 V, sample 5 ended on code 31 with 0.41 mV of residual, although the offset bench on the same draw gives -0.06 mV at code 32. The bank node fell from 2.89 V at the end of the supply ramp (10 us) to its final 2.23 V only after about 50 us, since 0.25 uA had to slew some 10 pF of unit and bank gates. During the MSB trial (24 to 32 us) the units carried almost no current, so the half-step element did not act and the decision was taken half a step off.

A bank of shorter units (1 uA into 86.4/24 um) settled fast enough but moved the step by 8 % and the drift at tt to -3.9 %, because its current no longer tracked the 48 um units over corners and temperature.

## Fix

The turn-around is 1:1 and the bank takes the full 1 uA into 146 units of the same 1.2/48 um as the DAC. The bank node slews about three times faster and the unit current of 6.85 nA still tracks the units. The same 6-sample run now ends sample 5 on code 32 with -0.07 mV, and every sample is within half a step (largest 0.18 mV).
