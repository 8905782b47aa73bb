# Trim DAC: step above 0.55 mV at the fast corner

## What failed

With a 32-unit bank the unit current was 15.6 nA. The step was 0.445 mV at ss, 3.0 V, -20 C and 0.557 mV at ff, 3.6 V, 85 C, over the 0.55 mV allowed there (follower connection, codes 0, 31, 32, 33 and 63).

## Fix

The bank became 34 units, for 14.7 nA a unit. The step is now 0.418 mV at slow (reach 12.99 mV on the weaker side) and 0.524 mV at fast. The fixed IBIAS leaves the step growing with temperature as gm1 falls, by 1.28 at tt from -20 to 85 C, and by 1.25 from the slow corner to the fast one.
